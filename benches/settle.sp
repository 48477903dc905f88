TODRA stage, 0.1% settling of a 0.8 Vppd step held in p2

* SEQUENCE
* The run starts at the held DC state: supply up, clock high (p2), the references at +0.4 V
* differential (vod -0.4 V), the sum nodes and vctl on their feeds below, the injection gates
* at vbi (C2 blocks DC, R2 ties them there). The references step to -0.4 V differential at
* ts1 (vod to +0.4 V) and back at ts2; each final value is read tfin after its step. The
* rising step runs again with the feedforward pair off.
* FINAL VALUE
* read tfin = 10 us after each step: at least 5/wp1 at every corner, wp1 being the main
* path's dominant pole with the FF pair off (loop bench, fp1_noff_khz: 5/wp1 is 9.1 us at
* ss_cold, 6.4 us at ss_hot, 5.4 us at tt). Read 5, 10 and 20 us after the step, the final
* values agree within 0.003 mV at ss_hot and 0.024 mV at ss_cold (doc/failures.md).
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
* In p2 the sum nodes and vctl hang on capacitors alone. For the operating point each is fed
* from its DC law through 1e-3 ohm: the sum nodes 15 mV below vicm, where the p1e switch's
* charge leaves them (held state of the loop bench: 13 to 22 mV), and 0.3 (vod + vrd0) apart,
* the charge that p1 leaves with beta 0.28 to 0.31 (loop bench); vctl at
* vcmref + vout_cm - vocm.
* Vfeed takes the feeds off 10 ps into the transient, so the nodes keep that charge, as
* behind the sub-0.01 Hz feed (1e16 H) of the small-signal benches, which stops a transient
* at its first point (doc/failures.md).
Vfeed feed 0 dc 1 pwl(0 1 10p 0)
Bsp 0 xdut.sump i = 1e3*v(feed)*(0.285 + 0.15*(v(voutp) - v(voutn) + {vrd0}) - v(xdut.sump))
Bsn 0 xdut.sumn i = 1e3*v(feed)*(0.285 - 0.15*(v(voutp) - v(voutn) + {vrd0}) - v(xdut.sumn))
Bct 0 xdut.xota.xcmfb.vctl i = 1e3*v(feed)*(v(xdut.xota.vcmref) + 0.5*(v(voutp) + v(voutn))
+ - v(vocm) - v(xdut.xota.xcmfb.vctl))

* INNER NETS
* The core's inner nets are named xcore.xff.fdn in its schematic and xcore.xff_fdn in its
* extracted netlist. Each name is tied to ground through 1e12 ohm (the absent one is then a
* node of its own at 0 V), and a probe adds the two.
Rt1 xdut.xota.xcore.xff.fdn 0 1e12
Rt2 xdut.xota.xcore.xff_fdn 0 1e12
Rt3 xdut.xota.xcore.xff.fdp 0 1e12
Rt4 xdut.xota.xcore.xff_fdp 0 1e12
Bfdn fdn 0 v = v(xdut.xota.xcore.xff.fdn) + v(xdut.xota.xcore.xff_fdn)
Bfdp fdp 0 v = v(xdut.xota.xcore.xff.fdp) + v(xdut.xota.xcore.xff_fdp)

* FEEDFORWARD OFF
* open here; .control sets 1 ohm for the FF-off run: both sources of the FF pair go to
* ground, so the pair carries nothing (its tail devices then sink into ground). Both names of
* each net, as above.
Rffa xdut.xota.xcore.xff.fsa 0 1e12
Rffb xdut.xota.xcore.xff.fsb 0 1e12
Rffc xdut.xota.xcore.xff_fsa 0 1e12
Rffd xdut.xota.xcore.xff_fsb 0 1e12

* TIME STEP
* up to 10 ns (tmx) away from the steps, where nothing moves faster than the slow mode's
* microseconds; Vbk1 and Vbk2 put a breakpoint every 50 ps in the 80 ns after each step
Vbk1 bk1 0 pulse(0 1 {ts1} 50p 50p 50p 200p 400)
Rbk1 bk1 0 1k
Vbk2 bk2 0 pulse(0 1 {ts2} 50p 50p 50p 200p 400)
Rbk2 bk2 0 1k

* rshunt: a DC path from every node, since the first operating point of ffoffset failed
* at tt and ss_cold without it (doc/failures.md)
.options method=gear reltol=1e-4 rshunt=1e12
.save v(voutp) v(voutn) v(fdn) v(fdp) v(xdut.sump) v(xdut.sumn)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
* results kept across the runs live in the const plot
setplot const
let tsm1 = ts1 + tr/2
let tsm2 = ts2 + tr/2
let tf1 = tsm1 + tfin
let tf2 = tsm2 + tfin
let tstop = tf2 + 1e-9
let tstop3 = tf1 + 1e-9
let vsl = 0.9*0.4
let nbad = 0
let fdx = 0
let cmx = 0
let t01r = 0
let t01f = 0
let t01n = 0
let slew = 0
let slewp = 0
let slewn = 0
let ts01s = 0
let ovs = 0
let scx = 0
let ts01n = 0

tran 20p $&tstop 0 $&tmx
let vod = v(voutp) - v(voutn)
let vcm = 0.5*(v(voutp) + v(voutn))
* the datasheet's plot reads settle_on.txt and settle_off.txt
wrdata settle_on.txt vod

* BOTH STEPS
* last exit from +-0.8 mV of the final value; fd and the output CM over the first 50 ns,
* each from its value just before the step
let k = 1
while k < 3
  if k = 1
    let ta = tsm1
    let tb = tf1
  else
    let ta = tsm2
    let tb = tf2
  end
  let tp = ta - tr/2 - 0.1e-9
  let tg = ta + 50e-9
  let f = 99
  let c0 = 99
  let n0 = 99
  let p0 = 99
  let cmax = 99
  let cmin = 99
  let nmax = 99
  let nmin = 99
  let pmax = 99
  let pmin = 99
  meas tran f find vod at=tb
  meas tran c0 find vcm at=tp
  meas tran n0 find fdn at=tp
  meas tran p0 find fdp at=tp
  meas tran cmax max vcm from=ta to=tg
  meas tran cmin min vcm from=ta to=tg
  meas tran nmax max fdn from=ta to=tg
  meas tran nmin min fdn from=ta to=tg
  meas tran pmax max fdp from=ta to=tg
  meas tran pmin min fdp from=ta to=tg
  if (f = 99) | (c0 = 99) | (n0 = 99) | (p0 = 99) | (cmax = 99) | (cmin = 99) | (nmax = 99) | (nmin = 99) | (pmax = 99) | (pmin = 99)
    let const.nbad = nbad + 1
  else
    let exn = 1e3*max(nmax - n0, n0 - nmin)
    let exq = 1e3*max(pmax - p0, p0 - pmin)
    let exc = 1e3*max(cmax - c0, c0 - cmin)
    let const.fdx = max(fdx, max(exn, exq))
    let const.cmx = max(cmx, exc)
    echo "settle: step $&k: final vod $&f V; fdn moves $&exn mV, fdp $&exq mV, output CM $&exc mV in 50 ns"
    let yh = f + 0.8e-3
    let yl = f - 0.8e-3
    if k = 1
      let t1hi = -1
      let t1lo = -1
      meas tran t1hi when vod=yh cross=last from=ta to=tb
      meas tran t1lo when vod=yl cross=last from=ta to=tb
      let thl = max(t1hi, t1lo)
    else
      let t2hi = -1
      let t2lo = -1
      meas tran t2hi when vod=yh cross=last from=ta to=tb
      meas tran t2lo when vod=yl cross=last from=ta to=tb
      let thl = max(t2hi, t2lo)
    end
    if thl < 0
      let const.nbad = nbad + 1
    else
      if k = 1
        let const.t01r = 1e9*(thl - ta)
      else
        let const.t01f = 1e9*(thl - ta)
      end
    end
  end
  let k = k + 1
end

* SLEWING
* rising step: vod to 90 % of its 0.8 V, and each output to 90 % of its 0.4 V (voutp rising
* on M3, voutn falling on M2)
let tsl = -1
let tsp = -1
let tsn = -1
let op0 = 99
let on0 = 99
let tp = ts1 - 0.1e-9
meas tran op0 find v(voutp) at=tp
meas tran on0 find v(voutn) at=tp
if (op0 = 99) | (on0 = 99)
  let const.nbad = nbad + 1
else
  let vsp = op0 + vsl
  let vsn = on0 - vsl
  let vsd = -0.4 + 0.9*0.8
  meas tran tsl when vod=vsd rise=1 from=tsm1 to=tf1
  meas tran tsp when v(voutp)=vsp rise=1 from=tsm1 to=tf1
  meas tran tsn when v(voutn)=vsn fall=1 from=tsm1 to=tf1
  if (tsl < 0) | (tsp < 0) | (tsn < 0)
    let const.nbad = nbad + 1
  else
    let const.slew = 1e9*(tsl - tsm1)
    let const.slewp = 1e9*(tsp - tsm1)
    let const.slewn = 1e9*(tsn - tsm1)
  end
end

* RISING STEP WITH THE FF PAIR OFF
* from the held DC state with the pair off
alter Rffa 1
alter Rffb 1
alter Rffc 1
alter Rffd 1
tran 20p $&tstop3 0 $&tmx
let vod = v(voutp) - v(voutn)
wrdata settle_off.txt vod
let fc = 99
let t3hi = -1
let t3lo = -1
meas tran fc find vod at=tf1
if fc = 99
  let const.nbad = nbad + 1
else
  let yh = fc + 0.8e-3
  let yl = fc - 0.8e-3
  meas tran t3hi when vod=yh cross=last from=tsm1 to=tf1
  meas tran t3lo when vod=yl cross=last from=tsm1 to=tf1
  if (t3hi < 0) & (t3lo < 0)
    let const.nbad = nbad + 1
  else
    let const.t01n = 1e9*(max(t3hi, t3lo) - tsm1)
    echo "settle: FF off: final vod $&fc V"
  end
end

* 0.4 VPPD STEP, BOTH POLARITIES
* The deck again with the references at +-0.2 V, pair on (reset also undoes the alter above).
* Beside the last exit from the band: the largest excursion past the final value after the
* output has first crossed it (overshoot), and the sum nodes' common-mode dip from its value
* before the step, which the error followed at ss_cold.
* reset zeroes ngspice's analysis time, so the first two runs' share is printed first
rusage time
alterparam vrd0=0.2
alterparam vrd1=-0.2
reset
tran 20p $&tstop 0 $&tmx
let vod = v(voutp) - v(voutn)
let scm = 0.5*(v(xdut.sump) + v(xdut.sumn))
wrdata settle_small.txt vod
let k = 1
while k < 3
  if k = 1
    let ta = tsm1
    let tb = tf1
  else
    let ta = tsm2
    let tb = tf2
  end
  let tp = ta - tr/2 - 0.1e-9
  let tg = ta + 50e-9
  let f = 99
  let s0 = 99
  let smin = 99
  let smax = 99
  meas tran f find vod at=tb
  meas tran s0 find scm at=tp
  meas tran smin min scm from=ta to=tg
  meas tran smax max scm from=ta to=tg
  if (f = 99) | (s0 = 99) | (smin = 99) | (smax = 99)
    let const.nbad = nbad + 1
  else
    let yh = f + 0.8e-3
    let yl = f - 0.8e-3
    let tshi = -1
    let tslo = -1
    let tx = -1
    meas tran tshi when vod=yh cross=last from=ta to=tb
    meas tran tslo when vod=yl cross=last from=ta to=tb
    meas tran tx when vod=f cross=1 from=ta to=tb
    let thl = max(tshi, tslo)
    if thl < 0
      let const.nbad = nbad + 1
    else
      * no crossing of the final value within the 50 ns window: the output approaches it from
      * one side, no overshoot
      let ov = 0
      if (tx > 0) & (tx < tg)
        let vmx = 99
        let vmn = 99
        meas tran vmx max vod from=tx to=tg
        meas tran vmn min vod from=tx to=tg
        if f > 0
          let ov = 1e3*(vmx - f)
        else
          let ov = 1e3*(f - vmn)
        end
      end
      let t01s = 1e9*(thl - ta)
      let dip = 1e3*max(s0 - smin, smax - s0)
      let const.ts01s = max(ts01s, t01s)
      let const.ovs = max(ovs, ov)
      let const.scx = max(scx, dip)
      echo "settle: 0.4 Vppd step $&k: final vod $&f V, settled in $&t01s ns; overshoot $&ov mV; sum-node CM moves $&dip mV in 50 ns"
    end
  end
  let k = k + 1
end

* RISING 0.4 VPPD STEP WITH THE FF PAIR OFF
* for the datasheet's curves and the speed-up at the small step (a figure, not a row)
alter Rffa 1
alter Rffb 1
alter Rffc 1
alter Rffd 1
tran 20p $&tstop3 0 $&tmx
let vod = v(voutp) - v(voutn)
wrdata settle_small_off.txt vod
let fs = 99
let t4hi = -1
let t4lo = -1
meas tran fs find vod at=tf1
if fs = 99
  let const.nbad = nbad + 1
else
  let yh = fs + 0.8e-3
  let yl = fs - 0.8e-3
  meas tran t4hi when vod=yh cross=last from=tsm1 to=tf1
  meas tran t4lo when vod=yl cross=last from=tsm1 to=tf1
  if (t4hi < 0) & (t4lo < 0)
    let const.nbad = nbad + 1
  else
    let const.ts01n = 1e9*(max(t4hi, t4lo) - tsm1)
    echo "settle: 0.4 Vppd step, FF off: final vod $&fs V, settled in $&ts01n ns"
  end
end

* FIGURES
if nbad = 0
  let t01 = max(t01r, t01f)
  let spd = t01n/t01r
  let tfu = 1e6*tfin
  echo "t01_rise_ns = $&t01r"
  echo "t01_fall_ns = $&t01f"
  echo "t01_ns = $&t01"
  echo "t01_noff_ns = $&t01n"
  echo "ff_speedup = $&spd"
  echo "slew_ns = $&slew"
  echo "slew_p_ns = $&slewp"
  echo "slew_n_ns = $&slewn"
  echo "fd_exc_mv = $&fdx"
  echo "cm_exc_mv = $&cmx"
  echo "t01_small_ns = $&ts01s"
  echo "overshoot_small_mv = $&ovs"
  echo "sum_cm_small_mv = $&scx"
  echo "t01_small_noff_ns = $&ts01n"
  echo "tfinal_us = $&tfu"
else
  echo "settle: $&nbad measures found nothing"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
