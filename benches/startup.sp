TODRA stage start-up from the supply ramp

* SEQUENCE
* Supply ramps 0 to vdd in 100 ns from t = 0, clock and bias present from t = 0, input held
* at +0.1 V differential, references at zero differential. Each of the 50 samples of the
* 2 us run is read 0.3 ns before the end of its p2.
.param vid=0.1
.csparam vid=0.1

.param tramp=100n nh=0 th=1
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.include benches/harness.inc

.include cells/todra_bias.spice
.include cells/todra_core.spice
.include cells/todra_cmfb.spice
.include cells/todra_sc.spice
.include cells/todra_clkgen.spice
.include cells/todra_ota.spice
.include cells/todra_stage.spice

* INPUT
* vid held from the start
Vid vid 0 {vid}

Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk vdd 0 todra_stage

.options method=gear reltol=1e-4
.save v(voutp) v(voutn) v(vocm)

.control
set num_threads=1
let nk = 50
let tstop = nk*40e-9 + 1e-9
tran 20p $&tstop 0 1n
let vod = v(voutp) - v(voutn)
let vcm = 0.5*(v(voutp) + v(voutn))

* SAMPLES
* a sample is good when the output CM is within 10 mV of vocm and vod within 8 mV of 2 vid
let nbad = 0
let klast = -1
let kfirst = -1
let k = 0
while k < nk
  let ta = (k + 1)*40e-9 - 0.3e-9
  let y = 99
  let c = 99
  let o = 99
  meas tran y find vod at=ta
  meas tran c find vcm at=ta
  meas tran o find v(vocm) at=ta
  if (y = 99) | (c = 99) | (o = 99)
    let nbad = nbad + 1
  else
    let cme = c - o
    let e = y - 2*vid
    if (abs(cme) < 10e-3) & (abs(e) < 8e-3)
      if kfirst < 0
        let kfirst = k
      end
    else
      let klast = k
    end
  end
  let k = k + 1
end

* FIGURES
if nbad = 0
  let cmmv = 1e3*cme
  let emv = 1e3*e
  echo "startup: last sample CM error $&cmmv mV, vod error $&emv mV"
  echo "cm_err_mv = $&cmmv"
  if kfirst >= 0
    let fns = (kfirst + 1)*40 - 0.3
    echo "first_ok_ns = $&fns"
  end
  if klast < nk - 1
    let tns = (klast + 2)*40 - 0.3
    echo "t_ns = $&tns"
  else
    echo "startup: the last sample is still out of bounds, no t_ns"
  end
else
  echo "startup: $&nbad measures found nothing"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
