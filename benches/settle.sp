TODRA stage, 0.1% settling of a 0.8 Vppd step held in p2

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods; from the rising edge at th the clock
* stays high (held in p2). The reference steps from +0.4 to -0.4 V differential at ts1 (vod
* -0.4 to +0.4 V) and back at ts2; each final value is read 10 us after its step.
* The step comes 10 us into the hold, not a few ns: the M3 gates are AC coupled (R2 C2, about
* 1.8 us in the clocked loop) and are still 0.1 V off their steady state after 1.5 us of clock;
* their steady state is vbp3 both clocked and held, which the hold reaches.
.param nh=37
.param tr=100p
.param th={20n + nh*40n}
.param ts1={th + 10u}
.param ts2={ts1 + 10.01u}
.csparam th={20n + nh*40n}
.csparam ts1={th + 10u}
.csparam ts2={ts1 + 10.01u}
.csparam tr=100p
.csparam tmx=10n

* SUPPLY AND REFERENCES
Vdd vdds 0 pwl(0 0 100n {vdd})
Rdd vdds vdd 0.5
Vocm vocms 0 {vdd/2}
Rocm vocms vocm 50
Vicm vicms 0 0.3
Ricm vicms vicm 50
Vrefp vrefps 0 pwl(0 {vdd/2+0.2} {ts1} {vdd/2+0.2} {ts1+tr} {vdd/2-0.2} {ts2} {vdd/2-0.2} {ts2+tr} {vdd/2+0.2})
Rrefp vrefps vrefp 50
Vrefn vrefns 0 pwl(0 {vdd/2-0.2} {ts1} {vdd/2-0.2} {ts1+tr} {vdd/2+0.2} {ts2} {vdd/2+0.2} {ts2+tr} {vdd/2-0.2})
Rrefn vrefns vrefn 50

* BIAS CURRENT
* 20 uA with 10 Mohm and 1 pF of source
Ib vdd ibias 20u
Rib vdd ibias 10meg
Cib ibias 0 1p

* CLOCK
* nh periods of the running clock, then a step in series holds it high from th on
Vck ck 0 pulse(0 {vdd} 20n {tr} {tr} 19.9n 40n {nh})
Vhold clks ck pwl(0 0 {th} 0 {th+tr} {vdd})
Rclk clks clk 50

* INPUT
* differential zero at vocm
Rinp vocms vinp 50
Rinn vocms vinn 50

.include cells/todra_ota.spice
.include cells/todra_stage.spice
Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk vdd 0 todra_stage

* NEXT STAGE
* its sampling capacitance, 0.5 pF per side
Clp voutp 0 0.5p
Cln voutn 0 0.5p

* FEEDFORWARD OFF
* open here; .control sets 1 ohm for the FF-off run, which pulls the FF pair's common source
* to ground so the pair is off (its tail device then sinks into ground).
Rffoff xdut.xota.xff.ftail 0 1e12

* TIME STEP
* The step may grow to 10 ns (tmx) in the holds, where nothing moves faster than the M3
* gates' microseconds. While clocked, Vbk0 puts a breakpoint every 1 ns, midway between the
* clock's edges: a 5 ns limit there stopped with "timestep too small" at a clock edge at
* ff_cold, and so did breakpoints on the edges themselves (ffoffset, tt). Against a 1 ns
* limit throughout, this cut the CPU time by about a third and left every figure of this
* bench unchanged at the four corners (doc/failures.md). Variants of these breakpoints, and
* of this deck, stopped at an early clock edge: rerun every corner after a change here
* (transient_convergence in signoff/pending).
* Vbk1 and Vbk2 put a breakpoint every 50 ps in the 80 ns after each step.
Vbk0 bk0 0 pulse(0 1 0.5n 1n 1n 0 2n {ceil(th/2n)+1})
Rbk0 bk0 0 1k
Vbk1 bk1 0 pulse(0 1 {ts1} 50p 50p 50p 200p 400)
Rbk1 bk1 0 1k
Vbk2 bk2 0 pulse(0 1 {ts2} 50p 50p 50p 200p 400)
Rbk2 bk2 0 1k

.options method=gear reltol=1e-4
.save v(voutp) v(voutn) v(vocm) v(xdut.xota.xff.fdn) v(xdut.xota.xff.fdp) v(xdut.xota.gn) v(xdut.xota.gp)
+ v(xdut.xota.xff.ftail) v(xdut.sump) v(xdut.sumn)

.control
set num_threads=1
let tsm1 = ts1 + tr/2
let tsm2 = ts2 + tr/2
let tf1 = tsm1 + 10e-6
let tf2 = tsm2 + 10e-6
let tstop = tf2 + 1e-9
let tstop3 = tf1 + 1e-9
let tcm1 = th - 20.3e-9
let tcm0 = tcm1 - 400e-9
let tpre = ts1 - 0.1e-9
let tpre0 = ts1 - 1e-6
let tgo = tsm1 + 50e-9
let vsl = 0.8*0.9 - 0.4
let nbad = 0

tran 20p $&tstop 0 $&tmx
let vod = v(voutp) - v(voutn)
let vcm = 0.5*(v(voutp) + v(voutn))

* CLOCKED STEADY STATE
* output CM and vod at the end of p2, ten periods apart; vod and the M3 gate CM over the
* last 1 us before the step
let gcm = 0.5*(v(xdut.xota.gn) + v(xdut.xota.gp))
let g0 = 99
let g1 = 99
meas tran g0 find gcm at=tpre0
meas tran g1 find gcm at=tpre
let c0 = 99
let c1 = 99
let v1 = 99
let p0 = 99
let p1 = 99
let vo = 99
meas tran c0 find vcm at=tcm0
meas tran c1 find vcm at=tcm1
meas tran v1 find vod at=tcm1
meas tran p0 find vod at=tpre0
meas tran p1 find vod at=tpre
meas tran vo find v(vocm) at=tcm1
if (c0 = 99) | (c1 = 99) | (v1 = 99) | (p0 = 99) | (p1 = 99) | (vo = 99) | (g0 = 99) | (g1 = 99)
  let nbad = nbad + 1
else
  let cmerr = 1e3*(c1 - vo)
  let cmdrift = 1e3*(c1 - c0)
  let predrift = 1e3*(p1 - p0)
  let gdrift = 1e3*(g1 - g0)
  echo "settle: end of p2 before hold: vod $&v1 V, cm - vocm $&cmerr mV, cm drift over 10 periods $&cmdrift mV"
  echo "settle: before the step: vod $&p1 V, drift $&predrift mV; M3 gate CM $&g1 V, drift $&gdrift mV over 1 us"
end

* RISING STEP
let fa = 99
let t1hi = -1
let t1lo = -1
let tsl = -1
let ga = 99
let gb = 99
let fdd = v(xdut.xota.xff.fdn) - v(xdut.xota.xff.fdp)
meas tran fa find vod at=tf1
meas tran tsl when vod=vsl rise=1 from=tsm1 to=tf1
meas tran ga max fdd from=tsm1 to=tgo
meas tran gb min fdd from=tsm1 to=tgo
if fa = 99
  let nbad = nbad + 1
else
  let yh = fa + 0.8e-3
  let yl = fa - 0.8e-3
  meas tran t1hi when vod=yh cross=last from=tsm1 to=tf1
  meas tran t1lo when vod=yl cross=last from=tsm1 to=tf1
  if (t1hi < 0) & (t1lo < 0)
    let nbad = nbad + 1
  else
    let t01r = 1e9*(max(t1hi, t1lo) - tsm1)
  end
end
if tsl < 0
  let nbad = nbad + 1
else
  let slew = 1e9*(tsl - tsm1)
end

* FALLING STEP
let fb = 99
let t2hi = -1
let t2lo = -1
meas tran fb find vod at=tf2
if fb = 99
  let nbad = nbad + 1
else
  let yh = fb + 0.8e-3
  let yl = fb - 0.8e-3
  meas tran t2hi when vod=yh cross=last from=tsm2 to=tf2
  meas tran t2lo when vod=yl cross=last from=tsm2 to=tf2
  if (t2hi < 0) & (t2lo < 0)
    let nbad = nbad + 1
  else
    let t01f = 1e9*(max(t2hi, t2lo) - tsm2)
  end
end

* FIGURES
if nbad = 0
  let t01 = max(t01r, t01f)
  let tfin = 1e6*(tf1 - tsm1)
  let gsw = 1e3*(ga - gb)
  echo "settle: final values $&fa V and $&fb V; FF pair drains move $&gsw mV differential in the first 50 ns"
  echo "t01_rise_ns = $&t01r"
  echo "t01_fall_ns = $&t01f"
  echo "t01_ns = $&t01"
  echo "slew_ns = $&slew"
  echo "tfinal_us = $&tfin"
else
  echo "settle: $&nbad measures found nothing"
end

* RISING STEP WITH THE FF PAIR OFF
* rerun from the supply ramp, so the clocked steady state is reached with the pair off
alter Rffoff 1
tran 20p $&tstop3 0 $&tmx
let vod = v(voutp) - v(voutn)
let fc = 99
let t3hi = -1
let t3lo = -1
let ga = 99
let gb = 99
let fdd = v(xdut.xota.xff.fdn) - v(xdut.xota.xff.fdp)
meas tran fc find vod at=tf1
meas tran ga max fdd from=tsm1 to=tgo
meas tran gb min fdd from=tsm1 to=tgo
let ft = 99
let sm = 99
let sn = 99
meas tran ft max v(xdut.xota.xff.ftail) from=tsm1 to=tf1
meas tran sm min v(xdut.sump) from=tsm1 to=tf1
meas tran sn min v(xdut.sumn) from=tsm1 to=tf1
if (fc = 99) | (ga = 99) | (gb = 99) | (ft = 99) | (sm = 99) | (sn = 99)
  echo "settle: FF-off run, final value not found"
else
  let yh = fc + 0.8e-3
  let yl = fc - 0.8e-3
  meas tran t3hi when vod=yh cross=last from=tsm1 to=tf1
  meas tran t3lo when vod=yl cross=last from=tsm1 to=tf1
  if (t3hi < 0) & (t3lo < 0)
    echo "settle: FF-off run, no crossing found"
  else
    let t01n = 1e9*(max(t3hi, t3lo) - tsm1)
    let gsw = 1e3*(ga - gb)
    let vsg = 1e3*(ft - min(sm, sn))
    echo "settle: FF off: final $&fc V, FF pair drains move $&gsw mV differential in the first 50 ns"
    echo "settle: FF off: pair source-gate voltage at most $&vsg mV after the step"
    echo "t01_noff_ns = $&t01n"
  end
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
