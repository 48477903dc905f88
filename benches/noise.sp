TODRA amplifier, input-referred noise in the amplification phase

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods, then held in p2 from the rising edge at
* th on; the sum nodes, vctl and the outputs are read 150 ns into the hold. The .noise run that
* follows holds p2 through the DC values of Vdd and Vhold (vdd), with the capacitor-only nodes
* fed through 1e16 H as below.
.param nh=30
.param tr=100p
.param th={20n + nh*40n}
.csparam th={20n + nh*40n}

* SUPPLY AND REFERENCES
Vdd vdds 0 dc {vdd} pwl(0 0 100n {vdd})
Rdd vdds vdd 0.5
Vocm vocms 0 {vdd/2}
Rocm vocms vocm 50
Vicm vicms 0 0.3
Ricm vicms vicm 50
Vrefp vrefps 0 {vdd/2}
Rrefp vrefps vrefp 50
Vrefn vrefns 0 {vdd/2}
Rrefn vrefns vrefn 50

* BIAS CURRENT
* 20 uA with 10 Mohm and 1 pF of source
Ib vdd ibias 20u
Rib vdd ibias 10meg
Cib ibias 0 1p

* CLOCK
* the running clock, held high from the rising edge at th on (and in the .noise run)
Vck ck 0 dc 0 pulse(0 {vdd} 20n {tr} {tr} 19.9n 40n)
Vhold hold 0 dc {vdd} pwl(0 0 {th} 0 {th+tr} {vdd})
Bclk clks 0 v = max(v(ck), v(hold))
Rclk clks clk 50

* INPUT
* differential zero at vocm
Rinp vocms vinp 50
Rinn vocms vinn 50

* STAGE
* todra_stage's three instances written out, the sum nodes split between the network (sump,
* sumn) and the amplifier's gates (gap, gan) for the noise input source
.include cells/todra_ota.spice
.include cells/todra_stage.spice
Xclk clk p1 p1b p1e p1eb p2 p2b vdd 0 todra_clkgen
Xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd 0 todra_sc
Xota gap gan voutp voutn xp xn vocm ibias p1 p1b p2 p2b vdd 0 todra_ota

* NEXT STAGE
* its sampling capacitance, 0.5 pF per side
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* NOISE INPUT
* Vpp in series from the network's sum node to the gate is the amplifier's differential input
* (its common-mode half is rejected), so inoise is referred there with the loop closed as in p2.
Vpp gap sump dc 0 ac 1
Vpn gan sumn dc 0

* SUM NODE SERVO
* In p2 the amplifier's DC loop is open (its network is capacitors), so each sum node is fed:
* the common mode read in the hold (Vscm) and a difference that holds vod at zero. During the
* transient each feed is open (1e15 ohm, 1 pH); after it, 1e-3 ohm into 1e16 H, which with the
* node's 1.2 pF resonates near 1.5 mHz, far below the 10 kHz where the sweep starts.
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

.options method=gear reltol=1e-3
.save v(voutp) v(voutn) v(vocm) v(sump) v(sumn) v(xota.xcmfb.vctl) v(xota.vcmref)

.control
set num_threads=1
* results kept across analyses live in the const plot
setplot const
let nbad = 0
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

* NOISE
* at 100 kHz, 1 MHz and 10 MHz; .noise is the small-signal estimate in p2 (ngspice has no
* periodic noise analysis)
option reltol=1e-4
save all
if nbad = 0
  noise v(voutp,voutn) Vpp dec 1 100k 10meg
  setplot noise1
  let f1 = frequency[1]
  let vn = inoise_spectrum[1]
  let vno = onoise_spectrum[1]
  if (abs(f1 - 1e6) < 1) & (vn > 0)
    let vnn = vn*1e9
    let vonn = vno*1e9
    let vn100k = inoise_spectrum[0]*1e9
    let vn10m = inoise_spectrum[2]*1e9
    echo "vn_nv = $&vnn"
    echo "vout_nv = $&vonn"
    echo "vn_100k_nv = $&vn100k"
    echo "vn_10m_nv = $&vn10m"
  else
    let const.nbad = 1
  end
end
if nbad > 0
  echo "noise: a step found nothing"
end
rusage time
.endc
.end
