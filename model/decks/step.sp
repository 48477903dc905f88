TODRA model bench, 0.8 and 0.4 Vppd rising steps held in p2

* SEQUENCE
* As the rising steps of benches/settle.sp: from the held DC state (vod -0.4 V) the references
* step at ts1, and the run goes on tfin past the step, where the final value is read; then the
* deck again with the references at +-0.2 V (the 0.4 Vppd step). vod, X on both sides, M3's
* gate (vbp3) and both outputs are written to step.dat and step_small.dat for model/bench.py:
* the first sample is the held state, whose levels set the headroom of M2 and M3.
.param tfin=10u
.param tramp=0 nh=0 th=0
.param vrd0=0.4 vrd1=-0.4 ts1=50n ts2={ts1 + tfin + 10n}
.param dvcm=0 tcm=1
.param ten0=1 ten1=2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.inc
.include $ROOT/cells/todra_ota.spice
.include $ROOT/cells/todra_analog.spice
.csparam ts1={ts1}
.csparam tfin={tfin}
.csparam tr={tr}
.csparam tmx=10n

* INPUT
Vid vid 0 0

* STAGE
Xdut vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk pd hold ck1 vdd 0 todra_analog
.include $ROOT/benches/logic_held.inc

* HELD DC STATE
* the sum nodes and vctl fed from their DC laws for the operating point, released 10 ps in
Vfeed feed 0 dc 1 pwl(0 1 10p 0)
Bsp 0 xdut.sump i = 1e3*v(feed)*(0.285 + 0.15*(v(voutp) - v(voutn) + {vrd0}) - v(xdut.sump))
Bsn 0 xdut.sumn i = 1e3*v(feed)*(0.285 - 0.15*(v(voutp) - v(voutn) + {vrd0}) - v(xdut.sumn))
Bct 0 xdut.xota.xcmfb.vctl i = 1e3*v(feed)*(v(xdut.xota.vcmref) + 0.5*(v(voutp) + v(voutn))
+ - v(vocm) - v(xdut.xota.xcmfb.vctl))

* TIME STEP
* a breakpoint every 50 ps in the 40 ns after the step, up to 10 ns (tmx) after that; the
* settle bench keeps them for 80 ns, which the model's figures do not need (doc/failures.md)
Vbk1 bk1 0 pulse(0 1 {ts1} 50p 50p 50p 200p 200)
Rbk1 bk1 0 1k

* rshunt, the nodeset and the operating point as in the benches (benches/harness.inc); without
* the nodeset, Newton and then gmin stepping past a singular matrix on the extracted core's
* floating nets took the run to 510 s at ss_hot, against 18 s by source stepping first
* (doc/failures.md)
.options method=gear reltol=1e-4 rshunt=1e12
.save v(voutp) v(voutn) v(xdut.xp) v(xdut.xn) v(xdut.xota.vbp3)

.control
set num_threads=1
optran 0 1 1 100n 100u 0
let tsm = ts1 + tr/2
let tstop = tsm + tfin + 1e-9
tran 20p $&tstop 0 $&tmx
let vod = v(voutp) - v(voutn)
set wr_singlescale
wrdata step.dat vod v(xdut.xp) v(xdut.xn) v(xdut.xota.vbp3) v(voutp) v(voutn)
echo "step: t_step = $&tsm"
echo "step: t_final = $&tfin"
* reset zeroes ngspice's analysis time, so the first run's share is printed first
rusage time

* 0.4 VPPD STEP
alterparam vrd0=0.2
alterparam vrd1=-0.2
reset
tran 20p $&tstop 0 $&tmx
let vod = v(voutp) - v(voutn)
wrdata step_small.dat vod v(xdut.xp) v(xdut.xn) v(xdut.xota.vbp3) v(voutp) v(voutn)
rusage time
.endc
.end
