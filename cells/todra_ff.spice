.subckt todra_ff sump sumn fp fn vbp vbi p1 hold vdd vss

* SPLIT TAILS
XM10A fsa vbp vdd vdd sg13_lv_pmos w=115.2u l=0.5u ng=12 as=25.92p ad=21.89p ps=149.7u pd=120.9u ; 180 uA, 9:1 of the bias
XM10B fsb vbp vdd vdd sg13_lv_pmos w=115.2u l=0.5u ng=12 as=25.92p ad=21.89p ps=149.7u pd=120.9u

* PAIR, DEGENERATED
* twice the main pair's current: more Gm under Rs, so the same g1 with a lower RC (the fd
* pole) and a wider linear range (tail x RC); its tails keep about 0.25 V at ss_cold
XM11A fdn sump fsa fsa sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u ; 180 uA
XM11B fdp sumn fsb fsb sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u
XRS fsa fsb vss rppd w=1u l=1.5u b=0 ; about 0.4 kohm: Gm near 1.8 mS, g1 = Gm RC near 3.5 for G >= 1

* NMOS LOADS WITH RESISTIVE CM SENSE
* fd sits at the loads' gate-source voltage. In weak inversion it follows the pair's
* source-gate voltage over the corners, so M11 keeps fd's excursion plus 0.12 V.
XM12A fdn fcm vss vss sg13_lv_nmos w=72u l=2u ng=9 as=16.56p ad=13.68p ps=100.2u pd=75.4u ; 180 uA near weak inversion: fd about 0.33 V below the pair's sources, and itself above fd's excursion plus 0.1 V
XM12B fdp fcm vss vss sg13_lv_nmos w=72u l=2u ng=9 as=16.56p ad=13.68p ps=100.2u pd=75.4u
* Each half of the CM sense is rsil and rppd in series: rsil's +3100 ppm/K offsets the fall
* of the pairs' transconductance with temperature. rppd alone left G 1.24 at ss_cold and 0.93
* at ff_hot, rsil alone 1.42 at ss_hot and 0.92 at ff_cold.
XRCA fdn fra vss rsil w=0.5u l=66.6u b=0 ; about 0.95 kohm
XRPA fra fcm vss rppd w=1u l=3.5u b=0 ; about 0.95 kohm: with XRCA 1.9 kohm, g1 near 3.3 (G 1.0 to 1.25 over the corners), the fd pole near 200 MHz against about 0.4 pF
XRPB fcm frb vss rppd w=1u l=3.5u b=0
XRCB frb fdp vss rsil w=0.5u l=66.6u b=0

* HIGH-PASS C2 R2
* C2 = 15 pF a side (twelve cmim units)
* fdn falls when sump rises; through C2 it turns the injection device on fp up
XC2A0 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A1 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A2 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A3 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A4 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A5 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A6 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A7 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A8 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A9 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A10 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A11 fdn gfp cap_cmim w=28.8u l=28.8u
XC2B0 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B1 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B2 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B3 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B4 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B5 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B6 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B7 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B8 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B9 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B10 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B11 fdp gfn cap_cmim w=28.8u l=28.8u
XR2A gfp vbi vss rppd w=0.5u l=149u b=0 ; about 78 kohm: R2 (C2 + Cgi) near 1.2 us as before; R2's noise at the gate falls as 1/sqrt(C2)
XR2B gfn vbi vss rppd w=0.5u l=149u b=0

* P1 RESET OF C2
* The sum-node kick of each p2 leaves a signal-dependent average on fd, which the high-pass
* passes at every change of level and R2 (C2 + Cgi) lets decay over about 25 periods. Shorting
* both plates' pairs in p1 clears C2's difference within a few ns; the gates alone, through
* the fd loads, left a fifth of it each period.
XM15 gfp p1 gfn vss sg13_lv_nmos w=24u l=0.3u ng=4 as=4.56p ad=3.84p ps=33.04u pd=26.6u ; gi near vbi, 0.16 V: an NMOS alone; scaled with C2
* fd sits near 0.32 to 0.42 V: a transmission gate, its PMOS on p1b from a local inverter
XM16 fdn p1 fdp vss sg13_lv_nmos w=16u l=0.3u ng=2 as=3.04p ad=1.76p ps=20.76u pd=8.44u ; scaled with C2, about 0.6 kohm at ss_cold: C2/2 (R15 + R16) near 6 ns in the 19 ns of p1; no wider, fd's capacitance sets the fd pole; with fd near 0.4 V it carries most of the reset
XM16P fdn p1b fdp vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=1.52p ad=0.88p ps=12.76u pd=4.44u ; for fd at the top of its range, where the NMOS weakens
XMIN p1b p1 vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives about 20 fF of XM16P's gate; L = 0.3 um as the other drawn switches
XMIP p1b p1 vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; p1b for the PMOS half: no new port on the core

* R2 SHORT
* on while the logic holds the stage at enable, so the injection gates reach vbi in a few ns
* instead of R2 (C2 + Cgi), about 1.2 us
XM17A gfp hold vbi vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17B gfn hold vbi vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INJECTION PAIR
XM13 itail vbp vdd vdd sg13_lv_pmos w=76.8u l=0.5u ng=8 as=17.28p ad=14.59p ps=99.8u pd=80.6u ; 120 uA: with the main tail, under twice the load branch, so no cascode cuts off in the kick
XM14A fp gfp itail itail sg13_lv_pmos w=64u l=0.3u ng=16 as=13.76p ad=12.16p ps=79.3u pd=68.1u ; 60 uA near gm/Id 18; its gate capacitance sets the fd pole, its area the flicker noise
XM14B fn gfn itail itail sg13_lv_pmos w=64u l=0.3u ng=16 as=13.76p ad=12.16p ps=79.3u pd=68.1u
.ends todra_ff
