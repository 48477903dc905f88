TODRA model bench, loop gain with the feedforward pair on and off, output stage and noise in p2

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods, then held in p2; the sum nodes, vctl
* and the outputs are read 150 ns into the hold and the capacitor-only nodes are fed from
* there through 1e16 H (as in benches/loop.sp). Then four .ac runs of Tian's double injection
* (FF pair on, then off) and one .noise run with the pair on.
.param tramp=100n nh=30 th={20n + nh*40n}
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.inc
.include $ROOT/cells/todra_ota.spice
.csparam th={th}

* INPUT
Vid vid 0 0

* STAGE
* todra_analog's instances written out, the sum nodes split between the network (sump, sumn)
* and the amplifier's gates (gap, gan)
Xclk clk hold p1 p1b p1e p1eb p2 p2b p1c p1cb p2c p2cb ck1 vdd 0 todra_clkgen
Xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd 0 todra_sc
Xota gap gan voutp voutn xp xn vocm ibias p1 p1c p1cb p2c p2cb hold pd vdd 0 todra_ota

.include $ROOT/benches/logic_held.inc

* FEEDFORWARD OFF
* the FF pair's drains (fd) tied together by a capacitor: 1e-21 F here and 1 F for the FF-off
* runs, open at DC (1e12 ohm beside it), so the FF-off runs solve the operating point of the
* runs with the path on (a 1 ohm tie changed that matrix, and the FF-off operating point was
* lost at ss_cold on the two-column core); from 100 Hz up no signal reaches C2 and the
* injection pair. The tie takes fd's names in the netlist under test (model/bench.py fills
* them in): a tie on the absent name's nodes left them an island on rshunt alone, and the
* pair-on operating point was lost at ff_cold ("singular matrix" at that island). Taking the
* FF pair's sources to ground instead moved the operating point, and with R2 at a tenth of
* its length (tests/faults/r2_short.patch) the FF-off run lost it; tying the injection gates
* left fd's swing on the sum nodes through the pair's Cgd, which the main-path fit then took
* as a pole-zero pair near the crossover (doc/failures.md).
Rff $FDN $FDP 1e12
Cff $FDN $FDP 1e-21

* LOOP PROBE
Vpp gap sump dc 0 ac 0
Vpn gan sumn dc 0 ac 0 180
Ipp 0 gap dc 0 ac 0
Ipn 0 gan dc 0 ac 0 180

* SUM NODE SERVO
Vscm scm 0 dc 0
Bsp fsp 0 v = v(scm) + 0.5*(v(voutp) - v(voutn))
Bsn fsn 0 v = v(scm) - 0.5*(v(voutp) - v(voutn))
Rsp fsp lsp 1e15
Lsp lsp gap 1p
Rsn fsn lsn 1e15
Lsn lsn gan 1p

* CMFB DC LAW
Vdq dq 0 dc 0
Bct fct 0 v = v(xota.vcmref) + 0.5*(v(voutp) + v(voutn)) - v(vocm) + v(dq)
Rct fct lct 1e15
Lct lct xota.xcmfb.vctl 1p

.options method=gear reltol=1e-3 rshunt=1e12
.save v(voutp) v(voutn) v(vocm) v(sump) v(sumn) v(xota.xcmfb.vctl) v(xota.vcmref)

.control
set num_threads=1
* OPERATING POINTS
* gmin stepping from the outputs' nodeset for the transient's, as benches/loop.sp; for the .ac runs Newton
* from the held state (the transient's last solution), as the 1e16 H feeds need. With ngspice's
* own order the .ac operating point was lost at ss_cold or ff_cold, by the order of the tie's
* lines (doc/failures.md).
optran 0 1 1 100n 100u 0
setplot const
let nbad = 0
let beta = 0
let vnn = 0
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
* T = (Tv Ti - 1)/(Tv + Ti + 2), written with the output stage's vout/vx to loop_on.dat and
* loop_off.dat; beta = bn/(1 + zn yg) at 1 MHz as in benches/loop.sp. Ten points a decade:
* every other point of twenty a decade gave the same fits (phase margin within 0.05 deg,
* agreement within 0.6 % at tt and ss_cold, doc/failures.md) in half the .ac time.
option reltol=1e-4
save v(sump) v(sumn) v(gap) v(gan) v(voutp) v(voutn) v(xp) v(xn) i(Vpp) i(Vpn)
optran 1 1 1 100n 10u 0
set wr_singlescale
foreach run 1 2
  if nbad = 0
    if $run = 2
      alter Cff = 1
    end
    alter @Ipp[acmag] = 0
    alter @Ipn[acmag] = 0
    alter @Vpp[acmag] = 0.5
    alter @Vpn[acmag] = 0.5
    ac dec 10 100 10g
    let tv = -(v(sump) - v(sumn))/(v(gap) - v(gan))
    let vsv = v(sump) - v(sumn)
    let vov = v(voutp) - v(voutn)
    let idv = i(Vpn) - i(Vpp)
    let ygv = idv/(v(gap) - v(gan))
    let a2v = (v(voutp) - v(voutn))/(v(xp) - v(xn))
    set pv = $curplot
    alter @Vpp[acmag] = 0
    alter @Vpn[acmag] = 0
    alter @Ipp[acmag] = 0.5
    alter @Ipn[acmag] = 0.5
    ac dec 10 100 10g
    let ia = i(Vpp) - i(Vpn)
    let ti = ia/(1 - ia)
    let tv = {$pv}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let a2 = {$pv}.a2v
    let tre = real(t)
    let tim = imag(t)
    let are = real(a2)
    let aim = imag(a2)
    if $run = 1
      wrdata loop_on.dat tre tim are aim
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
      let b1 = -1
      meas ac b1 find bt at=1e6
      if b1 < 0
        let const.nbad = 1
      else
        let const.beta = b1
      end
    else
      wrdata loop_off.dat tre tim are aim
    end
  end
end

* NOISE
* the FF pair on again, Vpp the differential input as in benches/noise.sp
if nbad = 0
  alter Cff = 1e-21
  alter @Ipp[acmag] = 0
  alter @Ipn[acmag] = 0
  alter @Vpn[acmag] = 0
  alter @Vpp[acmag] = 1
  save all
  noise v(voutp,voutn) Vpp dec 1 100k 10meg 1
  * the spectrum is the plot before the integrated noise
  setplot previous
  let f1 = frequency[1]
  let vn = inoise_spectrum[1]
  if (abs(f1 - 1e6) < 1) & (vn > 0)
    let const.vnn = vn*1e9
  else
    echo "openloop: no noise density at 1 MHz"
    let const.nbad = 1
  end
end

if nbad = 0
  echo "openloop: beta = $&const.beta"
  echo "openloop: vn_nv = $&const.vnn"
else
  echo "openloop: a step found nothing"
end
rusage time
.endc
.end
