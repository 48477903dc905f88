TODRA common-mode loop, loop gain in the amplification phase and the sign of its DC response

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods, then held in p2 from the rising edge at
* th on. vocm steps by +10 mV at ts, in p1 twelve periods before the hold; the output common
* mode is read at the end of the p2 twelve periods before the step, the one before it and the
* last one before the hold (the drift of the first twelve is taken off). In the hold the sum
* nodes, vctl and the outputs are read 150 ns into the hold. The .ac runs that follow hold p2
* through the DC values of Vdd and Vhold (vdd), with the capacitor-only nodes fed through 1e16 H
* as below.
* 60 periods: at ss_hot the output CM still drifted 30 mV over the twelve periods before a step
* at period 30, which turned the step's sign (start-up there takes about 840 ns)
.param tramp=100n nh=60 th={20n + nh*40n}
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0.01 tcm={(nh-12)*40n + 5n}
.param ten0=1 ten1=2
.include benches/harness.inc
.csparam th={th}
.csparam ts={tcm}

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
* todra_analog's and todra_ota's instances written out, vpl split between the CMFB's mirror
* (vplc) and the gates of the fc loads (vplf) for the loop probe. vctl, the node the loop is
* closed on, lies inside todra_cmfb and has no series point; vpl is the CMFB's only output, and
* the double injection gives the same loop gain at any point of a single loop.
Xclk clk hold p1 p1b p1e p1eb p2 p2b p1c p1cb p2c p2cb ck1 vdd 0 todra_clkgen
Xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd 0 todra_sc
Xbias ibias vbp vbnc vbpc vbp3 vbi vcmref pd vdd 0 todra_bias
Xcore sump sumn xp xn voutp voutn vbp ibias vbnc vbpc vplf vbp3 vbi p1 hold vdd 0 todra_core
Xcmfb voutp voutn vocm vcmref vbnc vplc p1c p1cb p2c p2cb hold vdd 0 todra_cmfb

.include benches/logic_held.inc

* LOOP PROBE
* Tian's double injection: Vpc in series from the mirror to the gates (voltage run), Ipc into
* the gates (current run). 0 V and 0 A at DC.
Vpc vplf vplc dc 0 ac 0
Ipc 0 vplf dc 0 ac 0

* SUM NODE SERVO
* In p2 the amplifier's DC loop is open (its network is capacitors), so each sum node is fed:
* the common mode read in the hold (Vscm) and a difference that holds vod at zero. During the
* transient each feed is open (1e15 ohm, 1 pH); after it, 1e-3 ohm into 1e16 H, which with the
* node's 1.2 pF resonates near 1.5 mHz, far below the 100 Hz where the sweep starts. At AC the
* sum nodes float on their capacitors, as in p2.
Vscm scm 0 dc 0
Bsp fsp 0 v = v(scm) + 0.5*(v(voutp) - v(voutn))
Bsn fsn 0 v = v(scm) - 0.5*(v(voutp) - v(voutn))
Rsp fsp lsp 1e15
Lsp lsp sump 1p
Rsn fsn lsn 1e15
Lsn lsn sumn 1p

* CMFB DC LAW
* The SC CMFB settles to vctl = vcmref + vout_cm - vocm; Vdq adds the offset that charge
* injection leaves, read in the hold. Fed as the sum nodes are (resonance near 3 mHz). At AC
* vctl hangs on its sense and refresh capacitors, which p2 connects to the outputs: what is held
* is only the charge on them, which the clocked loop sets and this law reproduces at DC.
Vdq dq 0 dc 0
Bct fct 0 v = v(vcmref) + 0.5*(v(voutp) + v(voutn)) - v(vocm) + v(dq)
Rct fct lct 1e15
Lct lct xcmfb.vctl 1p

* rshunt: 1e11 ohm from every node to ground, so the operating points with the 1e16 H feeds
* converge (dcgain at ss_cold stopped in its operating point without it); at 1e12 and 3e11 ohm
* the .ac operating point at ff_cold on the schematic failed (doc/failures.md)
.options method=gear reltol=1e-3 rshunt=1e11
.save v(voutp) v(voutn) v(vocm) v(sump) v(sumn) v(xcmfb.vctl) v(vcmref)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
* results kept across analyses live in the const plot
setplot const
let nbad = 0
let cmg = 0
let tstop = th + 160e-9
tran 20p $&tstop 0 2n

* DC STEP OF VOCM
let tb = ts - 5.5e-9
let tc = th - 20.5e-9
let t0a = tb - 480e-9
let c0p = -1
let c0n = -1
let c1p = -1
let c1n = -1
let c2p = -1
let c2n = -1
meas tran c0p find v(voutp) at=t0a
meas tran c0n find v(voutn) at=t0a
meas tran c1p find v(voutp) at=tb
meas tran c1n find v(voutn) at=tb
meas tran c2p find v(voutp) at=tc
meas tran c2n find v(voutn) at=tc
if (c0p < 0) | (c0n < 0) | (c1p < 0) | (c1n < 0) | (c2p < 0) | (c2n < 0)
  let const.nbad = 1
else
  let dcm = 0.5*(c2p + c2n - 2*(c1p + c1n) + c0p + c0n)
  let drift = 0.5*(c1p + c1n - c0p - c0n)
  echo "drift over 12 periods before the step: $&drift V"

  let const.cmg = dcm/0.01
end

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
meas tran vct find v(xcmfb.vctl) at=ta
meas tran vcr find v(vcmref) at=ta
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
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(vplc)/v(vplf) in the voltage run and
* Ti = i(into the mirror)/i(into the gates) in the current run
option reltol=1e-4
save v(vplc) v(vplf) i(Vpc)
if nbad = 0
  * AC operating points by Newton from the held state, as the 1e16 H feeds need (doc/failures.md)
  optran 1 1 1 100n 10u 0
  alter @Vpc[acmag] = 1
  ac dec 20 100 10g
  let tv = -v(vplc)/v(vplf)
  set pv = $curplot
  alter @Vpc[acmag] = 0
  alter @Ipc[acmag] = 1
  ac dec 20 100 10g
  let ia = i(Vpc)
  let ti = ia/(1 - ia)
  let tv = {$pv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let t0 = -1
  let ph0 = 999
  let fc = -1
  let phc = 999
  meas ac t0 find tdb at=1e3
  meas ac ph0 find tph at=1e3
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph when tdb=0 fall=1
  if (fc < 0) | (phc > 900) | (ph0 > 900)
    let const.nbad = 1
  else
    * cph unwraps from the first point; the crossover phase is taken in (-360, 0]
    let pm = 180 + phc - 360*(phc gt 0) + 360*(phc lt -360)
    let fcm = fc/1e6
    echo "t0_db = $&t0"
    echo "t0_deg = $&ph0"
    echo "pm_deg = $&pm"
    echo "fc_mhz = $&fcm"
  end
end

* FIGURES
if nbad = 0
  if cmg > 0
    echo "cm_step_sign = 1"
  else
    echo "cm_step_sign = -1"
  end
  echo "cm_gain = $&cmg"
else
  echo "cmloop: a step found nothing"
end
rusage time
.endc
.end
