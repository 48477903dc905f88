TODRA amplifier, input-referred noise in the amplification phase

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods, then held in p2 from the rising edge at
* th on; the sum nodes, vctl and the outputs are read 150 ns into the hold. The .noise run that
* follows holds p2 through the DC values of Vdd and Vhold (vdd), with the capacitor-only nodes
* fed through 1e16 H as below.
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
* sumn) and the amplifier's gates (gap, gan) for the noise input source
Xclk clk hold p1 p1b p1e p1eb p2 p2b p1c p1cb p2c p2cb ck1 vdd 0 todra_clkgen
Xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd 0 todra_sc
Xota gap gan voutp voutn xp xn vocm ibias p1 p1c p1cb p2c p2cb hold pd vdd 0 todra_ota

.include benches/logic_held.inc

* NOISE INPUT
* Vpp in series from the network's sum node to the gate is the amplifier's differential input
* (its common-mode half is rejected), so inoise is referred there with the loop closed as in p2.
Vpp gap sump dc 0 ac 1
Vpn gan sumn dc 0

* CORE NETLIST
* xcore.xff_fsa exists only in the core's extracted netlist; tied to ground through 1e12 ohm,
* it reads 0 V on the schematic, where the devices keep the names that the contributors use.
Rt1 xota.xcore.xff_fsa 0 1e12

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

* rshunt: 1e12 ohm from every node to ground, so the operating points with the 1e16 H feeds
* converge on the extracted core (dcgain at ss_cold stopped in its operating point without it)
.options method=gear reltol=1e-3 rshunt=1e12
.save v(voutp) v(voutn) v(vocm) v(sump) v(sumn) v(xota.xcmfb.vctl) v(xota.vcmref) v(xota.xcore.xff_fsa)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
* results kept across analyses live in the const plot
setplot const
let nbad = 0
let vxf = -1
let tstop = th + 160e-9
tran 20p $&tstop 0 1n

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
meas tran vxf find v(xota.xcore.xff_fsa) at=ta
let const.vxf = vxf
if (vsp < 0) | (vsn < 0) | (vct < 0) | (vcr < 0) | (vop < 0) | (von < 0) | (vcm0 < 0) | (vxf < -0.5)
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
* CONTRIBUTORS
* With a summary at every point, ngspice keeps each device's output noise density at 1 MHz;
* over the gain (onoise/inoise) it is referred to the input, and each group adds in power:
* main pair, feedforward path (pair, Rs, loads, CM sense, R2, injection pair, tails) and in it
* R2, the pair with its tails and Rs, the loads with the CM sense, and the injection pair with
* its tail; folding sources, PMOS cascode loads (cascodes and both parts of the current
* sources, and these alone), and the rest. The
* extracted core renumbers its devices, so there the groups are not read.
option reltol=1e-4
save all
if nbad = 0
  * operating point by Newton from the held state, as the 1e16 H feeds need (doc/failures.md)
  optran 1 1 1 100n 10u 0
  noise v(voutp,voutn) Vpp dec 1 100k 10meg 1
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
    if vxf < 0.1
      let g2 = (vno/vn)^2
      let pmain = onoise_n.xota.xcore.xfc.xm1a.nsg13_lv_pmos[1]^2 + onoise_n.xota.xcore.xfc.xm1b.nsg13_lv_pmos[1]^2
      let pr2 = onoise_n.xota.xcore.xff.xr2a.nr1[1]^2 + onoise_n.xota.xcore.xff.xr2b.nr1[1]^2
      let pffp = onoise_n.xota.xcore.xff.xm11a.nsg13_lv_pmos[1]^2 + onoise_n.xota.xcore.xff.xm11b.nsg13_lv_pmos[1]^2
      let pfft = onoise_n.xota.xcore.xff.xm10a.nsg13_lv_pmos[1]^2 + onoise_n.xota.xcore.xff.xm10b.nsg13_lv_pmos[1]^2
      let pffp = pffp + pfft
      let pffp = pffp + onoise_n.xota.xcore.xff.xrs.nr1[1]^2
      let pffl = onoise_n.xota.xcore.xff.xm12a.nsg13_lv_nmos[1]^2 + onoise_n.xota.xcore.xff.xm12b.nsg13_lv_nmos[1]^2
      let pffl = pffl + onoise_n.xota.xcore.xff.xrca.nr1[1]^2 + onoise_n.xota.xcore.xff.xrcb.nr1[1]^2
      let pffl = pffl + onoise_n.xota.xcore.xff.xrpa.nr1[1]^2 + onoise_n.xota.xcore.xff.xrpb.nr1[1]^2
      let pinj = onoise_n.xota.xcore.xff.xm13.nsg13_lv_pmos[1]^2
      let pinj = pinj + onoise_n.xota.xcore.xff.xm14a.nsg13_lv_pmos[1]^2 + onoise_n.xota.xcore.xff.xm14b.nsg13_lv_pmos[1]^2
      let pff = pr2 + pffp + pffl + pinj
      let pfold = onoise_n.xota.xcore.xfc.xm4a.nsg13_lv_nmos[1]^2 + onoise_n.xota.xcore.xfc.xm4b.nsg13_lv_nmos[1]^2
      let pload = onoise_n.xota.xcore.xfc.xm6a.nsg13_lv_pmos[1]^2 + onoise_n.xota.xcore.xfc.xm6b.nsg13_lv_pmos[1]^2
      let pm7 = onoise_n.xota.xcore.xfc.xm7a.nsg13_lv_pmos[1]^2 + onoise_n.xota.xcore.xfc.xm7b.nsg13_lv_pmos[1]^2
      let pm7 = pm7 + onoise_n.xota.xcore.xfc.xm7fa.nsg13_lv_pmos[1]^2 + onoise_n.xota.xcore.xfc.xm7fb.nsg13_lv_pmos[1]^2
      let pload = pload + pm7
      let prest = vno^2 - pmain - pff - pfold - pload
      let vmain = 1e9*sqrt(pmain/g2)
      let vff = 1e9*sqrt(pff/g2)
      let vr2 = 1e9*sqrt(pr2/g2)
      let vffp = 1e9*sqrt(pffp/g2)
      let vfft = 1e9*sqrt(pfft/g2)
      let vffl = 1e9*sqrt(pffl/g2)
      let vinj = 1e9*sqrt(pinj/g2)
      let vfold = 1e9*sqrt(pfold/g2)
      let vload = 1e9*sqrt(pload/g2)
      let vm7 = 1e9*sqrt(pm7/g2)
      let vrest = 1e9*sqrt(abs(prest)/g2)
      echo "vn_main_nv = $&vmain"
      echo "vn_ff_nv = $&vff"
      echo "vn_r2_nv = $&vr2"
      echo "vn_ffpair_nv = $&vffp"
      echo "vn_fftail_nv = $&vfft"
      echo "vn_ffload_nv = $&vffl"
      echo "vn_inj_nv = $&vinj"
      echo "vn_fold_nv = $&vfold"
      echo "vn_load_nv = $&vload"
      echo "vn_load_m7_nv = $&vm7"
      echo "vn_rest_nv = $&vrest"
    else
      echo "noise: extracted core, contributors not read"
    end
  else
    let const.nbad = 1
  end
end

* DENSITY CURVE
* 10 points a decade for the datasheet's plot (noise_density.txt); on the schematic also the
* contributors' input-referred densities by the groups above (noise_groups.txt: main pair,
* feedforward path, folding sources, PMOS cascode loads, the rest)
if nbad = 0
  if vxf < 0.1
    noise v(voutp,voutn) Vpp dec 10 10k 100meg 1
  else
    noise v(voutp,voutn) Vpp dec 10 10k 100meg
  end
  * noise1 and noise2 are the first run's spectrum and totals
  setplot noise3
  wrdata noise_density.txt inoise_spectrum
  if vxf < 0.1
    let g2 = (onoise_spectrum/inoise_spectrum)^2
    let pmain = onoise_n.xota.xcore.xfc.xm1a.nsg13_lv_pmos^2 + onoise_n.xota.xcore.xfc.xm1b.nsg13_lv_pmos^2
    let pff = onoise_n.xota.xcore.xff.xr2a.nr1^2 + onoise_n.xota.xcore.xff.xr2b.nr1^2
    let pff = pff + onoise_n.xota.xcore.xff.xm11a.nsg13_lv_pmos^2 + onoise_n.xota.xcore.xff.xm11b.nsg13_lv_pmos^2
    let pff = pff + onoise_n.xota.xcore.xff.xm10a.nsg13_lv_pmos^2 + onoise_n.xota.xcore.xff.xm10b.nsg13_lv_pmos^2
    let pff = pff + onoise_n.xota.xcore.xff.xrs.nr1^2
    let pff = pff + onoise_n.xota.xcore.xff.xm12a.nsg13_lv_nmos^2 + onoise_n.xota.xcore.xff.xm12b.nsg13_lv_nmos^2
    let pff = pff + onoise_n.xota.xcore.xff.xrca.nr1^2 + onoise_n.xota.xcore.xff.xrcb.nr1^2
    let pff = pff + onoise_n.xota.xcore.xff.xrpa.nr1^2 + onoise_n.xota.xcore.xff.xrpb.nr1^2
    let pff = pff + onoise_n.xota.xcore.xff.xm13.nsg13_lv_pmos^2
    let pff = pff + onoise_n.xota.xcore.xff.xm14a.nsg13_lv_pmos^2 + onoise_n.xota.xcore.xff.xm14b.nsg13_lv_pmos^2
    let pfold = onoise_n.xota.xcore.xfc.xm4a.nsg13_lv_nmos^2 + onoise_n.xota.xcore.xfc.xm4b.nsg13_lv_nmos^2
    let pload = onoise_n.xota.xcore.xfc.xm6a.nsg13_lv_pmos^2 + onoise_n.xota.xcore.xfc.xm6b.nsg13_lv_pmos^2
    let pload = pload + onoise_n.xota.xcore.xfc.xm7a.nsg13_lv_pmos^2 + onoise_n.xota.xcore.xfc.xm7b.nsg13_lv_pmos^2
    let pload = pload + onoise_n.xota.xcore.xfc.xm7fa.nsg13_lv_pmos^2 + onoise_n.xota.xcore.xfc.xm7fb.nsg13_lv_pmos^2
    let prest = abs(onoise_spectrum^2 - pmain - pff - pfold - pload)
    let n_main = sqrt(pmain/g2)
    let n_ff = sqrt(pff/g2)
    let n_fold = sqrt(pfold/g2)
    let n_load = sqrt(pload/g2)
    let n_rest = sqrt(prest/g2)
    wrdata noise_groups.txt inoise_spectrum n_main n_ff n_fold n_load n_rest
  end
end
if nbad > 0
  echo "noise: a step found nothing"
end
rusage time
.endc
.end
