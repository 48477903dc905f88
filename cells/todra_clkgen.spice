.subckt todra_clkgen clk hold p1 p1b p1e p1eb p2 p2b p1c p1cb p2c p2cb ck1 vdd vss

* INPUT BUFFER
* small first gate: clk comes through 50 ohm
xin0 ckn clk vdd vss sg13g2_inv_1
xin1 ck ckn vdd vss sg13g2_inv_2

* LOGIC CLOCK
* rises with clk falling, at the start of p1, so the logic's outputs change inside p1
xck1 ck1 ck vdd vss sg13g2_inv_2

* HOLD
* holds the signal phases in p1 while the CMFB phases run on; hold changes inside p1, after s2
* has fallen, so neither gated phase glitches
xhb holdb hold vdd vss sg13g2_inv_1

* EARLY DELAY
* gate delays spread 2.4x from ff_cold to ss_cold, the windows only 2x, so part
* of each delay is a poly resistor into a MIM capacitor (1.5x spread)
xed ckd ckn vdd vss sg13g2_inv_2
xre ckd ce vss rppd w=0.5e-6 l=19e-6
xce ce vss cap_cmim w=1.5e-6 l=1.5e-6
xet dckn ce vdd vss sg13g2_inv_1

* P1 GATE
* p1 on while clk low and p2 off; it falls only once dckn has fallen too
xq1 q1 ckn dckn f2 vdd vss sg13g2_o21ai_1

* P1E GATE
* falls with ckn, before p1; rises only once p1 is up
xe1 e1 ckn f2 p1 vdd vss sg13g2_nand3_1

* P2 GATE
xq2 q2 ck f1 vdd vss sg13g2_nand2_1

* GAP DELAYS
* f1 rises one RC after s1 falls (p1 going off), f2 one RC after s2 falls
xr1 s1 c1 vss rppd w=0.5e-6 l=19e-6
xc1 c1 vss cap_cmim w=5e-6 l=5e-6
xf1 f1 c1 vdd vss sg13g2_inv_1
xr2 s2 c2 vss rppd w=0.5e-6 l=19e-6
xc2 c2 vss cap_cmim w=5e-6 l=5e-6
xf2 f2 c2 vdd vss sg13g2_inv_1

* P1 DRIVER
* two inv_16 a side for 150 ps edges into 0.5 pF; p1b one stage after p1; the NOR holds p1
* on, two in parallel for the inv_8 that stood here
xs1 s1 q1 vdd vss sg13g2_inv_4
xt1 t1 s1 hold vdd vss sg13g2_nor2_2
xb1 t1 s1 hold vdd vss sg13g2_nor2_2
xo1a p1 t1 vdd vss sg13g2_inv_16
xo1b p1 t1 vdd vss sg13g2_inv_16
xu1 u1 t1 vdd vss sg13g2_inv_8
xo1c p1b u1 vdd vss sg13g2_inv_16
xo1d p1b u1 vdd vss sg13g2_inv_16

* P2 DRIVER
* the NAND holds p2 off
xs2 s2 q2 vdd vss sg13g2_inv_4
xt2 t2 s2 holdb vdd vss sg13g2_nand2_2
xb2 t2 s2 holdb vdd vss sg13g2_nand2_2
xo2a p2 t2 vdd vss sg13g2_inv_16
xo2b p2 t2 vdd vss sg13g2_inv_16
xu2 u2 t2 vdd vss sg13g2_inv_8
xo2c p2b u2 vdd vss sg13g2_inv_16
xo2d p2b u2 vdd vss sg13g2_inv_16

* CMFB PHASES
* free-running from the same gates, for the CMFB's 1 um switches
xt1c t1c s1 vdd vss sg13g2_inv_2
xo1e p1c t1c vdd vss sg13g2_inv_2
xu1c u1c t1c vdd vss sg13g2_inv_2
xo1f p1cb u1c vdd vss sg13g2_inv_2
xt2c t2c s2 vdd vss sg13g2_inv_2
xo2e p2c t2c vdd vss sg13g2_inv_2
xu2c u2c t2c vdd vss sg13g2_inv_2
xo2f p2cb u2c vdd vss sg13g2_inv_2

* P1E DRIVER
* a fifth of the p1 driver for a fifth of the load
xse se e1 vdd vss sg13g2_inv_2
xte te se hold vdd vss sg13g2_nor2_2
xoe p1e te vdd vss sg13g2_inv_8
xue ue te vdd vss sg13g2_inv_4
xoeb p1eb ue vdd vss sg13g2_inv_8
.ends
