.subckt todra_out xp xn outp outn vbp3 vdd vss

* COMMON-SOURCE DEVICES
* short for fT: the output pole stays above 300 MHz at ss_hot
XM2A outn xn vss vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8.8p ad=7.2p ps=54.4u pd=41.8u ; 660 uA: gm2 for the output pole
XM2B outp xp vss vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8.8p ad=7.2p ps=54.4u pd=41.8u

* PMOS LOADS ON VBP3
* long: the gate is a static bias, so L buys A2
XM3A outn vbp3 vdd vdd sg13_lv_pmos w=280u l=1.2u ng=28 as=60.2p ad=53.2p ps=338.8u pd=290.6u ; 660 uA, rising slew into the load and Cc
XM3B outp vbp3 vdd vdd sg13_lv_pmos w=280u l=1.2u ng=28 as=60.2p ad=53.2p ps=338.8u pd=290.6u
XCB vbp3 vdd cap_cmim w=20u l=20u ; holds vbp3 against the CM kick through Cgd3

* MILLER COMPENSATION
* seven 0.2 pF units a side: with G near 1.2 the crossover rose to 140 to 200 MHz and the phase
* margin fell to 53 deg at ss_cold and ff_hot with five; six left 55.3 deg at ff_hot on the
* extracted core and 40 mV of overshoot in the 0.4 Vppd step (doc/failures.md)
XCCA0 ccn outn cap_cmim w=11.4u l=11.4u
XCCA1 ccn outn cap_cmim w=11.4u l=11.4u
XCCA2 ccn outn cap_cmim w=11.4u l=11.4u
XCCA3 ccn outn cap_cmim w=11.4u l=11.4u
XCCA4 ccn outn cap_cmim w=11.4u l=11.4u
XCCA5 ccn outn cap_cmim w=11.4u l=11.4u
XCCA6 ccn outn cap_cmim w=11.4u l=11.4u
XCCB0 ccp outp cap_cmim w=11.4u l=11.4u
XCCB1 ccp outp cap_cmim w=11.4u l=11.4u
XCCB2 ccp outp cap_cmim w=11.4u l=11.4u
XCCB3 ccp outp cap_cmim w=11.4u l=11.4u
XCCB4 ccp outp cap_cmim w=11.4u l=11.4u
XCCB5 ccp outp cap_cmim w=11.4u l=11.4u
XCCB6 ccp outp cap_cmim w=11.4u l=11.4u
XRZA xn ccn vss rppd w=1u l=2.2u b=0 ; about 0.65 kohm
XRZB xp ccp vss rppd w=1u l=2.2u b=0
.ends todra_out
