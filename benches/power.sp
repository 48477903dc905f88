TODRA gain-of-2 stage, supply power while clocked

* SEQUENCE
* The supply is up from the start, so the run begins at the operating point, and the stage is
* clocked at 25 MHz; the input alternates between +0.2 and -0.2 V (differential) each period,
* so the output swings +-0.4 V. Power and current are averaged over the ten periods from 6 us
* on. Vdd feeds everything on the die, the clock generator included.
* The M3 gates follow their bias vbp3 only through R2 (C2 + Cgs3), about 2 us. After a supply
* ramp they start from ground (at 1 us they sit about 0.1 V low and M3 carries 3.5 times its
* current); from the operating point the clocking first pulls them 15 mV low, and at 6 us
* they sit 1.4 mV low and the power reads 0.6 % above its value at 10 us (doc/failures.md).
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
* +-0.2 V, changing mid p2 of the period before
Vid vid 0 pulse(0.2 -0.2 30n {tr} {tr} 39.9n 80n)
Einp vinps vocms vid 0 0.5
Einn vinns vocms vid 0 -0.5
Rinp vinps vinp 50
Rinn vinns vinn 50

.include cells/todra_ota.spice
.include cells/todra_stage.spice
Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk vdd 0 todra_stage

* NEXT STAGE
* its sampling capacitance, 0.5 pF per side
Clp voutp 0 0.5p
Cln voutn 0 0.5p

.options method=gear reltol=1e-3
.save v(vdd) i(Vdd) v(voutp) v(voutn) v(xdut.xota.gn) v(xdut.xota.gp) v(xdut.xota.vbp3)

.control
set num_threads=1
tran 20p 6.41u 0 2n
let pdd = -v(vdd)*i(Vdd)
let idd = -i(Vdd)
let gof = 0.5*(v(xdut.xota.gn) + v(xdut.xota.gp)) - v(xdut.xota.vbp3)
let pav = -1
let iav = -1
let gav = 99
meas tran pav avg pdd from=6u to=6.4u
meas tran iav avg idd from=6u to=6.4u
meas tran gav avg gof from=6u to=6.4u
if gav < 99
  let gmv = 1e3*gav
  echo "power: M3 gates $&gmv mV from vbp3 on average over the window"
end

* FIGURES
if (pav > 0) & (iav > 0)
  let pmw = pav*1e3
  let ima = iav*1e3
  echo "p_mw = $&pmw"
  echo "i_ma = $&ima"
else
  echo "power: a measure found nothing"
end
rusage time
.endc
.end
