.subckt todra_sc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd vss

* P SIDE CAPACITORS
* four 9.08 um squares: 4 x (1.5 fF/um2 + 40 aF/um of edge) = 0.50 pF
xcsp0 sump cs_p cap_cmim w=9.08e-6 l=9.08e-6
xcsp1 sump cs_p cap_cmim w=9.08e-6 l=9.08e-6
xcsp2 sump cs_p cap_cmim w=9.08e-6 l=9.08e-6
xcsp3 sump cs_p cap_cmim w=9.08e-6 l=9.08e-6
xcfp0 sump cf_p cap_cmim w=9.08e-6 l=9.08e-6
xcfp1 sump cf_p cap_cmim w=9.08e-6 l=9.08e-6
xcfp2 sump cf_p cap_cmim w=9.08e-6 l=9.08e-6
xcfp3 sump cf_p cap_cmim w=9.08e-6 l=9.08e-6
* wire estimate
cwp sump vss 10f

* SAMPLING SWITCHES
* at ss_cold mid-rail the PMOS is nearly off and the NMOS sets Ron;
* narrow fingers raise its threshold, so two wide fingers. The PMOS the other way: in the
* kit's models a PMOS finger wider than 10 um has a far higher threshold (at ss_cold and
* 0.6 V, 160 um in 20 um fingers passes 3.2 kohm, in 10 um fingers 0.43 kohm), so 10 um
xmnsp cs_p p1 vinp vss sg13_lv_nmos w=40u l=0.13u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xmpsp cs_p p1b vinp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xmnfp cf_p p1 vinp vss sg13_lv_nmos w=40u l=0.13u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xmpfp cf_p p1b vinp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* BOTTOM-PLATE SAMPLING SWITCH
* vicm is 0.3 V, so a lone NMOS has 0.78 V of overdrive even at ss_cold
xmcmp sump p1e vicm vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* REFERENCE SWITCH
* At ss_cold the two thresholds add up to nearly the 1.08 V supply, and a TG is weakest near
* 0.6 V, where a 0.4 Vppd step leaves the references (vdd/2 +- 0.1 V): with a 40 um PMOS in
* 20 um fingers it read 3.9 kohm there and the reference plate lagged over 5 ns. The PMOS
* in 10 um fingers at twice the width takes the trough under 1 kohm (doc/failures.md)
xmnrp cs_p p2 vrefp vss sg13_lv_nmos w=40u l=0.13u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xmprp cs_p p2b vrefp vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u

* FEEDBACK SWITCH
* below 900 ohm at ss_cold keeps the Ron-Cf pole above 4x the crossover, at mid-rail and at
* the 0.6 V trough, where a 48 um PMOS in 24 um fingers left kohms inside the loop and the
* 0.4 Vppd step overshot by 16 mV; the PMOS in 10 um fingers
xmnbp cf_p p2 voutp vss sg13_lv_nmos w=48u l=0.13u ng=2 as=16.32p ad=16.32p ps=97.36u pd=97.36u
xmpbp cf_p p2b voutp vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u

* N SIDE CAPACITORS
* mirror of the p side
xcsn0 sumn cs_n cap_cmim w=9.08e-6 l=9.08e-6
xcsn1 sumn cs_n cap_cmim w=9.08e-6 l=9.08e-6
xcsn2 sumn cs_n cap_cmim w=9.08e-6 l=9.08e-6
xcsn3 sumn cs_n cap_cmim w=9.08e-6 l=9.08e-6
xcfn0 sumn cf_n cap_cmim w=9.08e-6 l=9.08e-6
xcfn1 sumn cf_n cap_cmim w=9.08e-6 l=9.08e-6
xcfn2 sumn cf_n cap_cmim w=9.08e-6 l=9.08e-6
xcfn3 sumn cf_n cap_cmim w=9.08e-6 l=9.08e-6
* wire estimate
cwn sumn vss 10f

* SAMPLING SWITCHES
xmnsn cs_n p1 vinn vss sg13_lv_nmos w=40u l=0.13u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xmpsn cs_n p1b vinn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xmnfn cf_n p1 vinn vss sg13_lv_nmos w=40u l=0.13u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xmpfn cf_n p1b vinn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* BOTTOM-PLATE SAMPLING SWITCH
xmcmn sumn p1e vicm vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* REFERENCE SWITCH
xmnrn cs_n p2 vrefn vss sg13_lv_nmos w=40u l=0.13u ng=2 as=13.6p ad=13.6p ps=81.36u pd=81.36u
xmprn cs_n p2b vrefn vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u

* FEEDBACK SWITCH
xmnbn cf_n p2 voutn vss sg13_lv_nmos w=48u l=0.13u ng=2 as=16.32p ad=16.32p ps=97.36u pd=97.36u
xmpbn cf_n p2b voutn vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u

* OUTPUT RESET
* a few kohm at ss_cold empties the outputs well within the 20 ns of p1; PMOS in 8 um fingers
xmnro voutp p1 voutn vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpro voutp p1b voutn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* FIRST-STAGE RESET
* x nodes sit near 0.4 V, so the NMOS does the work
xmnrx xp p1 xn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmprx xp p1b xn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends
