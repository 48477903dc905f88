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

Every row of the specification and the project's own rows, worst over the four corners,
with the amplifier core extracted and on its schematic. Mismatch rows are fixed-seed runs
at tt (10 samples for settling, 30 for offset). Stretch rows are reported as measured and
gate nothing. The table was printed by `tools/results_table.py`.

| row | limit | extracted core: worst (corner) | schematic: worst (corner) | unit | status |
|---|---|---|---|---|---|
| core_phase_margin | at least 55 | 65.243 (ss_cold) | loop bench of the core configuration | deg | met |
| function_tt | at most 1 | 0.13165 (tt) | 0.12102 (tt) | % | met |
| function | at most 1 | 0.18927 (ss_cold) | 0.18823 (ss_cold) | % | met |
| settling | at most 15 | 7.76 (ss_hot) | 9.6565 (ss_hot) | ns | met |
| settling_mismatch | at most 15 | 7.61 (tt sample 3) | 7.0536 (tt sample 4) | ns | met |
| settling_10ns | at most 10 | 7.76 (ss_hot) | 9.6565 (ss_hot) | ns | met (stretch) |
| dc_gain | at least 66 | 67.283 (ss_hot) | 67.279 (ss_hot) | dB | met |
| dc_gain_swing | at least 60 | 62.951 (ss_hot) | 62.947 (ss_hot) | dB | met |
| phase_margin | at least 55 | 65.02 (ss_cold) | 64.469 (ss_cold) | deg | met |
| cm_phase_margin | at least 50 | 62.392 (ff_cold) | 60.173 (ff_cold) | deg | met |
| noise | at most 15 | 18.445 (ss_hot) | 18.942 (ss_hot) | nV/rtHz | missed, pending |
| power | at most 10 | 3.0305 (tt) | 3.0296 (tt) | mW | met |
| offset_sigma | at most 2 | 1.2443 (tt, sigma of 30 samples) | 1.0643 (tt, sigma of 30 samples) | mV | met (stretch) |
| startup | at most 1000 | 799.7 (tt) | 799.7 (tt) | ns | met |
| model_robustness | at most 20 | 9.7642 (ss_hot) | not run | ns | met |
| model_agreement | at most 15 | 21.829 (tt) | not run | % | missed, pending |
| logic_bench | at most 0 | 0 (tt) | not run | count | met |
| logic_reset | at most 0 | 0 (tt) | not run | count | met |
| flow_violations | at most 0 | 0 (tt) | not run | count | met |
| flow_setup_slack | at least 0 | 9.6302 (tt) | not run | ns | met |
| flow_hold_slack | at least 0 | 0.2086 (tt) | not run | ns | met |
| stage_memory | at most 0.1 | 0.0284 (ss_cold) | 0.033063 (ss_hot) | % | met |
| ff_offset_settling | at most 15 | 8.3369 (ss_hot) | 10.2 (ss_hot) | ns | met |
| power_corners | at most 10 | 3.4876 (ff_cold) | 3.4867 (ff_cold) | mW | met |
| feedback_switch | at most 900 | 539.52 (ss_cold) | 539.52 (ss_cold) | ohm | met (stretch) |
| clock_gap | at most 0.8 | 0.858 (ss_cold) | 0.858 (ss_cold) | ns | missed (stretch) |
| ff_speedup | at least 1.5 | 1.1288 (ss_cold) | 0.98329 (ss_cold) | ratio | missed, pending |
| ff_crossover | at least 1 | 1.4249 (ss_hot) | 1.4342 (ss_hot) | ratio | met |
| clocked_settling | at most 15 | 14.67 (ss_cold) | 14.89 (ss_cold) | ns | met |
| ready_order | at least 0 | 40.61 (ff_cold) | 40.61 (ff_cold) | ns | met |

Runs: extracted, `signoff run` of signoff/core.toml and signoff/todra.toml in the clean-clone CI run of commit 8af8913 (26 min 50 s on 8 cores, nothing else running). Schematic, `signoff sim signoff/todra.toml` of every deck bench with `--schematic`, mismatch samples included, at commit 1781820, four runs at a time while four `stage` runs of the extracted core shared the machine. There cmloop at ff_cold stopped in its .ac operating point; the cm_phase_margin row and cmloop's schematic figures come from `signoff sim signoff/todra.toml cmloop --schematic` at the four corners with rshunt = 1e11 ohm, as in commit 8af8913 (`doc/failures.md`). Commit 1781820 differs from 8af8913 only in cmloop's rshunt, in tools whose output is unchanged and in documents. The command benches (model, logic, flow) were not run on the schematic. With the control logic's devices out of the held decks, the fixed-seed mismatch samples are not the same draws as before, so settling_mismatch and offset_sigma moved (offset sigma 1.02 mV on the previous 30 samples, 1.24 mV now); the seeds are unchanged.

Figures that explain the rows, extracted core, from the same run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 6.47 | 14.67 | 7.55 | 5.3 |
| sample-to-sample memory after 250-period holds, % of 0.8 V (`stage.memory_pct`) | 0.008025 | 0.0284 | 0.0194 | 0.0038375 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 7.53583 | 7.48767 | 7.76 | 6.23057 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 14.1787 | 8.45211 | 16.8792 | 11.4428 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 7.60837 | 7.49958 | 8.33685 | 6.27786 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 10.2037 | 11.9389 | 7.59014 | 11.0302 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 125.686 | 192.156 | 79.3463 | 173.589 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 3.46444 | 3.16972 | 4.44023 | 2.77861 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 1.8815 | 1.1288 | 2.18097 | 1.83656 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 91.6651 | 114.61 | 85.8202 | 93.6879 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 19.6467 | 26.8193 | 17.9035 | 20.8411 |
| phase margin, deg (`loop.pm_deg`) | 70.312 | 65.0197 | 73.2877 | 69.2187 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 81.9102 | 90.6691 | 65.9256 | 105.829 |
| feedback factor in p2, measured (`loop.beta`) | 0.309647 | 0.323556 | 0.318334 | 0.292994 |
| first-stage gain, dB (`dcgain.a1_db`) | 43.9192 | 44.7772 | 41.9522 | 45.518 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.768 | 26.7878 | 25.3305 | 28.1108 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 489.382 | 286.466 | 351.96 | 628.102 |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 128.154 | 151.192 | 93.9376 | 167.355 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -1.2987 | 7.0167 | 1.0723 | -1.6543 |
| first correct sample after en rises, following 2 us of power-down, ns (`startup.t_en_ns`) | 629.5 | 629.5 | 629.5 | 629.5 |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | 40.734 | 40.956 | 40.943 | 40.6097 |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | 43.8908 | 39.7177 | 44.8315 | 44.3812 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 10.8703 | 9.15686 | 13.3273 | 9.03474 |

## Curves

![0.8 Vppd step at each corner, feedforward pair on and off](plot_settle.png)

*The rising 0.8 Vppd step of the `settle` bench at each corner, extracted core, with the
feedforward pair on (solid) and off (dashed); below, the error against the final value
read 10 us later, with the 0.8 mV band. Drawn by `tools/plots.py` (`make plots`) from the
files that `settle` writes, clean-clone CI run of commit 8af8913.*

![Loop gain of the gain-of-2 stage](plot_loop.png)

*Loop gain T of the gain-of-2 stage held in p2 (Tian's double injection, `loop` bench),
extracted core, feedforward pair on (solid) and off (dashed). Drawn by `tools/plots.py`
from the files that `loop` writes, clean-clone CI run of commit 8af8913.*

![Input-referred noise density](plot_noise.png)

*Input-referred noise density of the amplifier held in p2 (`noise` bench, .noise),
extracted core; the cross marks the specification's 15 nV/rtHz at 1 MHz. Drawn by
`tools/plots.py` from the files that `noise` writes, clean-clone CI run of commit 8af8913.*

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
  0.75 to 0.97 over the corners and G 0.55 to 0.90 (model bench), not 1 and 1 to 2. The
  zero then misses wp1, and the slow residue that it leaves is 0.01 to 0.10 mV of the step
  (`residue_slow_mv`), inside the 0.8 mV band. The settling curves show it as the floor of
  0.1 to 0.25 mV that the error keeps until the final value is read, 10 us later.
- Slewing comes first. The 0.8 Vppd step reaches 90 % of its size only after 2.8 (ff_cold)
  to 4.4 ns (ss_hot) (`settle.slew_ns`), about half of the settling time, with the fold
  nodes out of their linear range. The feedforward path speeds only the linear part that
  follows, and at ss_cold, where the main path alone settles in 8.4 ns, it gains little
  (`ff_speedup` 1.12 there against 1.5, listed in `signoff/pending`).
- The output pole remains. The amplifier has two stages with Miller compensation, and the
  output pole near 2.5 times the crossover (with the Miller zero of Rz) sets a phase
  margin of 65 to 73 deg, not the paper's 90 deg, and bounds the crossover at 94 to
  167 MHz, where the paper's compensated amplifier is a single pole.

The model in `model/` carries all four: a two-stage main path with its output pole and
Miller zero, the bandpass with wp1 as its lower pole, a tanh limit of the fold-node
drive, and fitted parameters at each corner.

## Open items

These rows and budgets are not met. Each stands in `signoff/pending` with its figures,
and the first three with three recorded attempts in `doc/failures.md`.

- Input-referred noise at 1 MHz: 18.4 nV/rtHz at ss_hot and 15.6 at tt, against 15. On
  the schematic the feedforward path (its pair, loads, R2 and injection pair together)
  gives about half of the noise power, and the main pair, the folding sources and the PMOS
  loads share the rest:

  | contributor at 1 MHz, schematic, nV/rtHz | tt | ss_cold | ss_hot | ff_cold |
  |---|---|---|---|---|
  | total (`noise.vn_nv`) | 16.07 | 12.93 | 18.94 | 14.34 |
  | feedforward path (`vn_ff_nv`) | 11.53 | 9.46 | 12.41 | 10.96 |
  | of which R2 (`vn_r2_nv`) | 6.98 | 4.83 | 7.20 | 7.32 |
  | main pair (`vn_main_nv`) | 6.26 | 4.64 | 7.87 | 5.34 |
  | PMOS loads (`vn_load_nv`) | 7.50 | 5.56 | 9.69 | 6.05 |
  | folding sources (`vn_fold_nv`) | 5.20 | 3.88 | 6.53 | 4.34 |

  (`noise` bench, schematic, commit 1781820.)
- `ff_speedup` at ss_cold: 1.13 against 1.5. The feedforward path still shortens settling
  there, from 8.5 to 7.5 ns. A ratio of 1.5 needs the step within 5.6 ns, while slewing
  alone takes 3.2 ns and the rest needs a loop crossover near 300 MHz against 151 MHz, so
  the row is out of reach without a faster slew (`doc/failures.md`).
- Model against transistors: 21.8 % at tt, 18.0 % at ss_hot, 19.6 % at ff_cold, against
  15 %. The model has no recovery of the fold node after slewing.
- Stretch row `clock_gap`: 0.86 ns at ss_cold against 0.8 ns.
- Beyond the locked corners (`doc/crossings.md`, commit 3cefbc0), the DC gain at ff,
  1.08 V, 85 C reads 62.8 dB against 66. The NMOS cascode keeps 0.14 V from drain to
  source there; no size of the cascode-bias diode mends it without costing ss_hot its
  margin.
- CPU: the whole CI run takes 26 min 50 s on 8 cores, inside its 30-minute aim, but about
  184 CPU-minutes against the plan's 150, and `stage` (about 1200 s) and `startup` (about
  530 s) stay far above their per-run budgets of 300 and 60 s.
