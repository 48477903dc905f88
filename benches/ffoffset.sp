TODRA stage, 0.1% settling of a 0.8 Vppd step with an offset forced at the feedforward pair

* SEQUENCE
* As the settle bench: clocked from the supply ramp for nh periods, then held in p2; the
* reference steps from +0.4 to -0.4 V differential at ts1 and back at ts2, each final value
* read 10 us after its step. Two runs, each from the supply ramp, with the threshold of one
* feedforward device moved by +dv and by -dv.
* FORCED OFFSET
* In amplification the summing nodes sit at the main pair's offset, so the open-loop FF pair
* sees the difference of two offsets. dv = 8.4 mV is three sigma of that difference at 2 mV
* sigma a pair (the specification's offset stretch), 2.8 mV for the two: above the 1.5 mV sigma of
* the whole stage that the offset bench finds. A threshold shift on XM11A is a source in
* series with its gate. The FF pair's g1 near 11 turns 8.4 mV into about 90 mV at its
* drains, which its loads carry in saturation; C2 blocks the shift from M3.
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

* TIME STEP
* as the settle bench: steps up to 10 ns in the holds, a breakpoint every 1 ns midway
* between the clock's edges while clocked, and every 50 ps in the 80 ns after each step
Vbk0 bk0 0 pulse(0 1 0.5n 1n 1n 0 2n {ceil(th/2n)+1})
Rbk0 bk0 0 1k
Vbk1 bk1 0 pulse(0 1 {ts1} 50p 50p 50p 200p 400)
Rbk1 bk1 0 1k
Vbk2 bk2 0 pulse(0 1 {ts2} 50p 50p 50p 200p 400)
Rbk2 bk2 0 1k

.options method=gear reltol=1e-4
.save v(voutp) v(voutn) v(xdut.xota.xff.fdn) v(xdut.xota.xff.fdp) v(xdut.xota.xff.ftail)

.control
set num_threads=1
let tsm1 = ts1 + tr/2
let tsm2 = ts2 + tr/2
let tf1 = tsm1 + 10e-6
let tf2 = tsm2 + 10e-6
let tstop = tf2 + 1e-9
let tpre = ts1 - 0.1e-9
let nbad = 0
let nrun = 0
let t01 = 0
let fdmax = 0
let vsdmin = 9999

foreach dv 0.0084 -0.0084
  alter @n.xdut.xota.xff.xm11a.nsg13_lv_pmos[delvto] = $dv
  tran 20p $&tstop 0 $&tmx
  let nrun = nrun + 1
  let vod = v(voutp) - v(voutn)
  let fdd = v(xdut.xota.xff.fdn) - v(xdut.xota.xff.fdp)
  let fdhigh = max(v(xdut.xota.xff.fdn), v(xdut.xota.xff.fdp))

  * FF PAIR BEFORE THE STEP
  * drain split, and the source-drain voltage of the device with the higher drain, the one
  * nearer the triode edge
  let d0 = 99
  let fs = 99
  let fh = 99
  meas tran d0 find fdd at=tpre
  meas tran fs find v(xdut.xota.xff.ftail) at=tpre
  meas tran fh find fdhigh at=tpre
  if (d0 = 99) | (fs = 99) | (fh = 99)
    let nbad = nbad + 1
  else
    let dmv = 1e3*d0
    let vsd = 1e3*(fs - fh)
    let fdmax = max(fdmax, abs(dmv))
    let vsdmin = min(vsdmin, vsd)
    echo "ffoffset: dv $dv V: FF drains $&dmv mV apart before the step; smaller source-drain voltage $&vsd mV"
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
