TODRA amplifier, open-loop DC gain in the amplification phase

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods, then held in p2 from the rising edge
* at th on; the sum nodes, vctl and the outputs are read 150 ns into the hold. The DC runs that
* follow hold p2 through the DC values of Vdd and Vhold (vdd), with the capacitor-only nodes fed
* through 1e16 H as below.
.param tramp=100n nh=30 th={20n + nh*40n}
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
* step of the target in the DC sweep (INCREMENTAL GAIN); 0.5 V must be a whole number of
* steps. Halved to 5 mV, a0_db moves by under 0.001 dB and a1v_db by under 0.005 dB at the five
* corners on the extracted core (doc/failures.md).
.param dvt=10m
.include benches/harness.inc
.csparam th={th}
.csparam dvt={dvt}

.include cells/todra_bias.spice
.include cells/todra_core.spice
.include cells/todra_cmfb.spice
.include cells/todra_sc.spice
.include cells/todra_clkgen.spice
.include cells/todra_ota.spice
.include cells/todra_analog.spice

* INPUT
* differential zero
Vid vid 0 0

Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk pd hold ck1 vdd 0 todra_analog

.include benches/logic_held.inc

* INNER NETS
* The core's inner nets are named xcore.xfc.tail in its schematic and xcore.xfc_tail in its
* extracted netlist. Each name is tied to ground through 1e12 ohm (the absent one is then a
* node of its own at 0 V), and a reading adds the two.
Rt1 xdut.xota.xcore.xfc.tail 0 1e12
Rt2 xdut.xota.xcore.xfc_tail 0 1e12
Rt3 xdut.xota.xcore.xff.fsa 0 1e12
Rt4 xdut.xota.xcore.xff_fsa 0 1e12
Rt5 xdut.xota.xcore.xff.fsb 0 1e12
Rt6 xdut.xota.xcore.xff_fsb 0 1e12
Rt7 xdut.xota.xcore.xff.itail 0 1e12
Rt8 xdut.xota.xcore.xff_itail 0 1e12
* the fold nodes are nets of the core itself, fn and fp in both netlists; tied the same way,
* a fold node that reads 0 V is absent and its voltages are not printed
Rt9 xdut.xota.xcore.fn 0 1e12
Rt10 xdut.xota.xcore.fp 0 1e12

* SUM NODE SERVO
* In p2 the amplifier's DC loop is open (its network is capacitors), so each sum node is fed:
* the common mode read in the hold (Vscm) and a difference that keeps vod at the target (Vtgt).
* During the transient each feed is open (1e15 ohm, 1 pH); after it, 1e-3 ohm into 1e16 H, which
* with the node's 1.2 pF resonates near 1.5 mHz, far below any frequency used.
Vscm scm 0 dc 0
* The target follows the path length v(u) of the DC sweep below: up from 0 to T = 0.5 V + dvt,
* back through 0 and down to -T, so that one sweep from zero reaches every target
* continuously. v(u) is 0 through the transient.
.param tpk={0.5 + dvt}
Vu u 0 dc 0
Btgt tgt 0 v = min(v(u), {2*tpk} - v(u))
Bsp fsp 0 v = v(scm) + 0.5*(v(voutp) - v(voutn) - v(tgt))
Bsn fsn 0 v = v(scm) - 0.5*(v(voutp) - v(voutn) - v(tgt))
Rsp fsp lsp 1e15
Lsp lsp xdut.sump 1p
Rsn fsn lsn 1e15
Lsn lsn xdut.sumn 1p

* CMFB DC LAW
* The SC CMFB settles to vctl = vcmref + vout_cm - vocm; Vdq adds the offset that charge
* injection leaves, read in the hold. Fed as the sum nodes are (pole near 3 mHz).
Vdq dq 0 dc 0
Bct fct 0 v = v(xdut.xota.vcmref) + 0.5*(v(voutp) + v(voutn)) - v(vocm) + v(dq)
Rct fct lct 1e15
Lct lct xdut.xota.xcmfb.vctl 1p

* rshunt: 1e11 ohm from every node to ground, so the operating points with the 1e16 H feeds
* converge on the extracted core. It was chosen while the logic's cells were in this deck: at
* 1e12 ohm the tf runs at ff_cold lost their operating point, at 1e9 and 1e10 ohm the
* transient stopped at an early clock edge at tt or ss_cold (doc/failures.md); 1e11 moves the
* gain by under 0.001 dB.
.options method=gear reltol=1e-3 rshunt=1e11
.save v(voutp) v(voutn) v(vocm) v(xdut.sump) v(xdut.sumn) v(xdut.xota.xcmfb.vctl) v(xdut.xota.vcmref)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
* results kept across analyses live in the const plot
setplot const
let nbad = 0
let adb = vector(3)
let gr = 0
let itail = 0
let a1 = 0
let a2 = 0
let vst = 0
let vsf = 0
let vsi = 0
let vm4 = 0
let vm5 = 0
let vxl = 0
let nfold = 0
let ndev = 0
let nk = 0
let kz = 0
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
meas tran vsp find v(xdut.sump) at=ta
meas tran vsn find v(xdut.sumn) at=ta
meas tran vct find v(xdut.xota.xcmfb.vctl) at=ta
meas tran vcr find v(xdut.xota.vcmref) at=ta
meas tran vop find v(voutp) at=ta
meas tran von find v(voutn) at=ta
meas tran vcm0 find v(vocm) at=ta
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

* INCREMENTAL GAIN
* Every operating point is reached continuously from one that converged: one DC sweep of the
* path v(u) in steps of dvt, each point starting from the last. Only its first point, at zero
* target, starts afresh from the held state, in ngspice's default order (Newton, gmin
* stepping, source stepping), which the 1e16 H feeds need: from zero, source stepping and the
* transient both stopped at ff_hot on the extracted core. A tf or op whose target jumped to
* +-0.5 V failed at ss_cold, ss_hot and ff_cold on the extracted core (doc/failures.md).
* Points: i*dvt for i = 0 .. nk + 1 (nk = 0.5 V/dvt), then back down to zero at i = 2nk + 2
* and to -T at i = 3nk + 3. Targets: +0.5 V at i = nk, zero at i = 2nk + 2, -0.5 V at
* i = 3nk + 2. The gain at a target is the central difference quotient over the points dvt
* either side, a = -(vod(t + dvt) - vod(t - dvt))/(vid(t + dvt) - vid(t - dvt)),
* vid = v(sump) - v(sumn), across which vid moves by about 2 dvt/a (some 6 uV); at zero also
* vx = v(xp) - v(xn): a1 = vx/vid, a2 = vod/vx. The return to zero must meet the first point
* (vid within 1 % of its change over one step).
option reltol=1e-4
save all
* the plan targets gm3/gm2 of one output side and the input pair's tail current read devices
* by their schematic names, which the extracted core does not keep (the save then finds
* nothing); they are read only where xcore.xff_fsa reads 0 V
save @n.xdut.xota.xcore.xout.xm3a.nsg13_lv_pmos[gm]
save @n.xdut.xota.xcore.xout.xm2a.nsg13_lv_nmos[gm]
save @n.xdut.xota.xcore.xfc.xm0.nsg13_lv_pmos[ids]
optran 1 1 1 100n 10u 0
let const.nk = floor(0.5/dvt + 0.5)
if abs(nk*dvt - 0.5) > 1e-9
  let const.nbad = 1
end
let const.kz = 2*nk + 2
let us1 = 3*(0.5 + dvt) + 0.5*dvt
if nbad = 0
  dc Vu 0 $&us1 $&dvt
  let vod = v(voutp) - v(voutn)
  let vid = v(xdut.sump) - v(xdut.sumn)
  let vx = v(xdut.xp) - v(xdut.xn)
  let vtg = v(tgt)
  let vcm = 0.5*(v(voutp) + v(voutn))
  let dcm = vcm - v(vocm)
  let vt = v(xdut.xota.xcore.xfc.tail) + v(xdut.xota.xcore.xfc_tail)
  let vdv = v(vdd)
  let vtl = vdv - vt
  let npt = length(vod)
  if npt <> 3*nk + 4
    let const.nbad = 1
  else
    let dz = abs(vid[kz] - vid[0])
    let dz1 = abs(vid[1] - vid[0])
    let dzr = dz/dz1
    echo "back at zero: vid off by $&dzr of one step"
    if dz > 0.01*dz1
      let const.nbad = 1
    end
  end
  * at each target (index k): vod at the target, the output CM near vocm and the main tail
  * conducting; vod following the target (d vod/d vtgt from 0.5 to 2), vid and vx far
  * smaller (d vid/d vtgt from 1e-7 to 0.1, d vx/d vtgt from 1e-4 to 0.5)
  let jt = 0
  while (jt < 3) & (nbad = 0)
    if jt = 0
      let k = kz
      let tv = 0
    end
    if jt = 1
      let k = nk
      let tv = 0.5
    end
    if jt = 2
      let k = 3*nk + 2
      let tv = -0.5
    end
    let tgk = vtg[k]
    let dtg = vtg[k + 1] - vtg[k - 1]
    let g1 = (vod[k + 1] - vod[k - 1])/dtg
    let g2 = (vid[k + 1] - vid[k - 1])/dtg
    let g3 = (vx[k + 1] - vx[k - 1])/dtg
    let vodk = vod[k]
    let vcmk = vcm[k]
    let dcmk = dcm[k]
    let vtlk = vtl[k]
    echo "target $&tv V: vod $&vodk V, vout_cm $&vcmk V"
    if (abs(g1) < 0.5) | (abs(g1) > 2) | (abs(g2) < 1e-7) | (abs(g2) > 0.1)
      let const.nbad = 1
    end
    if (abs(tgk - tv) > 1e-6) | (abs(vodk - tv) > 0.01) | (abs(dcmk) > 0.1) | (vtlk < 0.05)
      let const.nbad = 1
    end
    if (jt = 0) & ((abs(g3) < 1e-4) | (abs(g3) > 0.5))
      let const.nbad = 1
    end
    if nbad = 0
      let av = -g1/g2
      if av > 0
        let const.adb[jt] = 20*log10(av)
      else
        let const.nbad = 1
      end
    end
    * at zero output: the gain split, the three tails' voltages and the fold
    if (jt = 0) & (nbad = 0)
      let const.a1 = abs(g3/g2)
      let const.a2 = abs(g1/g3)
      let vfa = v(xdut.xota.xcore.xff.fsa) + v(xdut.xota.xcore.xff_fsa)
      let vfb = v(xdut.xota.xcore.xff.fsb) + v(xdut.xota.xcore.xff_fsb)
      let vit = v(xdut.xota.xcore.xff.itail) + v(xdut.xota.xcore.xff_itail)
      let vfsx = v(xdut.xota.xcore.xff_fsa)
      let vfak = vfa[k]
      let vfbk = vfb[k]
      let vitk = vit[k]
      let vddk = vdv[k]
      let const.vst = 1e3*vtlk
      let const.vsf = 1e3*(vddk - max(vfak, vfbk))
      let const.vsi = 1e3*(vddk - vitk)
      * the NMOS half of the fold: M4 from the fold node to ground, M5 from X to the fold
      * node, the smaller side of each pair, and X's level (M2's gate-source voltage); a fold
      * node that reads 0 V is absent and its voltages are not printed
      let vfnv = v(xdut.xota.xcore.fn)
      let vfpv = v(xdut.xota.xcore.fp)
      let vxnv = v(xdut.xn)
      let vxpv = v(xdut.xp)
      let vfn = vfnv[k]
      let vfp = vfpv[k]
      let vxn = vxnv[k]
      let vxp = vxpv[k]
      if (vfn > 0.01) & (vfp > 0.01)
        let const.nfold = 1
        let const.vm4 = 1e3*min(vfn, vfp)
        let const.vm5 = 1e3*min(vxn - vfn, vxp - vfp)
        let const.vxl = 1e3*0.5*(vxn + vxp)
      end
      let vfsk = vfsx[k]
      if vfsk < 0.1
        let const.ndev = 1
        let gm3v = @n.xdut.xota.xcore.xout.xm3a.nsg13_lv_pmos[gm]
        let gm2v = @n.xdut.xota.xcore.xout.xm2a.nsg13_lv_nmos[gm]
        let idv = @n.xdut.xota.xcore.xfc.xm0.nsg13_lv_pmos[ids]
        if (length(gm3v) <> npt) | (length(gm2v) <> npt) | (length(idv) <> npt)
          let const.nbad = 1
        else
          let gm3k = gm3v[k]
          let gm2k = gm2v[k]
          let idk = idv[k]
          if (gm2k > 0) & (gm3k > 0)
            let const.gr = gm3k/gm2k
            let const.itail = 1e6*abs(idk)
          else
            let const.nbad = 1
          end
        end
      end
    end
    let jt = jt + 1
  end
end

* FIGURES
if nbad = 0
  let a0 = adb[0]
  let a1v = min(adb[1], adb[2])
  let a0p = adb[1]
  let a0n = adb[2]
  let a1db = 20*log10(a1)
  let a2db = 20*log10(a2)
  echo "a0_db = $&a0"
  echo "a1v_db = $&a1v"
  echo "a0p_db = $&a0p"
  echo "a0n_db = $&a0n"
  echo "a1_db = $&a1db"
  echo "a2_db = $&a2db"
  echo "vsd_tail_mv = $&vst"
  echo "vsd_fftail_mv = $&vsf"
  echo "vsd_itail_mv = $&vsi"
  if nfold = 1
    echo "vds_m4_mv = $&vm4"
    echo "vds_m5_mv = $&vm5"
    echo "vx_mv = $&vxl"
  end
  if ndev = 1
    echo "gm3_gm2 = $&gr"
    echo "tail_ua = $&itail"
  end
else
  echo "dcgain: a step found nothing"
end
rusage time
.endc
.end
