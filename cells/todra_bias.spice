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
* The SC CMFB settles to vctl = vcmref + vout_cm - vocm, so the output CM is right when vcmref
* is the vctl at which the CMFB's control device gives the fc loads' controlled part what the
* fold node needs: the folding source less the main and injection tail halves and the fixed
* load part, each at its own corner and supply. A replica of one fold node's balance (a quarter
* of each device) is loaded by a copy of the CMFB's output chain, and a loop sets that chain's
* gate, vcmref, so that the replica's X node xr holds: vcmref up, more current in the replica's
* controlled part, xr up, XMRX pulls vcmref down.
* vicm replica for the main pair's gate: 10 uA into 27 kohm, about 0.29 V, the sum nodes' level
XMB16 vicr vbp vdd vdd sg13_lv_pmos w=6.4u l=0.5u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u ; 10 uA
XRB2 vicr vss vss rppd w=1u l=104u b=0 ; 27 kohm
* fold node replica fr: each device a quarter of one side of the fc or ff, in the same fingers
XMR4 fr ibias vss vss sg13_lv_nmos w=60u l=3u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u ; 80 uA, 1:4 of XM4A
XMR0 rt vbp vdd vdd sg13_lv_pmos w=14.5u l=0.5u ng=2 as=4.93p ad=2.755p ps=30.36u pd=15.26u ; 23 uA, 1:8 of XM0 (one side's half) at the tail's Vsd
XMR1 fr vicr rt rt sg13_lv_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; 1:4 of XM1A: sets the tail replica's level
XMR13 ri vbp vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; 15 uA, 1:8 of XM13 (one side's half)
XMR14 fr vbi ri ri sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 1:4 of XM14A, its gate at vbi as the injection gates
XMR5 xr vbnc fr vss sg13_lv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 1:4 of XM5A: fr at the fold node's level
XMR6 xr vbpc pr vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 1:4 of XM6A: pr at the load's drain level
* fixed part from a copy of the fc's own vpf bias, XM7S's drain at vpf as in the fc
XMR7S rpf ibias vss vss sg13_lv_nmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 20 uA, copy of XM7S
XMR7D rpf rpf vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; copy of XM7D
XMR7F pr rpf vdd vdd sg13_lv_pmos w=25u l=2u ng=3 as=6p ad=6p ps=34.77u pd=34.77u ; 25 uA, 1:4 of XM7FA
XMR7A pr vplr vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:4 of XM7A, the controlled part
* copy of the CMFB's output chain, a fifth of XMC, XMCC and XMPD, at their biases
XMRC rcd vcmref vss vss sg13_lv_nmos w=18.2u l=0.5u ng=2 as=6.188p ad=3.458p ps=37.76u pd=18.96u ; 1:5 of XMC and 3.5 % wider: XMR7A's 4 um finger (8 um in XM7A) asks 1 to 2 % too little; output CM centred on vocm
XMRCC vplr vbnc rcd vss sg13_lv_nmos w=17.6u l=0.5u ng=2 as=5.984p ad=3.344p ps=36.56u pd=18.36u ; 1:5 of XMCC
XMRPD vplr vplr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1:5 of XMPD, one finger
* loop: xr is the only high-impedance node, its capacitor the dominant pole; vcmref sits on a
* diode, so its own pole stays far above the loop's crossover
XMRX vcmref xr vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 15 to 25 uA near M2's current density: xr near X's level
XCR xr vss cap_cmim w=25.6u l=25.6u ; 1 pF: at 0.5 pF a charge step on vcmref overshot 25 %
XMB10 vcmref vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=4 as=6.272p ad=4.864p ps=39.36u pd=27.12u ; 40 uA, twice XMB3: the diode and XMRX
XMB11 vcmref vcmref vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 15 to 25 uA at the control device's current density

* POWER-DOWN
* pd takes the input current and the cascode bias to ground: every NMOS mirror stops, so the
* PMOS diodes carry nothing and their mirrors only leak
XMB13 ibias pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB14 vbnc pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends todra_bias
