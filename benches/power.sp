TODRA gain-of-2 stage, supply power while clocked

* SEQUENCE
* The supply is up from the start, so the run begins at the operating point, and the stage is
* clocked at 25 MHz; the input alternates between +0.2 and -0.2 V (differential) each period,
* so the output swings +-0.4 V. Power and current are averaged over the ten periods from tav
* on. Vdd feeds everything on the die, the clock generator included.
* AVERAGING WINDOW
* M3 sits on vbp3, so the only slow node left is the injection pair's gate, tied to vbi
* through R2 (C2 + Cgi); from the operating point the clocking pulls it 1 to 1.6 mV off. The
* averages from 0.6, 1, 2, 4 and 6 us agree within 0.01 % at tt and ss_hot, and the one from
* 0.4 us reads 0.04 % above the one from 1 us at tt and ss_cold, at 60 % of the CPU time
* (doc/failures.md).
.param tramp=0 nh=0 th=1
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
.include benches/harness.inc
.csparam tav=0.4u

.include cells/todra_bias.spice
.include cells/todra_core.spice
.include cells/todra_cmfb.spice
.include cells/todra_sc.spice
.include cells/todra_clkgen.spice
.include build/ctrl/todra_ctrl.spice
.include cells/todra_ota.spice
.include cells/todra_analog.spice
.include cells/todra_stage.spice

* INPUT
* +-0.2 V, changing mid p2 of the period before
Vid vid 0 pulse(0.2 -0.2 30n {tr} {tr} 39.9n 80n)

Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk en rst_n ready vdd 0 todra_stage

* LOGIC STATE
* The flip-flops have two states at DC: the held DC state starts the logic running, with both
* synchronisers released, the counter at its end, pd and hold low and ready high. Each
* register is held at its output and at its slave latch (net5 in the kit's sg13g2_dfrbpq_1)
* for the operating point and released at the start of the transient (.ic without uic); a
* .nodeset was lost in the operating point's gmin stepping.
.ic v(xdut.xctrl.rst_meta)=1 v(xdut.xctrl.xrst_meta.net5)=1
.ic v(xdut.xctrl.rst_sync_n)=1 v(xdut.xctrl.xrst_sync_n.net5)=1
.ic v(xdut.xctrl.en_meta)=1 v(xdut.xctrl.xen_meta.net5)=1
.ic v(xdut.xctrl.en_sync)=1 v(xdut.xctrl.xen_sync.net5)=1
.ic v(xdut.xctrl.powered)=1 v(xdut.xctrl.xpowered.net5)=1
.ic v(xdut.xctrl.released)=1 v(xdut.xctrl.xreleased.net5)=1
.ic v(ready)=1 v(xdut.xctrl.xready.net5)=1
.ic v(xdut.xctrl.count_0)=0 v(xdut.xctrl.xcount_0.net5)=0
.ic v(xdut.xctrl.count_1)=1 v(xdut.xctrl.xcount_1.net5)=1
.ic v(xdut.xctrl.count_2)=1 v(xdut.xctrl.xcount_2.net5)=1
.ic v(xdut.xctrl.count_3)=1 v(xdut.xctrl.xcount_3.net5)=1

* INNER NETS
* The injection gates are xcore.xff.gfp in the core's schematic and xcore.xff_gfp in its
* extracted netlist; each name is tied to ground through 1e12 ohm (the absent one is then a
* node of its own at 0 V), and the probe adds the two.
Rt1 xdut.xana.xota.xcore.xff.gfp 0 1e12
Rt2 xdut.xana.xota.xcore.xff_gfp 0 1e12
Rt3 xdut.xana.xota.xcore.xff.gfn 0 1e12
Rt4 xdut.xana.xota.xcore.xff_gfn 0 1e12
Bgi gi 0 v = 0.5*(v(xdut.xana.xota.xcore.xff.gfp) + v(xdut.xana.xota.xcore.xff_gfp) + v(xdut.xana.xota.xcore.xff.gfn)
+ + v(xdut.xana.xota.xcore.xff_gfn))

* rshunt: a DC path from every node, since the first operating point of ffoffset failed
* at tt and ss_cold without it (doc/failures.md)
.options method=gear reltol=1e-3 rshunt=1e12
.save v(vdd) i(Vdd) v(xdut.xana.xota.vbi) v(gi)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
let tend = tav + 0.4e-6
let tstop = tend + 10e-9
tran 20p $&tstop 0 2n
let pdd = -v(vdd)*i(Vdd)
let idd = -i(Vdd)
let gof = v(gi) - v(xdut.xana.xota.vbi)
let pav = -1
let iav = -1
let gav = 99
meas tran pav avg pdd from=tav to=tend
meas tran iav avg idd from=tav to=tend
meas tran gav avg gof from=tav to=tend
if gav < 99
  let gmv = 1e3*gav
  echo "power: injection gates $&gmv mV from vbi on average over the window"
end

* FIGURES
if (pav > 0) & (iav > 0)
  let pmw = pav*1e3
  let ima = iav*1e3
  echo "p_mw = $&pmw"
  echo "i_ma = $&ima"
else
  echo "power: a measure found nothing"
end
rusage time
.endc
.end
