TODRA gain-of-2 loop, differential loop gain in the amplification phase

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods, then held in p2 from the rising edge
* at th on; the sum nodes, vctl and the outputs are read 150 ns into the hold. The .ac runs that
* follow hold p2 through the DC values of Vdd and Vhold (vdd), with the capacitor-only nodes fed
* through 1e16 H as below: a pair with the FF pair working, a pair with it off.
.param tramp=100n nh=30 th={20n + nh*40n}
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
.include benches/harness.inc
.csparam th={th}

.include cells/todra_bias.spice
.include cells/todra_core.spice
.include cells/todra_cmfb.spice
.include cells/todra_sc.spice
.include cells/todra_clkgen.spice
.include cells/todra_ota.spice

* INPUT
* differential zero
Vid vid 0 0

* STAGE
* todra_analog's three instances written out, the sum nodes split between the network (sump,
* sumn) and the amplifier's gates (gap, gan) for the loop probe
Xclk clk hold p1 p1b p1e p1eb p2 p2b p1c p1cb p2c p2cb ck1 vdd 0 todra_clkgen
Xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd 0 todra_sc
Xota gap gan voutp voutn xp xn vocm ibias p1 p1c p1cb p2c p2cb hold pd vdd 0 todra_ota

.include benches/logic_held.inc

* FEEDFORWARD OFF
* 1e-21 F here; .control sets 1 F for the second pair of .ac runs: each injection gate to vbi,
* its DC level (R2 carries no current), so the feedforward path injects nothing from 100 Hz
* up while every device keeps its operating point. A capacitor is open at DC, so the pair-off
* runs solve the same operating point as the pair-on runs; the 1 ohm resistor that did this
* before changed that matrix, and the pair-off operating point was lost at ss_cold on the
* two-column core (doc/failures.md). The core's inner nets are named xcore.xff.gfp in its
* schematic and xcore.xff_gfp in its extracted netlist: each name has its element (the absent
* one ties a node of its own to vbi; 1e12 ohm beside each capacitor gives those a DC path).
Rffa xota.xcore.xff.gfp xota.vbi 1e12
Rffb xota.xcore.xff.gfn xota.vbi 1e12
Rffc xota.xcore.xff_gfp xota.vbi 1e12
Rffd xota.xcore.xff_gfn xota.vbi 1e12
Cffa xota.xcore.xff.gfp xota.vbi 1e-21
Cffb xota.xcore.xff.gfn xota.vbi 1e-21
Cffc xota.xcore.xff_gfp xota.vbi 1e-21
Cffd xota.xcore.xff_gfn xota.vbi 1e-21

* FEEDFORWARD PAIR HEADROOM
* fd and the pair's sources under both names, as above; the absent name reads 0 V
Rfd1 xota.xcore.xff.fdn 0 1e12
Rfd2 xota.xcore.xff_fdn 0 1e12
Rfd3 xota.xcore.xff.fdp 0 1e12
Rfd4 xota.xcore.xff_fdp 0 1e12
Bfsa fsa 0 v = v(xota.xcore.xff.fsa) + v(xota.xcore.xff_fsa)
Bfsb fsb 0 v = v(xota.xcore.xff.fsb) + v(xota.xcore.xff_fsb)
Bfdn fdn 0 v = v(xota.xcore.xff.fdn) + v(xota.xcore.xff_fdn)
Bfdp fdp 0 v = v(xota.xcore.xff.fdp) + v(xota.xcore.xff_fdp)

* LOOP PROBE
* Tian's double injection, differential: Vpp/Vpn in series from the network's sum nodes to the
* gates (voltage run), Ipp/Ipn into the gates (current run). 0 V and 0 A at DC.
Vpp gap sump dc 0 ac 0
Vpn gan sumn dc 0 ac 0 180
Ipp 0 gap dc 0 ac 0
Ipn 0 gan dc 0 ac 0 180

* SUM NODE SERVO
* In p2 the amplifier's DC loop is open (its network is capacitors), so each sum node is fed:
* the common mode read in the hold (Vscm) and a difference that holds vod at zero. During the
* transient each feed is open (1e15 ohm, 1 pH); after it, 1e-3 ohm into 1e16 H, which with the
* node's 1.2 pF resonates near 1.5 mHz, far below the 100 Hz where the sweep starts.
Vscm scm 0 dc 0
Bsp fsp 0 v = v(scm) + 0.5*(v(voutp) - v(voutn))
Bsn fsn 0 v = v(scm) - 0.5*(v(voutp) - v(voutn))
Rsp fsp lsp 1e15
Lsp lsp gap 1p
Rsn fsn lsn 1e15
Lsn lsn gan 1p

* CMFB DC LAW
* The SC CMFB settles to vctl = vcmref + vout_cm - vocm; Vdq adds the offset that charge
* injection leaves, read in the hold. Fed as the sum nodes are (resonance near 3 mHz). At AC
* vctl hangs on its sense and refresh capacitors, as in p2.
Vdq dq 0 dc 0
Bct fct 0 v = v(xota.vcmref) + 0.5*(v(voutp) + v(voutn)) - v(vocm) + v(dq)
Rct fct lct 1e15
Lct lct xota.xcmfb.vctl 1p

* rshunt: 1e11 ohm from every node to ground, so the operating points with the 1e16 H feeds
* converge (dcgain at ss_cold stopped in its operating point without it; at 1e12 ohm the .ac
* operating point at ss_cold stopped on the schematic, as cmloop's at ff_cold)
.options method=gear reltol=1e-3 rshunt=1e11
.save v(voutp) v(voutn) v(vocm) v(sump) v(sumn) v(xota.xcmfb.vctl) v(xota.vcmref)
.save v(fsa) v(fsb) v(fdn) v(fdp)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
* results kept across analyses live in the const plot
setplot const
let nbad = 0
let beta = 0
let fcn = -1
let fp1 = -1
let pmv = 0
let t0v = 0
let fcm = 0
let vsdm = -1
let vfd = -1
let ton1 = 0
let ton10 = 0
let toff1 = 0
let toff10 = 0
let tstop = th + 160e-9
tran 20p $&tstop 0 2n

* HELD STATE
let ta = th + 150e-9
let vsp = -1
let vsn = -1
let vct = -1
let vcr = -1
let vop = -1
let von = -1
let vcm0 = -1
meas tran vsp find v(sump) at=ta
meas tran vsn find v(sumn) at=ta
meas tran vct find v(xota.xcmfb.vctl) at=ta
meas tran vcr find v(xota.vcmref) at=ta
meas tran vop find v(voutp) at=ta
meas tran von find v(voutn) at=ta
meas tran vcm0 find v(vocm) at=ta
* the feedforward pair's smaller source-drain voltage and fd's level in the hold
let vfsa = -1
let vfsb = -1
let vfdn = -1
let vfdp = -1
meas tran vfsa find v(fsa) at=ta
meas tran vfsb find v(fsb) at=ta
meas tran vfdn find v(fdn) at=ta
meas tran vfdp find v(fdp) at=ta
if (vfsa > 0) & (vfsb > 0) & (vfdn > 0) & (vfdp > 0)
  let const.vsdm = 1e3*min(vfsa - vfdn, vfsb - vfdp)
  let const.vfd = 1e3*0.5*(vfdn + vfdp)
  echo "loop: held state: sum nodes $&vsp $&vsn V, FF sources $&vfsa $&vfsb V, fd $&vfdn $&vfdp V"
end
if (vsp < 0) | (vsn < 0) | (vct < 0) | (vcr < 0) | (vop < 0) | (von < 0) | (vcm0 < 0)
  let const.nbad = 1
else
  let scmv = 0.5*(vsp + vsn)
  let dqv = vct - (vcr + 0.5*(vop + von) - vcm0)
  set scms = "$&scmv"
  set dqs = "$&dqv"
  alter Vscm dc = $scms
  alter Vdq dc = $dqs
  alter Rsp = 1e-3
  alter Rsn = 1e-3
  alter Rct = 1e-3
  alter Lsp = 1e16
  alter Lsn = 1e16
  alter Lct = 1e16
end

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(network)/v(gates) in the voltage run and
* Ti = i(into the network)/i(into the gates) in the current run, all differential; once with
* the FF pair working, once with it off
* FEEDBACK FACTOR
* In both runs the network's sum node is vs = bn vout - zn id, with id the current from the
* network into the gates, and the gates take id = yg vg (voltage run). Two runs give bn and
* zn; with the probe shorted the gates see beta = bn/(1 + zn yg) of vout. Read at 1 MHz,
* where the capacitors set it.
* OPERATING POINTS OF THE AC RUNS
* Newton from the held state (the transient's last solution), as the 1e16 H feeds need; with
* the pair's sources at ground, the pair-off runs had started far from it, and every method
* failed there at ss_cold and ff_cold on the extracted core (doc/failures.md)
option reltol=1e-4
save v(sump) v(sumn) v(gap) v(gan) v(voutp) v(voutn) i(Vpp) i(Vpn)
optran 1 1 1 100n 10u 0
foreach run 1 2
  if nbad = 0
    if $run = 2
      alter Cffa = 1
      alter Cffb = 1
      alter Cffc = 1
      alter Cffd = 1
    end
    alter @Ipp[acmag] = 0
    alter @Ipn[acmag] = 0
    alter @Vpp[acmag] = 0.5
    alter @Vpn[acmag] = 0.5
    ac dec 20 100 10g
    let tv = -(v(sump) - v(sumn))/(v(gap) - v(gan))
    let vsv = v(sump) - v(sumn)
    let vov = v(voutp) - v(voutn)
    let idv = i(Vpn) - i(Vpp)
    let ygv = idv/(v(gap) - v(gan))
    set pv = $curplot
    alter @Vpp[acmag] = 0
    alter @Vpn[acmag] = 0
    alter @Ipp[acmag] = 0.5
    alter @Ipn[acmag] = 0.5
    ac dec 20 100 10g
    let ia = i(Vpp) - i(Vpn)
    let ti = ia/(1 - ia)
    let tv = {$pv}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * the datasheet's plot reads loop_on.txt and loop_off.txt
    if $run = 1
      wrdata loop_on.txt tdb tph
    else
      wrdata loop_off.txt tdb tph
    end
    let t0 = -1
    let fc = -1
    let phc = 999
    meas ac t0 find tdb at=1e3
    * |T| at 1 and 10 MHz, above the C2-R2 corner (near 0.15 MHz) and below the fd pole:
    * the ratio of the two runs is 1 + G there
    let ta1 = 0
    let ta10 = 0
    meas ac ta1 find tdb at=1e6
    meas ac ta10 find tdb at=1e7
    if $run = 1
      let const.ton1 = ta1
      let const.ton10 = ta10
    else
      let const.toff1 = ta1
      let const.toff10 = ta10
    end
    meas ac fc when tdb=0 fall=1
    meas ac phc find tph when tdb=0 fall=1
    * cph unwraps from the first point; the crossover phase is taken in (-360, 0]
    let phc = phc - 360*((phc gt 0) and (phc lt 900)) + 360*(phc lt -360)
    if (fc < 0) | (phc > 900) | (t0 < 0)
      let const.nbad = 1
    else
      if $run = 1
        let vsc = v(sump) - v(sumn)
        let voc = v(voutp) - v(voutn)
        let idc = i(Vpn) - i(Vpp)
        let idv = {$pv}.idv
        let vsv = {$pv}.vsv
        let vov = {$pv}.vov
        let ygv = {$pv}.ygv
        let det = idv*voc - vov*idc
        let bn = (idv*vsc - vsv*idc)/det
        let zn = (vov*vsc - voc*vsv)/det
        let bt = mag(bn/(1 + zn*ygv))
        let bnm = mag(bn)
        let b1 = -1
        let b0 = -1
        meas ac b1 find bt at=1e6
        meas ac b0 find bnm at=1e6
        if b1 < 0
          let const.nbad = 1
        else
          let const.beta = b1
          echo "loop: network alone $&b0 of vout at the sum node, $&b1 with the gates"
        end
        let const.pmv = 180 + phc
        let const.fcm = fc/1e6
        let const.t0v = t0
      else
        let const.fcn = fc/1e6
        * the main path's dominant pole: T 3 dB below its value at 100 Hz
        let tl = tdb[0] - 3
        let fp = -1
        meas ac fp when tdb=tl fall=1
        if fp > 0
          let const.fp1 = fp/1e3
        end
        let pmn = 180 + phc
        echo "loop: FF pair off: phase margin $&pmn deg, T at 1 kHz $&t0 dB"
      end
    end
  end
end

* FIGURES
if nbad = 0
  echo "t0_db = $&t0v"
  echo "pm_deg = $&pmv"
  echo "fc_mhz = $&fcm"
  echo "beta = $&beta"
  echo "fc_noff_mhz = $&fcn"
  let fcr = fcm/fcn
  echo "fc_ratio = $&fcr"
  if fp1 > 0
    echo "fp1_noff_khz = $&fp1"
  end
  * G, the feedforward path's gain over the main path's: |T_on|/|T_off| - 1 at 1 MHz
  let gff = 10^((ton1 - toff1)/20) - 1
  let gff10 = 10^((ton10 - toff10)/20) - 1
  echo "g_ff = $&gff"
  echo "g_ff_10m = $&gff10"
  if vsdm > -1
    echo "vsd_m11_mv = $&vsdm"
    echo "vfd_mv = $&vfd"
  end
else
  echo "loop: a step found nothing"
end
rusage time
.endc
.end
