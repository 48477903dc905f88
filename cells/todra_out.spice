.subckt todra_out xp xn gp gn outp outn vdd vss

* COMMON-SOURCE DEVICES
XM2A outn xn vss vss sg13_lv_nmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u ; 190 uA at gm/Id 12: Vdsat under 0.15 V, gm2 about 2.3 mS for the output pole
XM2B outp xp vss vss sg13_lv_nmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u

* PMOS LOADS, GATES FROM THE FEEDFORWARD NETWORK
XM3A outn gn vdd vdd sg13_lv_pmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; 190 uA at gm/Id 12, gm3/gm2 near 1
XM3B outp gp vdd vdd sg13_lv_pmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* MILLER COMPENSATION
XCCA ccn outn cap_cmim w=20.8u l=20.8u ; 0.65 pF, gm1/Cc near 360 MHz
XCCB ccp outp cap_cmim w=20.8u l=20.8u
XRZA xn ccn vss rppd w=1u l=4.6u b=0 ; about 1.2 kohm: the left-half-plane zero near the output pole
XRZB xp ccp vss rppd w=1u l=4.6u b=0

* WIRE ESTIMATES
CWOP outp vss 20f
CWON outn vss 20f
.ends todra_out
