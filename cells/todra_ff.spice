.subckt todra_ff sump sumn fp fn vbp vbi p1 hold vdd vss

* SPLIT TAILS
XM10A fsa vbp vdd vdd sg13_lv_pmos w=57.6u l=0.5u ng=8 as=12.96p ad=10.37p ps=75.2u pd=60.3u ; 90 uA
XM10B fsb vbp vdd vdd sg13_lv_pmos w=57.6u l=0.5u ng=8 as=12.96p ad=10.37p ps=75.2u pd=60.3u

* PAIR, DEGENERATED
* at the main pair's gm/Id, so its tails keep headroom at vicm 0.30 V; Rs widens its range
XM11A fdn sump fsa fsa sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u
XM11B fdp sumn fsb fsb sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u
XRS fsa fsb vss rppd w=1u l=3.7u b=0 ; about 1.0 kohm

* NMOS LOADS WITH RESISTIVE CM SENSE
XM12A fdn fcm vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 90 uA, long: low gm and flicker against the pair
XM12B fdp fcm vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRCA fdn fcm vss rppd w=1u l=5.5u b=0 ; about 1.5 kohm: g1 near 1.25, and the fd pole near 200 MHz against about 0.5 pF of injection gates, drains and wiring
XRCB fcm fdp vss rppd w=1u l=5.5u b=0

* HIGH-PASS C2 R2
* fdn falls when sump rises; through C2 it turns the injection device on fp up
XC2A0 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A1 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A2 fdn gfp cap_cmim w=28.8u l=28.8u
XC2A3 fdn gfp cap_cmim w=28.8u l=28.8u
XC2B0 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B1 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B2 fdp gfn cap_cmim w=28.8u l=28.8u
XC2B3 fdp gfn cap_cmim w=28.8u l=28.8u
XR2A gfp vbi vss rppd w=0.5u l=437u b=0 ; about 227 kohm: R2 (C2 + Cgi) (1 + G) wp1 = 1 at tt
XR2B gfn vbi vss rppd w=0.5u l=437u b=0

* P1 RESET OF C2
* The sum-node kick of each p2 leaves a signal-dependent average on fd, which the high-pass
* passes at every change of level and R2 (C2 + Cgi) lets decay over about 25 periods. Shorting
* both plates' pairs in p1 clears C2's difference within a few ns; the gates alone, through
* the fd loads, left a fifth of it each period.
XM15 gfp p1 gfn vss sg13_lv_nmos w=8u l=0.3u ng=2 as=1.52p ad=0.88p ps=12.76u pd=4.44u
XM16 fdn p1 fdp vss sg13_lv_nmos w=8u l=0.3u ng=2 as=1.52p ad=0.88p ps=12.76u pd=4.44u

* R2 SHORT
* on while the logic holds the stage at enable, so the injection gates reach vbi in a few ns
* instead of R2 (C2 + Cgi), about 1.2 us
XM17A gfp hold vbi vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17B gfn hold vbi vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INJECTION PAIR
XM13 itail vbp vdd vdd sg13_lv_pmos w=76.8u l=0.5u ng=8 as=17.28p ad=14.59p ps=99.8u pd=80.6u ; 120 uA: with the main tail, under twice the load branch, so no cascode cuts off in the kick
XM14A fp gfp itail itail sg13_lv_pmos w=96u l=0.3u ng=16 as=20.64p ad=18.24p ps=118.9u pd=102.1u ; 60 uA at gm/Id near 19; its gate capacitance sets the fd pole, its area the flicker noise
XM14B fn gfn itail itail sg13_lv_pmos w=96u l=0.3u ng=16 as=20.64p ad=18.24p ps=118.9u pd=102.1u
.ends todra_ff
