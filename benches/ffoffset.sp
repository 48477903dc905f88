TODRA stage, 0.1% settling of a 0.8 Vppd step with an offset forced at the feedforward pair

* SEQUENCE
* As the settle bench: from the held DC state in p2 the reference steps from +0.4 to -0.4 V
* differential at ts1 and back at ts2, each final value read tfin after its step. Two runs,
* each from the held DC state, with the threshold of one feedforward device moved by +dv and
* by -dv.
* FORCED OFFSET
* In amplification the summing nodes sit at the main pair's offset, so the open-loop FF pair
* sees the difference of two offsets. dv = 8.4 mV is three sigma of that difference at 2 mV
* sigma a pair (the specification's offset stretch), 2.8 mV for the two: above the 1.5 mV sigma of
* the whole stage that the offset bench finds. A threshold shift on XM11A is a source in
* series with its gate. The degenerated FF pair's g1 near 3.3 turns 8.4 mV into 21 to 25 mV
* at its drains (ff_split_mv, five corners); C2 blocks the shift from the injection pair.
.param tfin=10u
.param tramp=0 nh=0 th=0
.param vrd0=0.4 vrd1=-0.4 ts1=50n ts2={ts1 + tfin + 10n}
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
.include benches/harness.inc
.csparam ts1={ts1}
.csparam ts2={ts2}
.csparam tfin={tfin}
.csparam tr={tr}
.csparam tmx=10n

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

* HELD DC STATE
* as the settle bench: for the operating point the sum nodes and vctl are fed from their DC
* laws through 1e-3 ohm, and Vfeed takes the feeds off 10 ps into the transient
Vfeed feed 0 dc 1 pwl(0 1 10p 0)
Bsp 0 xdut.sump i = 1e3*v(feed)*(0.285 + 0.15*(v(voutp) - v(voutn) + {vrd0}) - v(xdut.sump))
Bsn 0 xdut.sumn i = 1e3*v(feed)*(0.285 - 0.15*(v(voutp) - v(voutn) + {vrd0}) - v(xdut.sumn))
Bct 0 xdut.xota.xcmfb.vctl i = 1e3*v(feed)*(v(xdut.xota.vcmref) + 0.5*(v(voutp) + v(voutn))
+ - v(vocm) - v(xdut.xota.xcmfb.vctl))

* INNER NETS
* The core's inner nets are named xcore.xff.fdn in its schematic and xcore.xff_fdn in its
* extracted netlist. Each name is tied to ground through 1e12 ohm (the absent one is then a
* node of its own at 0 V), and a probe adds the two. The forced offset is set on XM11A, which
* the reduced extracted netlist names xxff_xm11a (tools/reduce_extracted.py).
Rt1 xdut.xota.xcore.xff.fdn 0 1e12
Rt2 xdut.xota.xcore.xff_fdn 0 1e12
Rt3 xdut.xota.xcore.xff.fdp 0 1e12
Rt4 xdut.xota.xcore.xff_fdp 0 1e12
Rt5 xdut.xota.xcore.xff.fsa 0 1e12
Rt6 xdut.xota.xcore.xff_fsa 0 1e12
Rt7 xdut.xota.xcore.xff.fsb 0 1e12
Rt8 xdut.xota.xcore.xff_fsb 0 1e12
Bfdn fdn 0 v = v(xdut.xota.xcore.xff.fdn) + v(xdut.xota.xcore.xff_fdn)
Bfdp fdp 0 v = v(xdut.xota.xcore.xff.fdp) + v(xdut.xota.xcore.xff_fdp)
Bfsa fsa 0 v = v(xdut.xota.xcore.xff.fsa) + v(xdut.xota.xcore.xff_fsa)
Bfsb fsb 0 v = v(xdut.xota.xcore.xff.fsb) + v(xdut.xota.xcore.xff_fsb)

* TIME STEP
* as the settle bench: up to 10 ns away from the steps, a breakpoint every 50 ps in the 80 ns
* after each step
Vbk1 bk1 0 pulse(0 1 {ts1} 50p 50p 50p 200p 400)
Rbk1 bk1 0 1k
Vbk2 bk2 0 pulse(0 1 {ts2} 50p 50p 50p 200p 400)
Rbk2 bk2 0 1k

* rshunt: a DC path from every node, since the first operating point of ffoffset failed
* at tt and ss_cold without it (doc/failures.md)
.options method=gear reltol=1e-4 rshunt=1e12
.save v(voutp) v(voutn) v(fdn) v(fdp) v(fsa) v(fsb) v(xdut.xota.xcore.xff_fsa)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
* results kept across the two runs live in the const plot
setplot const
let tsm1 = ts1 + tr/2
let tsm2 = ts2 + tr/2
let tf1 = tsm1 + tfin
let tf2 = tsm2 + tfin
let tstop = tf2 + 1e-9
let tpre = ts1 - 0.1e-9
let nbad = 0
let nrun = 0
let t01 = 0
let fdmax = 0
let vsdmin = 9999

* xff_fsa exists only in the extracted core; on the schematic it is a tied node at 0 V
let nsch = 1
* a 20 ps transient only tells the netlists apart, from the runs' nodeset and order of methods
* (benches/harness.inc), with 10 ns steps in the transient to the operating point, which
* converged on both netlists at ss_cold when source stepping came first (doc/failures.md)
optran 0 1 1 10n 100u 0
tran 10p 20p
optran 0 1 1 100n 100u 0
let const.nsch = v(xdut.xota.xcore.xff_fsa)[0] lt 0.1
foreach dv 0.0084 -0.0084
  if nsch = 1
    alter @n.xdut.xota.xcore.xff.xm11a.nsg13_lv_pmos[delvto] = $dv
  else
    alter @n.xdut.xota.xcore.xxff_xm11a.nsg13_lv_pmos[delvto] = $dv
  end
  tran 20p $&tstop 0 $&tmx
  let nrun = nrun + 1
  let vod = v(voutp) - v(voutn)
  let fdd = v(fdn) - v(fdp)

  * FF PAIR BEFORE THE STEP
  * drain split, and the smaller source-drain voltage of the two devices
  let vsda = v(fsa) - v(fdn)
  let vsdb = v(fsb) - v(fdp)
  let d0 = 99
  let sa = 99
  let sb = 99
  let va = 99
  let vb = 99
  meas tran d0 find fdd at=tpre
  meas tran sa find vsda at=tpre
  meas tran sb find vsdb at=tpre
  * HELD STATE AT REST
  * the output's drift in the 49 ns before the step: under 5 uV, or the operating point was
  * not at rest and the step's tail is the start's (at most 0.8 uV at the five corners with
  * the 100 us transient to the operating point, 25 uV at ss_cold with 10 us)
  meas tran va find vod at=1n
  meas tran vb find vod at=tpre
  if (d0 = 99) | (sa = 99) | (sb = 99) | (va = 99) | (vb = 99)
    let nbad = nbad + 1
  else
    let dmv = 1e3*d0
    let vsd = 1e3*min(sa, sb)
    let duv = 1e6*(vb - va)
    let fdmax = max(fdmax, abs(dmv))
    let vsdmin = min(vsdmin, vsd)
    echo "ffoffset: dv $dv V: FF drains $&dmv mV apart before the step; smaller source-drain voltage $&vsd mV; output drift before the step $&duv uV"
    if abs(duv) gt 5
      let nbad = nbad + 1
    end
  end

  * BOTH STEPS
  let fa = 99
  let fb = 99
  meas tran fa find vod at=tf1
  meas tran fb find vod at=tf2
  let thi1 = -1
  let tlo1 = -1
  let thi2 = -1
  let tlo2 = -1
  if (fa = 99) | (fb = 99)
    let nbad = nbad + 1
  else
    let yh = fa + 0.8e-3
    let yl = fa - 0.8e-3
    meas tran thi1 when vod=yh cross=last from=tsm1 to=tf1
    meas tran tlo1 when vod=yl cross=last from=tsm1 to=tf1
    let yh = fb + 0.8e-3
    let yl = fb - 0.8e-3
    meas tran thi2 when vod=yh cross=last from=tsm2 to=tf2
    meas tran tlo2 when vod=yl cross=last from=tsm2 to=tf2
    if ((thi1 < 0) & (tlo1 < 0)) | ((thi2 < 0) & (tlo2 < 0))
      let nbad = nbad + 1
    else
      let tr1 = 1e9*(max(thi1, tlo1) - tsm1)
      let tr2 = 1e9*(max(thi2, tlo2) - tsm2)
      let t01 = max(t01, max(tr1, tr2))
      echo "ffoffset: dv $dv V: 0.1 % settling $&tr1 ns rising, $&tr2 ns falling"
    end
  end
end

* FIGURES
if (nbad = 0) & (nrun = 2)
  echo "ff_split_mv = $&fdmax"
  echo "ff_vsd_min_mv = $&vsdmin"
  echo "t01_ns = $&t01"
else
  echo "ffoffset: $&nbad measures found nothing in $&nrun runs"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
