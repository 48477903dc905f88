TODRA stage input offset under mismatch

* SEQUENCE
* Input and references at zero differential; the supply is up from the start, so the run
* begins at the operating point and the stage is clocked for 25 periods; vod is read 0.3 ns
* before the end of p2 in the last 4. Starting at the operating point puts the M3 gates at
* vbp3 at once: after a supply ramp they creep there through R2 (C2 + Cgs3), about 1.8 us,
* and are still about 0.1 V low at 1 us. Four tt samples from this start came within
* 0.07 mV of the same samples clocked for 250 periods (10 us) from a ramp (doc/failures.md).
* The flip-around stage with bottom-plate sampling does not auto-zero the amplifier, so
* vod = -(1 + (Cs + Cp)/Cf) Vos_amp plus switch charge mismatch; vos_mv is vod over the
* stage gain of 2, the offset referred to the stage input.
.param tr=100p

* SUPPLY AND REFERENCES
Vdd vdds 0 {vdd}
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
Vclk clks 0 pulse(0 {vdd} 20n {tr} {tr} 19.9n 40n)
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

* reltol 1e-3: four tt samples read within 0.003 mV of reltol 1e-4, with 37 % fewer time
* points (doc/failures.md)
.options method=gear reltol=1e-3
.save v(voutp) v(voutn)

.control
set num_threads=1
let nk = 25
let tstop = nk*40e-9 + 1e-9
tran 20p $&tstop 0 200p
let vod = v(voutp) - v(voutn)

* LAST FOUR SAMPLES
let nbad = 0
let s = 0
let smin = 1
let smax = -1
let k = nk - 4
while k < nk
  let ta = (k + 1)*40e-9 - 0.3e-9
  let y = 99
  meas tran y find vod at=ta
  if y = 99
    let nbad = nbad + 1
  else
    let s = s + y
    let smin = min(smin, y)
    let smax = max(smax, y)
  end
  let k = k + 1
end

* FIGURES
if nbad = 0
  let vos = 1e3*s/4/2
  let spread = 1e3*(smax - smin)
  echo "offset: vod spread over the last 4 samples $&spread mV"
  echo "vos_mv = $&vos"
else
  echo "offset: $&nbad measures found nothing"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
