# TODRA: fast-settling residue amplifier

TODRA is a fully differential gain-of-2 switched-capacitor stage for the 25 MS/s baseband
ADC of a direct-conversion receiver, on IHP SG13G2 sg13_lv devices. Its amplifier is a
folded-cascode Miller amplifier with a bandpass feedforward path: a degenerated pair, a
C2-R2 high-pass and a tailed injection pair add current at the fold nodes, so the loop's
unity-gain frequency is raised without a low-frequency doublet that the step has to wait
for. The stage settles a 0.8 Vppd output step to 0.1 % in under 8 ns at every corner with
the amplifier core extracted. A small control block (`todra_ctrl`) runs its power-down,
start-up hold and ready flag.

Every figure below is from ngspice on the kit's models, at the four corners of the
specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and
ff_cold (1.32 V, -40 C). The runs are named under each table.

## Ports and supplies

| port | direction | level | meaning |
|---|---|---|---|
| vinp, vinn | in | CM = vocm | signal, sampled in p1 |
| vrefp, vrefn | in | CM = vocm | reference, drives Cs in p2 (gain -1 to the output) |
| voutp, voutn | out | CM = vocm, 0.5 pF a side | residue, valid at the end of p2 |
| vocm | in | vdd/2 | output common-mode reference |
| vicm | in | 0.30 V | amplifier input common mode, applied in p1 |
| ibias | in | 20 uA into the cell | the only bias current |
| clk | in | 25 MHz, 0 to vdd | low: p1 (sample, reset); high: p2 (amplify) |
| en | in | logic, vdd | high: run; low: power-down |
| rst_n | in | logic, vdd, asynchronous | low: power-down and reset of the logic |
| ready | out | logic, vdd | high: samples are valid |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C | one supply for the analog blocks and the logic |

## Block diagram

One half shown; the circuit is fully differential.

```
 vin  -TG(p1)-+- Cs -+
 vref -TG(p2)-+      |
 vin  -TG(p1)-+- Cf -+- sum -+-[main PMOS pair]- fold -+- NMOS cascode - X -[M2]-+- vout -- 0.5 pF
 vout -TG(p2)-+      |       |                  ^      |  Rx/2 - mid - Rx/2      |  M3 on vbp3
 vicm -NMOS(p1e)-----+       |                  |      +-- Cc + Rz (Miller) -----+
                             +-[FF pair, Rs]- fd - C2 - gi -[injection pair, own tail]
                                           (p1: fd+ to fd-)  (p1: gi+ to gi-; R2 to vbi;
                                                              hold: R2 shorted)
 vout+/- -[cmfb: SC sense, p1c refresh (+90 fF in hold)]- vctl - NMOS - PMOS diode - fc loads
 ibias 20 uA -[bias, pd]- tails, folding sources, cascode biases, vbp3, vbi, vcmref
 clk -[clkgen]- p1 p1e p2 (held in p1 by hold), p1c p2c (free), ck1
 ck1, en, rst_n -[todra_ctrl]- pd, hold, ready
```

| cell | contents |
|---|---|
| `todra_core` | the drawn cell: `todra_fc` (main pair, folding sources, cascodes, loads, Rx), `todra_out` (M2, M3, Cc, Rz), `todra_ff` (feedforward pair, C2, R2, injection pair, p1 and hold switches) |
| `todra_bias` | 20 uA into a cascoded NMOS diode; tails, folding sources, cascode biases, vbp3, vbi, vcmref; pd takes its input current to ground |
| `todra_cmfb` | switched-capacitor CMFB onto the fc loads, with a larger refresh in hold |
| `todra_sc` | Cs = Cf = 0.5 pF (cmim), TGs and p1e NMOS |
| `todra_clkgen` | non-overlapping clocks from the kit's standard cells, signal phases gated by hold |
| `todra_ctrl` | power-down, hold and ready, synthesised onto the kit's standard cells (`doc/todra_ctrl.md`) |

## Operation

In p1 the input is sampled on Cs and Cf, the amplifier's outputs and its X nodes are
shorted, and the feedforward path's fd and gi nodes are reset. In p2 Cf is flipped around
the amplifier and Cs is driven by the reference, so the output is 2 vin - vref
(differential). The output is read at the end of p2, 19 ns after the p2 edge.

With rst_n or en low, `todra_ctrl` holds pd, which stops every current of the bias, and
with it the amplifier. The clock generator keeps running (43 uA at tt). On enable the logic
releases pd and keeps hold for 12 clocks: the signal switches stay in p1, R2 is shorted so
the injection gates start at vbi, and the CMFB refreshes with 90 fF more a side, so the
output common mode is back within the hold. ready rises two clocks after hold falls.

| event | clocks of ck1 (rising at the start of p1) |
|---|---|
| en high to pd low | 3 edges (two synchronisers, then pd) |
| rst_n released, with en high, to pd low | 5 edges (reset synchroniser, then as en) |
| pd low to hold low | 12 |
| hold low to ready high | 2 |
| en low to pd, hold high and ready low | 3 edges, all three on the same edge |
| rst_n low to pd, hold high and ready low | none (asynchronous) |

## Electrical characteristics

RESULTS

## Curves

![0.8 Vppd step at each corner, feedforward pair on and off](plot_settle.png)

*The rising 0.8 Vppd step of the `settle` bench at each corner, extracted core, with the
feedforward pair on (solid) and off (dashed); below, the error against the final value
read 10 us later, with the 0.8 mV band. Drawn by `tools/plots.py` (`make plots`) from the
files that `settle` writes, RUN.*

![Loop gain of the gain-of-2 stage](plot_loop.png)

*Loop gain T of the gain-of-2 stage held in p2 (Tian's double injection, `loop` bench),
extracted core, feedforward pair on (solid) and off (dashed). Drawn by `tools/plots.py`
from the files that `loop` writes, RUN.*

![Input-referred noise density](plot_noise.png)

*Input-referred noise density of the amplifier held in p2 (`noise` bench, .noise),
extracted core; the cross marks the specification's 15 nV/rtHz at 1 MHz. Drawn by
`tools/plots.py` from the files that `noise` writes, RUN.*

![todra_core layout](todra_core_layout.png)

*`todra_core`, 497.8 x 533.1 um, drawn by `layout/todra_core.py` (`make layout-png`).*

## Departure from the single-pole behavioural form

The technique comes from J. Yan and R. L. Geiger, "Fast-Settling Amplifier Design Using
Feedforward Compensation Technique" (section "Fast settling amplifier architecture"). There
the main amplifier is a single pole A0/(1 + s/wp1), the feedforward path an independent
second-order bandpass with H0, w0 and Q, and with H0 = A0 sqrt(1 - 4Q^2) and
w0 = 2Q wp1/(1 - sqrt(1 - 4Q^2)) both zeros land on wp1 and on the bandpass's lower pole,
which leaves one pole. TODRA departs from that form in four ways.

- The bandpass's lower pole is the main path's own wp1. The injection pair's current
  enters the fold nodes, where the main pair's current goes, and X integrates both on Cc,
  so H(s) = A(s) G s tau2/(1 + s tau2). Its w0 and Q follow from wp1 and tau2 = R2 (C2 +
  Cgi), Q stays below 0.5 for every G, and the two conditions of the paper reduce to one:
  tau2 (1 + G) wp1 = 1. The lower pole tracks by construction.
- The doublet drifts over the corners. wp1 is set by Rx, Cc and the output stage's gain,
  the upper corner by R2 and C2, and G by gm ratios, so the product tau2 (1 + G) wp1 reads
  MODELTAU (model bench) and G reads MODELG, not 1 and 1 to 2. The zero then misses wp1,
  which leaves a slow residue of a few tens of microvolts for our beta and A0, inside the
  0.8 mV band.
- Slewing comes first. The 0.8 Vppd step drives the fold nodes out of their linear range
  for SLEW ns of the settling time at the slowest corner (`settle.slew_ns`); the
  feedforward path's advantage applies to the linear part that follows.
- The output pole remains. The amplifier has two stages with Miller compensation, and the
  output pole near 2.5 times the crossover (with the Miller zero of Rz) sets the phase
  margin of PMRANGE, not the paper's 90 deg.

The model in `model/` carries all four: a two-stage main path with its output pole and
Miller zero, the bandpass with wp1 as its lower pole, a tanh limit of the fold-node
drive, and fitted parameters at each corner.

## Open items

MISSES
