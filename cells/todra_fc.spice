.subckt todra_fc sump sumn xp xn fp fn vbp vbn vbnc vbpc vpl vdd vss

* TAIL
XM0 tail vbp vdd vdd sg13_lv_pmos w=116u l=0.5u ng=16 as=24.22p ad=22.04p ps=137.2u pd=122.1u ; 200 uA

* INPUT PAIR
* Bulk on the common source: no body effect on the headroom at ss_cold.
XM1A fn sump tail tail sg13_lv_pmos w=96u l=0.5u ng=12 as=20.64p ad=18.24p ps=118.9u pd=102.1u ; 100 uA at gm/Id 14
XM1B fp sumn tail tail sg13_lv_pmos w=96u l=0.5u ng=12 as=20.64p ad=18.24p ps=118.9u pd=102.1u

* FOLDING SOURCES
* carry the main pair, the injection pair and the load branch
XM4A fn vbn vss vss sg13_lv_nmos w=160u l=2u ng=16 as=34.0p ad=30.4p ps=186.8u pd=166u ; 395 uA, 19:1 of the bias diode at its current density
XM4B fp vbn vss vss sg13_lv_nmos w=160u l=2u ng=16 as=34.0p ad=30.4p ps=186.8u pd=166u

* NMOS CASCODES
XM5A xn vbnc fn vss sg13_lv_nmos w=112u l=1u ng=14 as=24.64p ad=20.16p ps=153.4u pd=119.8u ; 200 uA
XM5B xp vbnc fp vss sg13_lv_nmos w=112u l=1u ng=14 as=24.64p ad=20.16p ps=153.4u pd=119.8u

* PMOS CASCODE LOADS
* 200 uA: X rises on this branch alone once the NMOS cascode cuts off
XM6A xn vbpc pn vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=28.8p ad=24.32p ps=172.8u pd=135.4u
XM6B xp vbpc pp vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=28.8p ad=24.32p ps=172.8u pd=135.4u
XM7A pn vpl vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=17.6p ad=14.4p ps=108.8u pd=82.9u ; 200 uA, set by the CMFB mirror
XM7B pp vpl vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=17.6p ad=14.4p ps=108.8u pd=82.9u

* RX, TWO HALVES ACROSS X
XRXA xp xmid vss rppd w=0.5u l=770u b=0 ; 400 kohm
XRXB xmid xn vss rppd w=0.5u l=770u b=0
.ends todra_fc
