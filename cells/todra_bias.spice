.subckt todra_bias ibias vbp vbnc vbpc vbp3 vbi vcmref pd vdd vss

* INPUT DIODE
* The cascode holds the diode's drain at the fold node's voltage, so the folding sources
* and the tail mirror keep their ratio over the corners.
XMB1 d1 ibias vss vss sg13_lv_nmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 20 uA, the folding sources' current density
XMB1C ibias vbnc d1 vss sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; one finger of the fc cascodes at their current density
CWB ibias vss 20f ; wire estimate to the pad side

* TAIL BIAS
XMB2 d2 ibias vss vss sg13_lv_nmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMB2C vbp vbnc d2 vss sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB3 vbp vbp vdd vdd sg13_lv_pmos w=12.8u l=0.5u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u ; 20 uA, 1:10 of the main tail, 1:5 of the FF tail

* OUTPUT STAGE PMOS BIAS
XMB4 vbp3 ibias vss vss sg13_lv_nmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMB5 vbp3 vbp3 vdd vdd sg13_lv_pmos w=9.33u l=1.2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; 20 uA, 1:30 of M3

* INJECTION GATE BIAS
* 20 uA into a poly resistor: vbi near 0.15 V keeps the injection tail in saturation
XMB12 vbi vbp vdd vdd sg13_lv_pmos w=12.8u l=0.5u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u
XRB1 vbi vss vss rppd w=1u l=28.6u b=0 ; 7.5 kohm

* NMOS CASCODE BIAS
* mirrored from vbp3, whose NMOS has no cascode: fed from vbp, this branch and the tail bias
* held each other off after a power-down (vbp needs vbnc on XMB2C)
XMB6 vbnc vbp3 vdd vdd sg13_lv_pmos w=9.33u l=1.2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; 20 uA, a copy of XMB5
* vbnc is the fold node's level plus a cascode's gate-source voltage. The fold node's level is
* the gate-source voltage of an M2 device (X's level) at a lower current density, so it follows
* X over process and temperature and leaves the NMOS cascode the difference of the two.
XMB7 vbnc vbnc vfr vss sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 20 uA, one finger of M5 at its current density and source level
XMB15 vfr vfr vss vss sg13_lv_nmos w=13u l=0.5u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u ; M2's length at a tenth of its current density: the fold node about 0.21 V under X at ff_hot

* PMOS CASCODE BIAS
XMB8 vbpc ibias vss vss sg13_lv_nmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMB9 vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; narrow diode, about vdd - 0.78 V at 20 uA

* CMFB REFERENCE
XMB10 vcmref vbp vdd vdd sg13_lv_pmos w=6.4u l=0.5u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u ; 10 uA
XMB11 vcmref vcmref vss vss sg13_lv_nmos w=6.3u l=0.5u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u ; replica of the CMFB control device at its current density

* POWER-DOWN
* pd takes the input current and the cascode bias to ground: every NMOS mirror stops, so the
* PMOS diodes carry nothing and their mirrors only leak
XMB13 ibias pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB14 vbnc pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends todra_bias
