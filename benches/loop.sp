TODRA gain-of-2 loop, differential loop gain in the amplification phase

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods, then held in p2 from the rising edge
* at th on; the sum nodes, vctl and the outputs are read 150 ns into the hold. The .ac runs that
* follow hold p2 through the DC values of Vdd and Vhold (vdd), with the capacitor-only nodes fed
* through 1e16 H as below.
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
* the running clock, held high from the rising edge at th on (and in the .ac runs)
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
* sumn) and the amplifier's gates (gap, gan) for the loop probe
.include cells/todra_ota.spice
.include cells/todra_stage.spice
Xclk clk p1 p1b p1e p1eb p2 p2b vdd 0 todra_clkgen
Xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd 0 todra_sc
Xota gap gan voutp voutn xp xn vocm ibias p1 p1b p2 p2b vdd 0 todra_ota

* NEXT STAGE
* its sampling capacitance, 0.5 pF per side
Clp voutp 0 0.5p
Cln voutn 0 0.5p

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

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(network)/v(gates) in the voltage run and
* Ti = i(into the network)/i(into the gates) in the current run, all differential
option reltol=1e-4
save v(sump) v(sumn) v(gap) v(gan) i(Vpp) i(Vpn)
if nbad = 0
  alter @Vpp[acmag] = 0.5
  alter @Vpn[acmag] = 0.5
  ac dec 20 100 10g
  let tv = -(v(sump) - v(sumn))/(v(gap) - v(gan))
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
  let t0 = -1
  let fc = -1
  let phc = 999
  meas ac t0 find tdb at=1e3
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph when tdb=0 fall=1
  if (fc < 0) | (phc > 900)
    let const.nbad = 1
  else
    let pm = 180 + phc
    let fcm = fc/1e6
    echo "t0_db = $&t0"
    echo "pm_deg = $&pm"
    echo "fc_mhz = $&fcm"
  end
end
if nbad > 0
  echo "loop: a step found nothing"
end
rusage time
.endc
.end
