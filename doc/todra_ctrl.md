# todra_ctrl: control logic of the TODRA stage

`todra_ctrl` (`rtl/todra_ctrl.sv`) powers the stage's analog blocks up and down, holds the
signal switches in sampling and reset with R2 shorted while the bias and the CM loop
settle, and then flags the samples as valid. It has eleven flip-flops: a two-flop reset
synchroniser, a two-flop enable synchroniser, a 4-bit saturating counter and one flip-flop
for each output. Every output comes from a flip-flop.

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | rising edge at the start of each sampling phase p1 (25 MHz) |
| en | in | enable, asynchronous to clk, through two flip-flops |
| rst_n | in | reset, active low: asserted asynchronously, released through two flip-flops |
| pd | out | power-down of the analog blocks, active high |
| hold | out | holds the signal switches in sampling and reset and shorts R2, active high |
| ready | out | samples are valid |

| parameter | default | meaning |
|---|---|---|
| HOLD_CYCLES | 12 | clocks from pd falling to hold falling |
| READY_CYCLES | 2 | clocks from hold falling to ready rising |

## Sequence

While rst_n is low, or the synchronised en is low, pd = 1, hold = 1, ready = 0 and the
counter is cleared. Counting rising edges of clk:

| event | outputs |
|---|---|
| rst_n falls | pd = 1, hold = 1, ready = 0 at once, with or without a clock |
| rst_n rises | the logic leaves reset on the second edge; en is sampled from the third edge on |
| en sampled high on edge k | pd falls on edge k + 2 |
| | hold falls on edge k + 2 + HOLD_CYCLES |
| | ready rises on edge k + 2 + HOLD_CYCLES + READY_CYCLES |
| en sampled low on edge m | pd rises, hold rises and ready falls together on edge m + 2 |

With rst_n released and en already high, pd falls on the fifth edge after rst_n rises.
With the defaults, hold stays high for 12 clocks (480 ns) with the blocks powered, and
ready rises 2 clocks later, so the first correct sample comes out in the first p2 after
hold falls. An en pulse shorter than a clock is sampled at most once: pd then falls for
one clock and hold and ready do not move.

pd is registered once more after the enable synchroniser, so on a disable it turns over
on the same edge as hold and ready. ready is therefore never high while pd is high.

The kit has no flip-flop with an asynchronous set, so pd and hold, which reset to 1, are
kept inverted in `sg13g2_dfrbpq_1` and leave through one inverter. A single-input gate
cannot glitch.

## Integration

- In `todra_stage` the logic is clocked by ck1 from `todra_clkgen`, which rises at the start
  of p1, so pd, hold and ready change inside p1. The generator gates the signal phases with
  hold (p1 and p1e held on, p2 held off) and runs the CMFB phases p1c and p2c freely.
- hold also shorts R2 in the core (XM17A, XM17B) and adds 90 fF to each CMFB refresh
  capacitor, so the injection gates start at vbi and the output common mode recovers from
  a power-down within the hold. pd takes the bias generator's input current and cascode
  bias to ground.
- `startup` and `power` simulate the logic as the kit's transistor cells. `power` starts
  it in its running state by `.ic` on each flip-flop's output and its slave latch.
- `stage` runs the same synthesised netlist as XSPICE digital primitives
  (`build/ctrl/todra_ctrl_xspice.spice`, written by `tools/netlist_to_xspice.py`), with the
  kit's inverters on pd and hold as transistors. The held benches leave the logic out and
  feed its running state (pd and hold low through 2 kohm) from `benches/logic_held.inc`.
- `startup` cycles en after 2 us of power-down and checks, through the row `ready_order`,
  that ready rises after the first correct sample, both from the supply ramp and after the
  power-down.

## Verification

| run | what | result |
|---|---|---|
| testbench, RTL, defaults | directed sequences, then 20,000 clocks of fixed-seed random en and rst_n against the cycle model `tests/todra_ctrl_model.sv`; all three outputs compared every cycle and 1 ns after every rst_n fall | 0 failures in 20,807 comparisons (259 ready rises, 173 resets) |
| testbench, RTL, HOLD_CYCLES = 3, READY_CYCLES = 1 | the same with another seed | 0 failures |
| testbench, gate level | the same on the yosys netlist with the kit's cell models (zero delay) | 0 failures |
| reset test, RTL and gate level | every flip-flop unknown at start, en unknown during reset, rst_n falling with the clock stopped, then running, disabled and reset again | 0 unknown outputs |

The directed sequences cover a plain enable, a disable and re-enable, a disable in the
middle of the hold, a reset while ready, a reset pulse shorter than a clock, a reset in
the middle of the hold, en glitches between two edges and across one edge, en low for a
single edge while ready, and a reset while disabled. Inputs move at least 2 ns away from
every clock edge. `tests/logic.sh` runs all five simulations and prints `failures` and
`unknown_outputs` summed over them.

Seven altered copies of the RTL were run through the testbench once, outside the project:
hold one clock late, ready counted from the enable, a one-flop enable synchroniser, a
synchronous reset, no reset synchroniser, ready kept through a disable, and pd tied to
hold. Each gave between 165 and 4,529 failures; the synchronous reset also gave 3 unknown
outputs in the reset test. The planted fault `tests/faults/ready_early.patch` gives 9,197
failures.

### On transistors

`make ctrl-spice` synthesises the netlist with the typical Liberty, writes it as a SPICE
subcircuit on the kit's cells (`build/ctrl/todra_ctrl.spice`, by
`tools/netlist_to_spice.py`) and runs `tests/ctrl_netlist.sp` on the typical models at
27 C with 20 fF on each output. en rises at 130 ns, falls at 1010 ns and rises again at
1130 ns, and rst_n falls at 1600 ns in the middle of the second hold.

| figure | 1.2 V | 1.08 V |
|---|---|---|
| hold, clocks after pd falls | 12 | 12 |
| ready, clocks after hold falls | 1.999 | 1.999 |
| clk edge to pd falling, ns | 0.288 | 0.348 |
| en falling to pd rising, ns (two synchroniser edges and the output edge) | 90.29 | 90.36 |
| spread of pd, hold and ready on a disable, ns | 0.036 | 0.044 |
| rst_n falling to pd rising, ns | 0.704 | 0.868 |

The XSPICE form that `stage` simulates (`build/ctrl/todra_ctrl_xspice.spice`, by
`tools/netlist_to_xspice.py`) maps each cell onto digital primitives of the same function
(o21ai and a21oi as two gates each, the flip-flop as a d_dff with an inverted reset) with
60 ps gate and 150 ps clock-to-output delays, and keeps the two inverters that drive pd
and hold as the kit's transistor cells. In a 20-period run of the stage bench at tt
(scratch copies of commit 3cefbc0) pd fell at 281.4 ns, hold at 761.5 ns and ready rose at
841.4 ns, against 280.5, 760.6 and 840.4 ns with the logic on transistors: the same clock
edges.

![todra_ctrl sequence on transistor cells](todra_ctrl_sequence.png)

*`doc/todra_ctrl_sequence.png`, written by `make ctrl-spice` (1.2 V run).*

## Layout

`flow/run_flow.sh` (`make flow`) runs the stock OpenROAD-flow-scripts on ihp-sg13g2 into
`build/flow/` and repairs both the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
corner, with a 0.2 ns hold margin. The die is 140 x 140 um with a 100 um core, which the
power ring needs. The routed block holds 49 cells (11 flip-flops and 11 hold-delay cells
among them), 974 um2 of cell area.

The script then times the routed block with the kit's Liberty, one corner in each
OpenROAD session, with clocks propagated, the flow's extracted parasitics (nominal RC),
a 5 % derate (early 0.95, late 1.05) and a 40 ns clock with 0.1 ns of uncertainty
(`flow/constraint.sdc`). en and rst_n are bounded to 10 ns from the port and carry no
hold check. Outputs are budgeted 8 ns and 20 fF.

| figure | result |
|---|---|
| routing DRC violations (detailed router) | 0 |
| antenna violations | 0 |
| slew, capacitance and fanout violations, both corners | 0 |
| worst setup slack, ns | 9.63 (slow, the 10 ns bound on rst_n; outputs 31.1, register to register 38.7) |
| worst hold slack, ns | 0.206 (fast, removal check of the released reset; register to register 0.26) |

The parasitics are the flow's one nominal extraction, not maximum RC at the slow corner
and minimum at the fast one. The block was not run through KLayout DRC or LVS.

![todra_ctrl layout](todra_ctrl_layout.png)

*`doc/todra_ctrl_layout.png`, written by `make flow-png` from the routed GDS.*

## Commands

| command | what it does | time on this machine |
|---|---|---|
| `make logic` | testbench and reset test, RTL and gate level | 1.3 s wall, 1.1 s CPU |
| `make ctrl-netlist` | `build/ctrl/todra_ctrl.spice` and `build/ctrl/todra_ctrl_xspice.spice` | under 1 s |
| `make flow` | the flow and its timing (3 cores) | 65 s wall, 79 s CPU |
| `make ctrl-spice` | the netlist on transistors at 1.2 and 1.08 V, and the plot (outside CI) | 47 s wall, 89 s CPU |

In `signoff/todra.toml` the benches `logic` and `flow` run `tests/logic.sh` and
`flow/run_flow.sh` once, with no corner, for the rows `logic_bench`, `logic_reset`,
`flow_violations`, `flow_setup_slack` and `flow_hold_slack`.
