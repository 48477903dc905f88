.subckt todra_fc sump sumn xp xn fp fn vbp vbn vbnc vbpc vpl vdd vss

* TAIL
XM0 tail vbp vdd vdd sg13_lv_pmos w=116u l=0.5u ng=16 as=24.22p ad=22.04p ps=137.2u pd=122.1u ; 200 uA

* INPUT PAIR
* Bulk on the common source: no body effect on the headroom at ss_cold.
XM1A fn sump tail tail sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u ; 90 uA at gm/Id 19: gm1 for A1 and noise
XM1B fp sumn tail tail sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u

* FOLDING SOURCES
* carry the main pair, the injection pair and the load branch
XM4A fn vbn vss vss sg13_lv_nmos w=240u l=3u ng=16 as=43.4p ad=40.8p ps=247.1u pd=245.4u ; 320 uA, 16:1 of the bias diode in the same 15 um fingers; L = 3 um for its output resistance at 0.3 V
XM4B fp vbn vss vss sg13_lv_nmos w=240u l=3u ng=16 as=43.4p ad=40.8p ps=247.1u pd=245.4u

* NMOS CASCODES
XM5A xn vbnc fn vss sg13_lv_nmos w=48u l=0.6u ng=8 as=10.56p ad=8.64p ps=65.28u pd=50.16u ; 170 uA; L = 0.6 um for gm ro at 0.2 V, short enough that its gate keeps the fold-node pole high
XM5B xp vbnc fp vss sg13_lv_nmos w=48u l=0.6u ng=8 as=10.56p ad=8.64p ps=65.28u pd=50.16u

* PMOS CASCODE LOADS
* 200 uA: X rises on this branch alone once the NMOS cascode cuts off
XM6A xn vbpc pn vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=28.8p ad=24.32p ps=172.8u pd=135.4u
XM6B xp vbpc pp vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=28.8p ad=24.32p ps=172.8u pd=135.4u
* Each current source in two parts: a long fixed one carries most of the current with little
* flicker, a short one on vpl carries the rest, so the CMFB's mirror pole stays high.
XM7FA pn vpf vdd vdd sg13_lv_pmos w=100u l=2u ng=10 as=21.0p ad=18.0p ps=125.6u pd=105.7u ; 100 uA, 5:1 of XM7D, Vov near 0.2 V in the 0.33 V under the cascode; 200 um2 for its flicker
XM7FB pp vpf vdd vdd sg13_lv_pmos w=100u l=2u ng=10 as=21.0p ad=18.0p ps=125.6u pd=105.7u
XM7A pn vpl vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=3.52p ad=2.88p ps=22.4u pd=11.8u ; about 60 uA, 16:40 of the CMFB diode: the CM control's share
XM7B pp vpl vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=3.52p ad=2.88p ps=22.4u pd=11.8u
* fixed part's bias: 20 uA from the fold bias into a diode of the same length
XM7D vpf vpf vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=4.2p ad=3.6p ps=24.8u pd=10.7u
XM7S vpf vbn vss vss sg13_lv_nmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 20 uA, a copy of the bias diode; vpf is common to both sides, its noise common mode

* RX, TWO HALVES ACROSS X
XRXA xp xmid vss rppd w=0.5u l=2310u b=0 ; 1.2 Mohm: Rx/2 sets A1 with the fold node's own resistance
XRXB xmid xn vss rppd w=0.5u l=2310u b=0
.ends todra_fc
