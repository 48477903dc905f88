.subckt todra_fc sump sumn xp xn vbp vbn vbnc vbpc vpl vdd vss

* TAIL
XM0 tail vbp vdd vdd sg13_lv_pmos w=116u l=0.5u ng=16 as=24.22p ad=22.04p ps=137.2u pd=122.1u ; 200 uA, gm/Id 12 keeps Vdsat near 0.15 V at vicm 0.30 V

* INPUT PAIR
* Bulk on the common source: no body effect on the headroom at ss_cold.
XM1A fn sump tail tail sg13_lv_pmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u ; 100 uA at gm/Id 14, gm1 about 1.45 mS
XM1B fp sumn tail tail sg13_lv_pmos w=72u l=0.3u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u

* FOLDING SOURCES
XM4A fn vbn vss vss sg13_lv_nmos w=192u l=2u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u ; 165 uA at gm/Id 15: saturated at the 0.2 V that X near 0.4 V leaves, 8.7:1 of the bias diode
XM4B fp vbn vss vss sg13_lv_nmos w=192u l=2u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u

* NMOS CASCODES
XM5A xn vbnc fn vss sg13_lv_nmos w=36u l=1u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; 60 uA at gm/Id 15, fold node near 0.22 V under X near 0.4 V
XM5B xp vbnc fp vss sg13_lv_nmos w=36u l=1u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

* PMOS CASCODE LOADS
XM6A xn vbpc pn vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 60 uA
XM6B xp vbpc pp vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XM7A pn vpl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 60 uA; short, so the CM mirror pole at vpl sits well above the CM crossover
XM7B pp vpl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* RX, TWO HALVES ACROSS X
* Rx/2 sets A1 and wp1; R1 of the feedforward network is the same resistor.
XRXA xp xmid vss rppd w=0.5u l=588u b=0 ; 300 kohm
XRXB xmid xn vss rppd w=0.5u l=588u b=0

* WIRE ESTIMATES
CWXP xp vss 15f
CWXN xn vss 15f
.ends todra_fc
