.subckt todra_ff sump sumn gp gn vbp vbp3 vdd vss

* TAIL
XM10 ftail vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 100 uA, half of the main tail

* PAIR
* The sump device drives gn: sump up turns M3 on the outn side on harder, as the main path does.
XM11A fdn sump ftail ftail sg13_lv_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; 50 uA at gm/Id 15, gm about 0.75 mS for noise
XM11B fdp sumn ftail ftail sg13_lv_pmos w=36u l=0.3u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

* NMOS LOADS WITH RESISTIVE CM SENSE
XM12A fdn fcm vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 50 uA, output CM one Vgs above ground
XM12B fdp fcm vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRCA fdn fcm vss rppd w=0.5u l=58u b=0 ; 30 kohm, sets g1 near 11 with the devices' ro
XRCB fcm fdp vss rppd w=0.5u l=58u b=0

* LOW-PASS R1 C1
* R1 = Rx/2 and C1 plus C2 in series with Cgs3 near Cc, so the high pole tracks wz = 2/(Rx Cc).
XR1A fdn fln vss rppd w=0.5u l=588u b=0
XR1B fdp flp vss rppd w=0.5u l=588u b=0
XC1A fln vss cap_cmim w=14u l=14u ; 0.3 pF
XC1B flp vss cap_cmim w=14u l=14u

* HIGH-PASS C2 R2
* Low pole near 2 wp1, where settling is least sensitive to it.
XC2A fln gn cap_cmim w=26u l=26u ; 1 pF
XC2B flp gp cap_cmim w=26u l=26u
XR2A gn vbp3 vss rppd w=0.5u l=2352u b=0 ; 4 Rx/2, 1.2 Mohm
XR2B gp vbp3 vss rppd w=0.5u l=2352u b=0

* WIRE ESTIMATES
CWFDN fdn vss 10f
CWFDP fdp vss 10f
CWFLN fln vss 10f
CWFLP flp vss 10f
CWGN gn vss 10f
CWGP gp vss 10f
.ends todra_ff
