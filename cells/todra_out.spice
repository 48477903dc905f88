.subckt todra_out xp xn outp outn vbp3 vdd vss

* COMMON-SOURCE DEVICES
* short for fT: the output pole stays above 300 MHz at ss_hot
XM2A outn xn vss vss sg13_lv_nmos w=16u l=0.4u ng=4 as=3.52p ad=2.88p ps=23.04u pd=17.76u ; 400 uA
XM2B outp xp vss vss sg13_lv_nmos w=16u l=0.4u ng=4 as=3.52p ad=2.88p ps=23.04u pd=17.76u

* PMOS LOADS ON VBP3
* long: the gate is a static bias, so L buys A2
XM3A outn vbp3 vdd vdd sg13_lv_pmos w=200u l=0.8u ng=20 as=43.0p ad=38.0p ps=242u pd=207.6u ; 400 uA, rising slew into the load and Cc
XM3B outp vbp3 vdd vdd sg13_lv_pmos w=200u l=0.8u ng=20 as=43.0p ad=38.0p ps=242u pd=207.6u
XCB vbp3 vdd cap_cmim w=20u l=20u ; holds vbp3 against the CM kick through Cgd3

* MILLER COMPENSATION
* five 0.2 pF units a side
XCCA0 ccn outn cap_cmim w=11.4u l=11.4u
XCCA1 ccn outn cap_cmim w=11.4u l=11.4u
XCCA2 ccn outn cap_cmim w=11.4u l=11.4u
XCCA3 ccn outn cap_cmim w=11.4u l=11.4u
XCCA4 ccn outn cap_cmim w=11.4u l=11.4u
XCCB0 ccp outp cap_cmim w=11.4u l=11.4u
XCCB1 ccp outp cap_cmim w=11.4u l=11.4u
XCCB2 ccp outp cap_cmim w=11.4u l=11.4u
XCCB3 ccp outp cap_cmim w=11.4u l=11.4u
XCCB4 ccp outp cap_cmim w=11.4u l=11.4u
XRZA xn ccn vss rppd w=1u l=2.2u b=0 ; about 0.65 kohm
XRZB xp ccp vss rppd w=1u l=2.2u b=0
.ends todra_out
