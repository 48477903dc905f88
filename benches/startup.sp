TODRA stage start-up from the supply ramp, then from a long power-down

* SEQUENCE
* Supply ramps 0 to vdd in 100 ns from t = 0, clock and bias present from t = 0, rst_n released
* 20 ns after the ramp, en high, input held at +0.1 V differential, references at zero
* differential. en falls at ten0 and rises again at ten1, 1 us later. Each sample is read
* 0.3 ns before the end of its p2: 30 after the ramp, 30 after en rises.
* POWER-DOWN LENGTH
* 1 us, 25 periods: the CMFB's refresh pumps vctl and vcmref to their power-down levels
* within about ten, and the logic shorts R2 at enable, so the high-pass state does not
* carry over. At tt the first correct sample after en came 629.5 ns after it both after 1 us
* and after 2 us (doc/failures.md).
.param vid=0.1
.csparam vid=0.1

.param tramp=100n nh=0 th=1
.param vrd0=0 vrd1=0 ts1=1 ts2=2
.param dvcm=0 tcm=1
.param ten0=1.2102u ten1=2.2102u
.csparam ten0={ten0}
.csparam ten1={ten1}
.include benches/harness.inc

.include cells/todra_bias.spice
.include cells/todra_core.spice
.include cells/todra_cmfb.spice
.include cells/todra_sc.spice
.include cells/todra_clkgen.spice
.include build/ctrl/todra_ctrl_xspice.spice
.include cells/todra_ota.spice
.include cells/todra_analog.spice

* INPUT
* vid held from the start
Vid vid 0 {vid}

* STAGE
* todra_stage's two instances written out, the logic as XSPICE digital primitives of its
* synthesised netlist (tools/netlist_to_xspice.py) with the kit's inverters driving pd and
* hold: as transistors its eleven flip-flops took about two thirds of the CPU time. Cck1
* stands for the flip-flops' clock pins, which the adc_bridge does not load. `power` runs
* the logic as transistors.
Xctrl ck1 en rst_n pd hold ready vdd 0 todra_ctrl_xspice
Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk pd hold ck1 vdd 0 todra_analog
Cck1 ck1 0 31f

* reltol 1e-3 read the same times at tt as 1e-4 and the CM error within 0.01 mV, at half the
* CPU time (doc/failures.md)
* rshunt: a DC path from every node, since the first operating point of ffoffset failed
* at tt and ss_cold without it (doc/failures.md)
.options method=gear reltol=1e-3 rshunt=1e12
.save v(voutp) v(voutn) v(vocm) v(ready) i(Vdd)

.control
set num_threads=1
* OPERATING POINT
* gmin stepping from the outputs' nodeset, then source stepping and the transient (benches/harness.inc)
optran 0 1 1 100n 100u 0
let na = 30
let nb0 = floor(ten1/40e-9)
let nk = nb0 + 30
let tstop = nk*40e-9 + 1e-9
tran 20p $&tstop 0 1n
let vod = v(voutp) - v(voutn)
let vcm = 0.5*(v(voutp) + v(voutn))
let vh = vecmax(v(vocm))

* SAMPLES
* a sample is good when the output CM is within 10 mV of vocm and vod within 8 mV of 2 vid;
* in each run of samples (after the ramp, after en) the last bad one is kept
let nbad = 0
let klasta = -1
let klastb = nb0 - 1
let k = 0
while k < nk
  if (k < na) | (k >= nb0)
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
      if (k >= nb0) & (k < nb0 + 25)
        let cmv = 1e3*cme
        let ev = 1e3*e
        echo "startup: after en, sample $&k: output CM error $&cmv mV, vod error $&ev mV"
      end
      if (abs(cme) >= 10e-3) | (abs(e) >= 8e-3)
        if k < na
          let klasta = k
        else
          let klastb = k
        end
      end
    end
  end
  let k = k + 1
end

* READY
* its first rise after the ramp and after en, and its level 0.5 us into the power-down
let vr = 99
let tra = -1
let trb = -1
let tpd = ten0 + 0.5e-6
meas tran vr find v(ready) at=tpd
meas tran tra when v(ready)=vh rise=1
meas tran trb when v(ready)=vh rise=1 td=ten1
if vr = 99
  let nbad = nbad + 1
end

* POWER-DOWN CURRENT
* averaged over the power-down's second half, which ends 10 ns before en rises; the clock
* generator still runs
let ipd = 99
let tp0 = ten0 + 0.5e-6
let tp1 = ten1 - 10e-9
meas tran ipd avg i(Vdd) from=tp0 to=tp1
if ipd = 99
  let nbad = nbad + 1
end

* FIGURES
if nbad = 0
  let cmmv = 1e3*cme
  let emv = 1e3*e
  let idpd = -1e6*ipd
  let vrpd = vr
  echo "startup: last sample CM error $&cmmv mV, vod error $&emv mV; ready $&vrpd V in power-down"
  echo "cm_err_mv = $&cmmv"
  echo "idd_pd_ua = $&idpd"
  echo "ready_pd_v = $&vrpd"
  if (klasta < na - 1) & (klastb < nk - 1)
    let tns = (klasta + 2)*40 - 0.3
    let tens = (klastb + 2)*40 - 0.3 - 1e9*ten1
    echo "t_ns = $&tns"
    echo "t_en_ns = $&tens"
    if (tra > 0) & (trb > 0)
      let rns = 1e9*tra
      let rens = 1e9*(trb - ten1)
      let ma = rns - tns
      let mb = rens - tens
      let mg = min(ma, mb)
      echo "ready_ns = $&rns"
      echo "ready_en_ns = $&rens"
      echo "ready_margin_ns = $&mg"
    else
      echo "startup: ready never rose"
    end
  else
    echo "startup: the last sample of a run is still out of bounds, no t_ns"
  end
else
  echo "startup: $&nbad measures found nothing"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end
