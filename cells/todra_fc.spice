.subckt todra_fc sump sumn xp xn fp fn vbp vbn vbnc vbpc vpl vdd vss

* TAIL
XM0 tail vbp vdd vdd sg13_lv_pmos w=116u l=0.5u ng=16 as=24.22p ad=22.04p ps=137.2u pd=122.1u ; 200 uA

* INPUT PAIR
* Bulk on the common source: no body effect on the headroom at ss_cold.
XM1A fn sump tail tail sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u ; 90 uA at gm/Id 19: gm1 for A1 and noise
XM1B fp sumn tail tail sg13_lv_pmos w=144u l=0.3u ng=24 as=30.96p ad=27.36p ps=178.3u pd=153.1u

* FOLDING SOURCES
* carry the main pair, the injection pair and the load branch
XM4A fn vbn vss vss sg13_lv_nmos w=160u l=2u ng=16 as=28.9p ad=27.2p ps=167.1u pd=165.4u ; 395 uA, 19:1 of the bias diode at its current density
XM4B fp vbn vss vss sg13_lv_nmos w=160u l=2u ng=16 as=28.9p ad=27.2p ps=167.1u pd=165.4u

* NMOS CASCODES
XM5A xn vbnc fn vss sg13_lv_nmos w=48u l=0.4u ng=8 as=10.56p ad=8.64p ps=65.28u pd=50.16u ; 140 uA, short: its gate capacitance sets the fold-node pole
XM5B xp vbnc fp vss sg13_lv_nmos w=48u l=0.4u ng=8 as=10.56p ad=8.64p ps=65.28u pd=50.16u

* PMOS CASCODE LOADS
* 200 uA: X rises on this branch alone once the NMOS cascode cuts off
XM6A xn vbpc pn vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=28.8p ad=24.32p ps=172.8u pd=135.4u
XM6B xp vbpc pp vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=28.8p ad=24.32p ps=172.8u pd=135.4u
XM7A pn vpl vdd vdd sg13_lv_pmos w=80u l=1u ng=10 as=17.6p ad=14.4p ps=108.8u pd=82.9u ; 135 uA, set by the CMFB mirror; L = 1 um for flicker noise
XM7B pp vpl vdd vdd sg13_lv_pmos w=80u l=1u ng=10 as=17.6p ad=14.4p ps=108.8u pd=82.9u

* RX, TWO HALVES ACROSS X
XRXA xp xmid vss rppd w=0.5u l=1155u b=0 ; 600 kohm
XRXB xmid xn vss rppd w=0.5u l=1155u b=0
.ends todra_fc
