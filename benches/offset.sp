TODRA stage input offset under mismatch

* SEQUENCE
* Input and references at zero differential; the supply is up from the start, so the run
* begins at the operating point and the stage is clocked for 25 periods; vod is read 0.3 ns
* before the end of p2 in the last 4. Starting at the operating point puts the slow nodes
* at their bias at once (now the injection gates, at vbi through R2): after a supply ramp
* they creep there over microseconds. On the revision 2 circuit, four tt samples from this
* start came within 0.07 mV of the same samples clocked for 250 periods (10 us) from a ramp
* (doc/failures.md).
* The flip-around stage with bottom-plate sampling does not auto-zero the amplifier, so
* vod = -(1 + (Cs + Cp)/Cf) Vos_amp plus switch charge mismatch; vos_mv is vod over the
* stage gain of 2, the offset referred to the stage input.

.param tramp=0 nh=0 th=1
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
.include benches/harness.inc
* steps of up to 1 ns: three tt samples read vos_mv within 0.001 mV of 200 ps steps, with a
* fifth less CPU (doc/failures.md)
.param tmx=1n
.csparam tmx={tmx}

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

* reltol 1e-3: four tt samples read within 0.003 mV of reltol 1e-4, with 37 % fewer time
* points (doc/failures.md)
* rshunt: a DC path from every node, since the first operating point of ffoffset failed
* at tt and ss_cold without it (doc/failures.md)
.options method=gear reltol=1e-3 rshunt=1e12
.save v(voutp) v(voutn)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
let nk = 25
let tstop = nk*40e-9 + 1e-9
tran 20p $&tstop 0 $&tmx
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
