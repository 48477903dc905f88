TODRA model bench, the three pairs alone on their tails, M2 and M3 at the held state

* BLOCKS
* The stage's bias cell sets vbp and vbp3 from the 20 uA input, as in the stage. Copies of the
* main pair (XM1A, XM1B on XM0, todra_fc), of the FF pair (XM11A, XM11B on the split tails XM10A,
* XM10B with XRS between their sources, todra_ff) and of the injection pair (XM14A, XM14B on
* XM13, todra_ff) take their sizes from the cell files ($DEVICE lines, filled in by
* model/bench.py). Their drains sit on fixed sources at the fold nodes' or fd's level; a DC sweep
* of the differential gate voltage gives each pair's large-signal transfer: the current that it
* steers at most (its tails) and its transconductance at balance. In the kick after a step the
* three pairs reach their limits; the injection pair stays at its own while its gates, behind the
* fd node and C2, come back (model/stage.py).
* Copies of M2 (XM2B) and M3 (XM3B, todra_out) at the held state's levels before the rising step
* (gate and drain from step.dat: the side whose X falls) give the gate drive that each keeps,
* the headroom of its gate (second review S1), and M2's current against its gate from there
* down. The copies are schematic devices: at DC the extracted core has the same devices.
* held levels: the sum nodes, the fold nodes (0.30 V at tt in the step deck), fd (0.32 to 0.42 V)
.param vsum=0.285 vfold=0.3 vfd=0.4
.param vx=$VX vout=$VOUT vg3=$VG3
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Ib vdd ibias 20u
Vpd pd 0 0
Xbias ibias vbp vbnc vbpc vbp3 vbi vcmref pd vdd 0 todra_bias

* differential drive: half on each gate
Vd d 0 0

* MAIN PAIR
* gates about the sum nodes' level in p2 (15 mV under vicm, as the benches' held state)
Vcm cm 0 {vsum}
Ema ma cm d 0 0.5
Emb mb cm d 0 -0.5
$DEVICE(todra_fc XM0 mtail vbp vdd vdd)
$DEVICE(todra_fc XM1A mda ma mtail mtail)
$DEVICE(todra_fc XM1B mdb mb mtail mtail)
Vmda mda 0 {vfold}
Vmdb mdb 0 {vfold}

* INJECTION PAIR
* gates about vbi, where R2 holds them
Eia ia vbi d 0 0.5
Eib ib vbi d 0 -0.5
$DEVICE(todra_ff XM13 itail vbp vdd vdd)
$DEVICE(todra_ff XM14A ida ia itail itail)
$DEVICE(todra_ff XM14B idb ib itail itail)
Vida ida 0 {vfold}
Vidb idb 0 {vfold}

* FF PAIR
* on its split tails with Rs between its sources, gates about the sum nodes' level, drains at
* fd's level
$DEVICE(todra_ff XM10A fsa vbp vdd vdd)
$DEVICE(todra_ff XM10B fsb vbp vdd vdd)
$DEVICE(todra_ff XM11A fda ma fsa fsa)
$DEVICE(todra_ff XM11B fdb mb fsb fsb)
$DEVICE(todra_ff XRS fsa fsb 0)
Vfda fda 0 {vfd}
Vfdb fdb 0 {vfd}

* OUTPUT DEVICES AT THE HELD STATE
Vx2 g2 0 {vx}
Vo2 o2 0 {vout}
$DEVICE(todra_out XM2B o2 g2 0 0)
Vg3 g3 0 {vg3}
Vo3 o3 0 {vout}
$DEVICE(todra_out XM3B o3 g3 vdd vdd)

.options rshunt=1e12

.control
set num_threads=1
op
let vgt2 = @n.xm2b.nsg13_lv_nmos[vgt]
let vgt3 = @n.xm3b.nsg13_lv_pmos[vgt]
let id2 = @n.xm2b.nsg13_lv_nmos[ids]
let id3 = @n.xm3b.nsg13_lv_pmos[ids]
echo "pairs: vgt2 = $&vgt2"
echo "pairs: vgt3 = $&vgt3"
echo "pairs: id2 = $&id2"
echo "pairs: id3 = $&id3"
dc Vd -0.4 0.4 0.005
let im = i(Vmdb) - i(Vmda)
let ii = i(Vidb) - i(Vida)
let iff = i(Vfdb) - i(Vfda)
set wr_singlescale
wrdata pairs.dat im ii iff
* M2's drain current against its gate, up to the held level of X
dc Vx2 0 $VX 0.002
let id2 = -i(Vo2)
wrdata m2.dat id2
rusage time
.endc
.end
