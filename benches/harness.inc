* TODRA BENCH HARNESS
* Sources, source impedances and load shared by the benches of the stage. A deck sets these
* parameters before it includes this file:
*   tramp          supply ramp from zero to vdd; 0: the supply is up from the start
*   nh             clock periods before the hold; 0: the clock runs on
*   th             time from which the clock is held high (p2); 0: held from the start
*   vrd0 vrd1      reference differential: vrd0, then vrd1 from ts1, then vrd0 again from ts2
*   ts1 ts2
*   dvcm tcm       vocm steps by dvcm at tcm
*   ten0 ten1      en low from ten0 to ten1 (beyond the run: en stays high)
* and places a source from node vid to ground: the input's differential voltage.
* Beside the transient, the DC values hold the supply up, the clock high (p2), the references
* at vrd0 and vocm at vdd/2 + dvcm.
* Each deck takes its first operating point by gmin stepping from a .nodeset of both outputs
* at vdd/2 (below), then source stepping, then ngspice's transient to the operating point
* (optran 0 1 1 100n 100u 0 in its control section: Newton from the starting values is left
* out). Source stepping first, the order before, ended with every node at NaN on the schematic
* at ss_cold and on the two-column core's extraction there; gmin stepping first without the
* nodeset failed on the schematic at ss_cold; with it, the first operating points of every
* bench at the five corners converged on both netlists (it had lost settle at ss_cold on the
* earlier one-column core; doc/failures.md, "Schematic operating points at ss_cold" and the
* notes after it). The nodeset guides only the first iterations; the circuit's own operating
* point is the one reached. Where the transient runs, it runs for a fixed time: 100 us, since
* the closed loop's slow mode near R2 (C2 + Cgi) (1 + G), about 3.4 us at ss_cold, kept about
* 5 % of its start after 10 us, and the first step of ffoffset carried it as a tail
* (doc/failures.md).
.param tr=100p

* SUPPLY
Vdd vdds 0 dc {vdd} pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1n)} {vdd})
Rdd vdds vdd 0.5

* REFERENCES
Vrefp vrefps 0 dc {vdd/2 + vrd0/2} pwl(0 {vdd/2 + vrd0/2} {ts1} {vdd/2 + vrd0/2}
+ {ts1 + tr} {vdd/2 + vrd1/2} {ts2} {vdd/2 + vrd1/2} {ts2 + tr} {vdd/2 + vrd0/2})
Rrefp vrefps vrefp 50
Vrefn vrefns 0 dc {vdd/2 - vrd0/2} pwl(0 {vdd/2 - vrd0/2} {ts1} {vdd/2 - vrd0/2}
+ {ts1 + tr} {vdd/2 - vrd1/2} {ts2} {vdd/2 - vrd1/2} {ts2 + tr} {vdd/2 - vrd0/2})
Rrefn vrefns vrefn 50

* COMMON MODES
Vocm vocms 0 dc {vdd/2 + dvcm} pwl(0 {vdd/2} {tcm} {vdd/2} {tcm + tr} {vdd/2 + dvcm})
Rocm vocms vocm 50
Vicm vicms 0 0.3
Ricm vicms vicm 50

* BIAS CURRENT
* 20 uA with 10 Mohm and 1 pF of source
Ib vdd ibias 20u
Rib vdd ibias 10meg
Cib ibias 0 1p

* CLOCK
* 25 MHz, 100 ps edges, 50 ohm; nh periods (or for ever), then a step in series holds it high
Vck ck 0 dc 0 pulse(0 {vdd} {th > 0 ? 20n : 1} {tr} {tr} 19.9n 40n {nh})
Vhold clks ck dc {vdd} pwl(0 {th > 0 ? 0 : vdd} {max(th, 1n)} {th > 0 ? 0 : vdd}
+ {max(th, 1n) + tr} {vdd})
Rclk clks clk 50

* LOGIC INPUTS
* rst_n held low through the supply ramp and released 20 ns after it (high from the start when
* the supply is up from the start); en follows the supply, and is low from ten0 to ten1
Vrst rsts 0 dc {vdd} pwl(0 {tramp > 0 ? 0 : vdd} {tramp + 20n} {tramp > 0 ? 0 : vdd}
+ {tramp + 20n + tr} {vdd})
Rrst rsts rst_n 50
Ven ens 0 dc {vdd} pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1n)} {vdd} {ten0} {vdd}
+ {ten0 + tr} 0 {ten1} 0 {ten1 + tr} {vdd})
Ren ens en 50

* INPUT
* vid split about mid-rail, 50 ohm a side
Vinc vinc 0 {vdd/2}
Einp vinps vinc vid 0 0.5
Einn vinns vinc vid 0 -0.5
Rinp vinps vinp 50
Rinn vinns vinn 50

* NEXT STAGE
* its sampling capacitance, 0.5 pF per side
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2}
Clp voutp 0 0.5p
Cln voutn 0 0.5p
