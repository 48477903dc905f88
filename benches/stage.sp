TODRA gain-of-2 stage, clocked at 25 MHz

* SEQUENCE
* Periods of 40 ns, p1 in the first half, p2 in the second. The supply is up from the start,
* so each run begins at the operating point with the stage running. The input is held at
* +0.2 V (differential) for na periods, at -0.2 V for nb periods, then +0.2 V once,
* then 16 levels spanning -0.2 to +0.2 V in the order 0 7 14 5 12 3 10 1 8 15 6 13 4 11 2 9
* (steps of 7/15 of the range). The input of period k changes at 40k-10 ns, mid p2 of the
* previous period; each output is read 0.3 ns before the end of its p2.
* TWO RUNS
* The holds run with steps of up to tmh and stop before the 16 levels; the 16 levels run
* again from the operating point after a lead-in of na2 + nb2 periods, with steps of up to
* tmx, which their settling times need (1 ns steps read t01_clocked_ns 11.4 against 8.4 ns).
* HOLD LENGTH
* 150 periods (6 us) a polarity: five time constants of the feedforward high-pass
* R2 (C2 + Cgi), about 1.2 us, which the p1 reset does not clear. The first sample after
* each change of polarity then carries the whole memory of the slow state.
.param na=150 nb=150 na2=2 nb2=8
.csparam na2={na2} nb2={nb2}
.param tmx=200p tmh=1n
.csparam tmx={tmx} tmh={tmh}
.csparam t1={na*40n} t2={(na+nb)*40n} t3={(na+nb+1)*40n}
.param t1={na*40n} t2={(na+nb)*40n} t3={(na+nb+1)*40n}

.param tramp=0 nh=0 th=1
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
.include benches/harness.inc

.include cells/todra_bias.spice
.include cells/todra_core.spice
.include cells/todra_cmfb.spice
.include cells/todra_sc.spice
.include cells/todra_clkgen.spice
.include cells/todra_ota.spice
.include cells/todra_analog.spice

* INPUT
* vid(k) as listed above
.param v0=-0.2 v1=-0.01333 v2=0.17333 v3=-0.06667 v4=0.12 v5=-0.12 v6=0.06667 v7=-0.17333
.param v8=0.01333 v9=0.2 v10=-0.04 v11=0.14667 v12=-0.09333 v13=0.09333 v14=-0.14667 v15=0.04
Vid vid 0 pwl(0 0.2 {t1-10n} 0.2 {t1-10n+tr} -0.2 {t2-10n} -0.2 {t2-10n+tr} 0.2
+ {t3-10n} 0.2 {t3-10n+tr} {v0} {t3+30n} {v0} {t3+30n+tr} {v1} {t3+70n} {v1} {t3+70n+tr} {v2}
+ {t3+110n} {v2} {t3+110n+tr} {v3} {t3+150n} {v3} {t3+150n+tr} {v4} {t3+190n} {v4} {t3+190n+tr} {v5}
+ {t3+230n} {v5} {t3+230n+tr} {v6} {t3+270n} {v6} {t3+270n+tr} {v7} {t3+310n} {v7} {t3+310n+tr} {v8}
+ {t3+350n} {v8} {t3+350n+tr} {v9} {t3+390n} {v9} {t3+390n+tr} {v10} {t3+430n} {v10} {t3+430n+tr} {v11}
+ {t3+470n} {v11} {t3+470n+tr} {v12} {t3+510n} {v12} {t3+510n+tr} {v13} {t3+550n} {v13} {t3+550n+tr} {v14}
+ {t3+590n} {v14} {t3+590n+tr} {v15})

* STAGE
* todra_analog with the logic's running state (benches/logic_held.inc): pd, hold and ready do
* not change in a running stage, and the logic's cells took a third of this bench's CPU time
* as XSPICE primitives (doc/failures.md). startup judges the logic's sequence with its cells
* as transistors.
Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk pd hold ck1 vdd 0 todra_analog
.include benches/logic_held.inc

* reltol 1e-3 moved err_pct by 0.008 % against 1e-4 at tt and halves the CPU time
* rshunt: a DC path from every node, since the first operating point of ffoffset failed
* at tt and ss_cold without it (doc/failures.md)
.options method=gear reltol=1e-3 rshunt=1e12
.save v(voutp) v(voutn) v(vid) v(xdut.p2) v(vdd)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0

* RESULTS
* set while the const plot is current, so that they outlive the first run's plot
let nbad = 0
let emax = 0
let mem = 0
let tsmax = 0
let tread = vector(4)
let tread[0] = t1 - 0.3e-9
let tread[1] = t1 + 39.7e-9
let tread[2] = t2 - 0.3e-9
let tread[3] = t2 + 39.7e-9
let ehold = vector(4)
let t3b = (na2 + nb2 + 1)*40e-9
let tstop2 = t3b + 640e-9

let tstop = t3
tran 20p $&tstop 0 $&tmh
let vod = v(voutp) - v(voutn)

* HOLD SAMPLES
* e = vod - 2 vid in % of 0.8 V, vid read at the end of p1 of the same period
let j = 0
while j < 4
  let ta = tread[j]
  let tb = ta - 20.7e-9
  let y = 99
  let x = 99
  meas tran y find vod at=ta
  meas tran x find v(vid) at=tb
  if (y = 99) | (x = 99)
    let nbad = nbad + 1
  else
    let ehold[j] = 100*(y - 2*x)/0.8
    let emax = max(emax, abs(ehold[j]))
  end
  let j = j + 1
end
let mem = max(abs(ehold[1] - ehold[2]), abs(ehold[3] - ehold[0]))
echo "stage: hold samples e0 to e3 $&ehold %"

* LEAD-IN
* reset zeroes ngspice's analysis time, so the holds' share is printed first
rusage time
alterparam na=$&na2
alterparam nb=$&nb2
reset
tran 20p $&tstop2 0 $&tmx
let vod = v(voutp) - v(voutn)
let vh = 0.5*vecmax(v(vdd))

* SIXTEEN SAMPLES
* settling from the p2 edge to the last exit from +-0.8 mV of the read value
let k = 0
while k < 16
  let ta = t3b + 39.7e-9 + k*40e-9
  let tb = ta - 20.7e-9
  let y = 99
  let x = 99
  let tp2 = -1
  meas tran y find vod at=ta
  meas tran x find v(vid) at=tb
  meas tran tp2 when v(xdut.p2)=vh rise=1 from=tb to=ta
  if (y = 99) | (x = 99) | (tp2 < 0)
    let nbad = nbad + 1
  else
    let emax = max(emax, abs(100*(y - 2*x)/0.8))
    let yh = y + 0.8e-3
    let yl = y - 0.8e-3
    let thi = -1
    let tlo = -1
    meas tran thi when vod=yh cross=last from=tp2 to=ta
    meas tran tlo when vod=yl cross=last from=tp2 to=ta
    if (thi < 0) & (tlo < 0)
      let nbad = nbad + 1
    else
      let tsmax = max(tsmax, max(thi, tlo) - tp2)
    end
  end
  let k = k + 1
end

* FIGURES
if nbad = 0
  echo "err_pct = $&emax"
  echo "memory_pct = $&mem"
  let tns = tsmax*1e9
  echo "t01_clocked_ns = $&tns"
else
  echo "stage: $&nbad measures found nothing"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
