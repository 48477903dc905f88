.subckt todra_cmfb outp outn vocm vcmref vbnc vpl p1 p1b p2 p2b hold vdd vss

* SENSE CAPACITORS
XCSA outp vctl cap_cmim w=6.3u l=6.3u ; 60 fF each, a small share of the 0.5 pF load
XCSB outn vctl cap_cmim w=6.3u l=6.3u

* CM LOOP GAIN
* Divides the sensed CM with the sense capacitors, so the CM crossover sits below the
* mirror pole at vpl. The switched-capacitor equilibrium does not depend on it.
XCG vctl vss cap_cmim w=8.1u l=8.1u ; 100 fF: the fc loads' controlled part carries about 60 of 160 uA, so less division

* REFRESH CAPACITORS
XCRA ra1 ra2 cap_cmim w=4.5u l=4.5u ; 30 fF, half the sense capacitance: the CM error halves each clock
XCRB rb1 rb2 cap_cmim w=4.5u l=4.5u

* HOLD REFRESH
* In power-down the refresh pumps vctl and vcmref down to the junction clamp (outputs at 0,
* vocm at 0.6 V), and vctl's 0.5 pF to ground then needs ten clocks after the bias returns.
* In hold a further 90 fF a side joins each refresh capacitor, so the CM loop is back within
* the hold. Out of hold it is shorted on ra1, which keeps its free plate at a DC level.
XCHA ra1 ha cap_cmim w=7.75u l=7.75u ; 90 fF
XCHB rb1 hb cap_cmim w=7.75u l=7.75u
XNHA ha hold ra2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNHB hb hold rb2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSA ha holdb ra1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSB hb holdb rb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIH holdb hold vdd vss sg13g2_inv_1

* P1: CHARGE TO VOCM - VCMREF
XN1A ra1 p1 vocm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1A ra1 p1b vocm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2A ra2 p1 vcmref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vcmref sits near 0.45 V, an NMOS alone passes it
XN1B rb1 p1 vocm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1B rb1 p1b vocm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2B rb2 p1 vcmref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* P2: ACROSS OUTPUT AND VCTL
XN3A ra1 p2 outp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3A ra1 p2b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4A ra2 p2 vctl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3B rb1 p2 outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3B rb1 p2b outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4B rb2 p2 vctl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CONTROL MIRROR
* vout CM up: vctl up, more current in the fc PMOS loads, X up, vout CM down.
XMC ccd vctl vss vss sg13_lv_nmos w=88u l=0.5u ng=8 as=20.9p ad=17.6p ps=118.8u pd=96.0u ; 135 uA at gm/Id 20: the CM error is the imbalance current over gm of this device
* The cascode holds the control device near the replica diode\'s Vds at every supply.
XMCC vpl vbnc ccd vss sg13_lv_nmos w=88u l=0.5u ng=8 as=20.9p ad=17.6p ps=118.8u pd=96.0u
XMPD vpl vpl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=8.8p ad=7.2p ps=54.4u pd=41.8u ; 40:16 of the fc loads' controlled part (XM7A, XM7B)
.ends todra_cmfb
