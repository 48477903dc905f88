TODRA stage, 0.1% settling of a 0.8 Vppd step held in p2

* SEQUENCE
* Clocked at 25 MHz from the supply ramp for nh periods; from the rising edge at th the clock
* stays high (held in p2). The reference steps from +0.4 to -0.4 V differential at ts1 (vod
* -0.4 to +0.4 V) and back at ts2; each final value is read 10 us after its step.
.param nh=45
.param tr=100p
.param th={20n + nh*40n}
.param ts1={th + 30n}
.param ts2={ts1 + 10.01u}
.csparam th={20n + nh*40n}
.csparam ts1={th + 30n}
.csparam ts2={ts1 + 10.01u}
.csparam tr=100p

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
* the running clock, held high from the rising edge at th on
Vck ck 0 pulse(0 {vdd} 20n {tr} {tr} 19.9n 40n)
Vhold hold 0 pwl(0 0 {th} 0 {th+tr} {vdd})
Bclk clks 0 v = max(v(ck), v(hold))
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

* tmax 2 ns: the held phase needs no finer step, and the step responses are kept
* fine by the truncation-error control (checked against tmax 20 ps: same t01 within 0.1 ns)
.options method=gear reltol=1e-4
.save v(voutp) v(voutn) v(vocm) v(xdut.xota.xff.fdn) v(xdut.xota.xff.fdp)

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
let tpre0 = ts1 - 10e-9
let tgo = tsm1 + 50e-9
let vsl = 0.8*0.9 - 0.4
let nbad = 0

tran 20p $&tstop 0 2n
let vod = v(voutp) - v(voutn)
let vcm = 0.5*(v(voutp) + v(voutn))

* CLOCKED STEADY STATE
* output CM and vod at the end of p2, ten periods apart, and the drift before the step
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
if (c0 = 99) | (c1 = 99) | (v1 = 99) | (p0 = 99) | (p1 = 99) | (vo = 99)
  let nbad = nbad + 1
else
  let cmerr = 1e3*(c1 - vo)
  let cmdrift = 1e3*(c1 - c0)
  let predrift = 1e3*(p1 - p0)
  echo "settle: end of p2 before hold: vod $&v1 V, cm - vocm $&cmerr mV, cm drift over 10 periods $&cmdrift mV"
  echo "settle: vod before the step $&p1 V, drift over its last 10 ns $&predrift mV"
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
tran 20p $&tstop3 0 2n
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
if (fc = 99) | (ga = 99) | (gb = 99)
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
    echo "settle: FF off: final $&fc V, FF pair drains move $&gsw mV differential in the first 50 ns"
    echo "t01_noff_ns = $&t01n"
  end
end
.endc
.end
