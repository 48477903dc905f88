todra_ctrl synthesised netlist on the kit's transistor cells, clocked at 25 MHz
* ctrl_corner.inc, written beside the run by tests/ctrl_spice.sh, holds the models,
* the cells, the netlist and .param vdd
.include ctrl_corner.inc
.temp 27
.options method=gear

* SUPPLY AND INPUTS
* clk rises at 20 ns and every 40 ns after; rst_n and en move between edges
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd} 1600n {vdd} 1600.1n 0)
ven en 0 pwl(0 0 130n 0 130.1n {vdd} 1010n {vdd} 1010.1n 0 1130n 0 1130.1n {vdd})

xdut clk en rst_n pd hold ready vdd vss todra_ctrl

* LOADS
* a few switch gates on each output
cpd pd 0 20f
chold hold 0 20f
cready ready 0 20f

.save v(vdd) v(clk) v(en) v(rst_n) v(pd) v(hold) v(ready)
.tran 0.5n 1700n

.control
run
let half = vecmax(v(vdd)) / 2

* ENABLE
* en rises at 130 ns: two synchroniser edges and the output edge put pd low at 220 ns
meas tran t_pd_fall when v(pd)=half fall=1
meas tran t_hold_fall when v(hold)=half fall=1
meas tran t_ready_rise when v(ready)=half rise=1

* DISABLE AT 1010 NS
meas tran t_pd_rise when v(pd)=half rise=1
meas tran t_hold_rise when v(hold)=half rise=1
meas tran t_ready_fall when v(ready)=half fall=1

* RESET AT 1600 NS, IN THE MIDDLE OF THE SECOND HOLD
meas tran t_pd_reset when v(pd)=half rise=2

let hold_cycles = (t_hold_fall - t_pd_fall) / 40n
let ready_cycles = (t_ready_rise - t_hold_fall) / 40n
let clk_to_pd_ns = (t_pd_fall - 220n) / 1n
let disable_ns = (t_pd_rise - 1010n) / 1n
let disable_skew_ns = (abs(t_hold_rise - t_pd_rise) + abs(t_ready_fall - t_pd_rise)) / 1n
let reset_to_pd_ns = (t_pd_reset - 1600n) / 1n
echo "hold_cycles = $&hold_cycles"
echo "ready_cycles = $&ready_cycles"
echo "clk_to_pd_ns = $&clk_to_pd_ns"
echo "disable_ns = $&disable_ns"
echo "disable_skew_ns = $&disable_skew_ns"
echo "reset_to_pd_ns = $&reset_to_pd_ns"
wrdata ctrl_netlist.txt v(clk) v(en) v(rst_n) v(pd) v(hold) v(ready)
.endc
.end
