# TODRA

TODRA is a fully differential, fast-settling residue amplifier for the 25 MS/s baseband
ADC of a direct-conversion receiver, on IHP SG13G2 sg13_lv devices (1.08 to 1.32 V,
-40 to 85 C). A folded-cascode Miller amplifier carries the DC gain, and a bandpass
feedforward path (a degenerated pair, a C2-R2 high-pass and a tailed injection pair) adds
its current at the fold nodes, so its bandpass shares the main path's dominant pole. The
amplifier runs in a flip-around gain-of-2 switched-capacitor stage, aimed at 0.1 % settling
of a 0.8 Vppd step within 15 ns with the core extracted.

The core (`todra_core`) is drawn by a script and passes DRC and LVS; every row of the
stage is judged with that core extracted. The control logic (`todra_ctrl`,
`doc/todra_ctrl.md`) runs the stage's power-down, hold and ready. The datasheet is
`doc/datasheet.md`. Every row not yet met is listed in `signoff/pending`.

## Block diagram

One half shown; the circuit is fully differential.

```
 vin  -TG(p1)-+- Cs -+
 vref -TG(p2)-+      |
 vin  -TG(p1)-+- Cf -+- sum -+-[main PMOS pair]- fold -+- NMOS cascode - X -[M2]-+- vout -- 0.5 pF
 vout -TG(p2)-+      |       |                  ^      |  Rx/2 - mid - Rx/2      |  M3 on vbp3
 vicm -NMOS(p1e)-----+       |                  |      +-- Cc + Rz (Miller) -----+
                             +-[FF pair, Rs]- fd - C2 - gi -[injection pair, own tail]
                                           (p1: fd+ to fd-)  (p1: gi+ to gi-; R2 to vbi)
 vout+/- -[cmfb: SC sense, p1 refresh]- vctl - NMOS (cascoded) - PMOS diode 1:1 - fc loads
 ibias 20 uA -[bias]- tails, folding sources, cascode biases, vbp3, vbi, vcmref
 clk -[clkgen]- p1 p1e p2 and inverses;  p1 also shorts vout+/- and X+/-
```

| cell | contents |
|---|---|
| `todra_bias` | 20 uA into a cascoded NMOS diode; mirrors for the three tails, the folding sources, cascode biases, vbp3 for M3, vbi (about 0.16 V) for the injection gates, vcmref for the CMFB |
| `todra_fc` | main PMOS pair (144/0.3 um, 90 uA a side), NMOS folding sources (240/3 um, 320 uA), NMOS cascodes, PMOS cascode loads (170 uA, set by the CMFB), Rx as two 1.2 Mohm rppd halves across X |
| `todra_out` | M2 (40/0.5 um, 660 uA), M3 on vbp3 (280/1.2 um), Cc = 1 pF (five cmim units a side), Rz about 0.65 kohm |
| `todra_ff` | feedforward PMOS pair on split tails with Rs = 1 kohm between its sources, NMOS loads with a 1.5 kohm CM sense (node fd), C2 = 5 pF a side (four cmim units), R2 = 227 kohm to vbi, injection PMOS pair (60 uA a side) on its own tail with its drains on the fold nodes, and the p1 switches across fd and across the injection gates |
| `todra_core` | fc, out, ff (instances only): the drawn cell |
| `todra_cmfb` | switched-capacitor CMFB, cascoded control device, 1:1 PMOS diode onto the fc loads; in hold 90 fF more on each refresh capacitor |
| `todra_sc` | Cs = Cf = 0.5 pF (cmim), sampling, reference and feedback TGs, p1e NMOS to vicm, reset TGs across vout and X |
| `todra_clkgen` | non-overlapping clock generator from the kit's standard cells, with rppd-cmim gap delays; signal phases held in p1 by hold, CMFB phases free |
| `todra_ctrl` | control logic (`rtl/todra_ctrl.sv`), synthesised onto the kit's standard cells (`doc/todra_ctrl.md`) |
| `todra_ota` | bias, core, cmfb (instances only) |
| `todra_analog` | clkgen, sc, ota (instances only): the stage's analog blocks |
| `todra_stage` | ctrl, analog (instances only) |

The p1 switches across fd and across the injection gates are a departure from the plan: the
kick at the sum nodes at each p2 start leaves an average on fd that follows the input, and
the C2-R2 high-pass would carry it into the following samples (`doc/design_review.rst`, D4).

## Ports of `todra_stage`

| port | direction | level | meaning |
|---|---|---|---|
| vinp, vinn | in | CM = vocm | signal, sampled in p1 |
| vrefp, vrefn | in | CM = vocm | drives Cs in p2 (gain -1 to the output) |
| voutp, voutn | out | CM = vocm | residue, valid at the end of p2 |
| vocm | in | vdd/2 | output common-mode reference |
| vicm | in | 0.30 V | amplifier input common mode |
| ibias | in | 20 uA into the cell | the only bias current |
| clk | in | 25 MHz, 0 to vdd | low: p1 (sample, reset); high: p2 (amplify) |
| en | in | logic | high: run; low: power-down |
| rst_n | in | logic, asynchronous | low: power-down and reset of the logic |
| ready | out | logic | high: samples are valid |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Layout

`layout/todra_core.py` draws `todra_core` from the kit's PCells, reading every device and
size from the three cell files: the main, feedforward and injection pairs as 2-D common
centroids with dummies, the resistors as interdigitated segments with dummies, Cc and C2 as
common-centroid cmim arrays with dummies, substrate and well ties in every row, and every
port labelled on Metal2. The feedforward path sits in one stack around C2 to keep fd and
the injection gates short, differential halves never take neighbouring tracks, and the p1
clock takes no track beside a signal net.

![todra_core layout](doc/todra_core_layout.png)

*`doc/todra_core_layout.png`, written by `make layout-png` (the same script).*

The core is simulated from Magic's C-only extraction, reduced by
`tools/reduce_extracted.py`: the fingers of each device are merged back into one
multi-finger device named after its schematic instance, and pieces of metal and poly that
reach no device are eliminated by the star-mesh transform. On the `loop` bench at tt the
reduced netlist gave the same phase margin and crossover as the netlist as extracted
(67.315 deg and 128.79 MHz in both) at a tenth of the CPU time (`doc/failures.md`).

The layout script prints `ntie_max_um = 15.901` (largest distance from an N+ area outside
the n-wells to a substrate tie, against 20 um) and `wide_space_min_um = 0.410` (least space
beside a wide metal line); the core is 497.8 x 533.1 um (clean-clone run of commit 5c9123c).

## Results

The table gives the worst figure over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C),
ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with the core extracted and on its
schematic, from the runs named below the table. Mismatch rows use fixed seeds at tt. Every
row of `signoff/todra.toml` simulates the extracted core; the schematic column comes from
the same benches with `--schematic`. The tables were printed by `tools/results_table.py`.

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

Further figures, extracted core:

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
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | none | none | none | none |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | none | none | none | none |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | none | none | none | none |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | none | none | none | none |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | none | none | none | none |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 128.154 | 151.192 | 93.9376 | 167.355 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -1.2987 | 7.0167 | 1.0723 | -1.6543 |
| first correct sample after en rises, following 2 us of power-down, ns (`startup.t_en_ns`) | 629.5 | 629.5 | 629.5 | 629.5 |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | 40.734 | 40.956 | 40.943 | 40.6097 |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | 43.8908 | 39.7177 | 44.8315 | 44.3812 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 10.8703 | 9.15686 | 13.3273 | 9.03474 |

Further figures, schematic:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 4.41 | 14.89 | 7.18 | 3.11 |
| sample-to-sample memory after 250-period holds, % of 0.8 V (`stage.memory_pct`) | 0.0001 | 0.0242625 | 0.0330625 | 8.75E-05 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 6.04873 | 8.86477 | 9.65654 | 4.20259 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 14.0476 | 8.71666 | 16.6261 | 11.375 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 6.43 | 8.90356 | 10.2 | 4.24457 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 10.2039 | 11.939 | 7.59025 | 11.0304 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 125.688 | 192.156 | 79.3468 | 173.592 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 3.5211 | 3.20601 | 4.51692 | 2.82941 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 2.3224 | 0.983292 | 1.72174 | 2.70665 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 104.4 | 120.183 | 96.5938 | 105.824 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 18.8287 | 25.603 | 17.9993 | 19.6816 |
| phase margin, deg (`loop.pm_deg`) | 70.374 | 64.469 | 73.2661 | 68.8776 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 79.7568 | 88.1894 | 64.5819 | 102.286 |
| feedback factor in p2, measured (`loop.beta`) | 0.296407 | 0.310759 | 0.306528 | 0.278283 |
| first-stage gain, dB (`dcgain.a1_db`) | 43.9137 | 44.7724 | 41.9485 | 45.5105 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.7685 | 26.7878 | 25.3305 | 28.1114 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 489.224 | 286.43 | 351.884 | 627.828 |
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | 6.25646 | 4.63502 | 7.87108 | 5.34316 |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | 11.5291 | 9.45992 | 12.4145 | 10.961 |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | 6.975 | 4.83135 | 7.19795 | 7.3204 |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | 5.20052 | 3.8786 | 6.52518 | 4.33997 |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | 7.5048 | 5.55665 | 9.69301 | 6.0524 |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 127.573 | 152.097 | 92.6246 | 166.483 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -1.3341 | 7.0105 | 1.0587 | -1.6664 |
| first correct sample after en rises, following 2 us of power-down, ns (`startup.t_en_ns`) | 629.5 | 629.5 | 629.5 | 629.5 |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | 40.734 | 40.956 | 40.943 | 40.6097 |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | 44.0672 | 39.873 | 45.0423 | 44.559 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 11.1257 | 9.3113 | 13.6073 | 9.29152 |

The plan's first-cut targets, from the schematic run (the tail current and gm3/gm2 are
printed by dcgain on the schematic only):

| first-cut target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| A0 >= 2400 at tt (V/V) | 3421 | 3785 | 2312 | 4798 |
| GBW near 200 MHz, estimated as fc A0 / T0 (MHz) | 540.6 | 584.4 | 365.1 | 781.3 |
| input pair's tail >= 150 uA (uA) | 183.5 | 171 | 179.4 | 188.1 |
| gm3/gm2 <= 1.3 | 0.8774 | 0.8566 | 0.9299 | 0.8281 |
| power <= 5 mW (mW) | 3.03 | 2.653 | 2.632 | 3.487 |

CPU seconds of one ngspice thread (the model: its own count, `cpu_s`) in the clean-clone
CI run of commit 8af8913, eight runs at a time; the budgets are the plan's. The held
benches leave the control logic out and `stage` runs it as XSPICE primitives
(`doc/failures.md`, "Benches three times slower with the control logic"); `stage` is
allowed 45 minutes in `signoff/todra.toml`. The whole CI run took 26 min 50 s against
the aim of 30, with about 184 CPU-minutes of simulation against the plan's 150.

| bench | CPU at tt, s | largest over its runs, s | runs | budget, s |
|---|---|---|---|---|
| stage | 1179 | 1212 | 4 | 300 |
| settle | 64 | 68 | 14 | 120 |
| ffoffset | 85 | 88 | 4 | 60 |
| dcgain | 38 | 44 | 4 | 60 |
| loop | 33 | 36 | 4 | 60 |
| cmloop | 60 | 63 | 4 | 60 |
| noise | 35 | 36 | 4 | 60 |
| power | 121 | 121 | 4 | 60 |
| startup | 526 | 531 | 4 | 60 |
| offset | 35 | 38 | 30 | 60 |
| switch | 0.0025 | 0.0031 | 4 | 60 |
| clkgen | 19 | 20 | 4 | 60 |
| model | 64 | 67 | 4 | 60 |

The rows still missed are listed in `signoff/pending` with their reasons and attempts:
noise (18.4 nV/rtHz at ss_hot against 15), the own row `ff_speedup` at ss_cold (1.13
against 1.5, which `doc/failures.md` shows to be out of reach without halving the slewing
time) and the model's agreement (21.8 % at tt against 15). The crossings run
(`doc/crossings.md`, commit 3cefbc0) misses the DC gain at ff, 1.08 V, 85 C (62.8 dB).
The clock generator's gaps (stretch row `clock_gap`) are as in the first circuit.

How the design departs from the plan: the p1 switches across fd and the injection gates
(D4), a feedforward gain G near 0.75 instead of 1 to 2 (D5), the gated clock phases (D6)
and the CMFB's hold refresh (D9), all in `doc/design_review.rst`.

## Behavioural model

`model/` holds the BPFF equations (`equations.py`), the loop fits (`fit.py`), the large-signal
loop and its predictions (`stage.py`) and the settling extractor (`settling.py`). The
command bench `model` (`python3 -m model.bench`) runs its own decks (`model/decks/`) on the
extracted core at signoff's corner. The held p2 loop gain with the feedforward pair on and
off (Tian's double injection) gives A0, wp1, the output path (wp2, the Miller zero wz and
the pole wp3) and, with the main path held, the bandpass H0, w0, Q and the path's own high
pole. The rising 0.8 Vppd step of `settle` gives the transistors' settling and the slope from
10 to 60 % of the step, to which the model's limit of the fold-node drive (u = umax tanh(g/umax))
is fitted. The model then predicts 0.1 % settling, the six cases with H0, w0 or Q moved by
10 % alone, the slow residue and sample-to-sample memory left at the end of p2, and the
stage noise (an estimate: the p2 `.noise` density at 1 MHz over the loop's noise bandwidth,
plus kT/C of Cs + Cf).

| figure (model bench, extracted core) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling, worst of the +-10 % cases, ns (`t01_pm10_ns`) | 6.167 | 8.062 | 9.764 | 6.678 |
| 0.1 % settling, model, ns (`t01_model_ns`) | 5.891 | 7.992 | 9.134 | 5.008 |
| 0.1 % settling, transistors, ns (`t01_tran_ns`) | 7.536 | 7.488 | 7.739 | 6.231 |
| model against transistors, % (`agree_pct`) | 21.83 | 6.733 | 18.03 | 19.62 |
| A0, dB (`a0_db`) | 69.1 | 70.21 | 65.96 | 71.87 |
| fp1, kHz (`fp1_khz`) | 87.99 | 80.83 | 98.34 | 86.38 |
| H0 (`h0`) | 715.1 | 1062 | 450.6 | 918.1 |
| f0, kHz (`f0_khz`) | 118.2 | 100 | 112.6 | 130.3 |
| Q (`q`) | 0.4627 | 0.4526 | 0.4677 | 0.4534 |
| G (`g`) | 0.7277 | 0.8961 | 0.5554 | 0.7782 |
| tau2 (1 + G) wp1 (`doublet_ratio`) | 0.8636 | 0.9735 | 0.9388 | 0.7522 |
| slow residue of the doublet, mV (`residue_slow_mv`) | 0.07153 | 0.01067 | 0.04981 | 0.09697 |
| phase margin, transistors, deg (`pm_tran_deg`) | 70.31 | 65.02 | 73.29 | 69.22 |
| phase margin, model, deg (`pm_model_deg`) | 70.94 | 65.85 | 73.8 | 69.91 |
| memory at the end of p2 without the p1 reset, % (`memory_pct`) | 0.03138 | 0.02609 | 0.01576 | 0.0415 |
| amplifier noise at 1 MHz, nV/rtHz (`vn_nv`) | 15.57 | 12.62 | 18.44 | 13.76 |
| stage noise estimate, uV rms (`noise_stage_uv`) | 369.9 | 314.3 | 366.7 | 391.6 |
| CPU of the bench, s (`cpu_s`) | 63.95 | 63.24 | 64.72 | 66.66 |

The table is from the model bench in the clean-clone CI run of commit 8af8913, printed by
`tools/results_table.py`.

The model misses the specification's 15 % agreement at tt, ss_hot and ff_cold: it has no
recovery of the fold node after slewing (`doc/failures.md`, "Model against transistors").
With R2 at a tenth of its length (`tests/faults/r2_short.patch`, applied to a scratch copy
and extracted) the worst case reads 394 ns (tt), 469 ns (ss_cold), 397 ns (ss_hot) and
339 ns (ff_cold), so `model_robustness` catches it at every corner, and the model follows
the transistors' slow tail within 2 to 13 %. `make model-test` runs the model's tests; `make test` runs them first.

## Running

On a fresh machine of this project's kind (the kit, ngspice 45 and `signoff` come with it):

```
make test       # what CI runs: the model's tests, layout, extraction, the logic's two netlists,
                # signoff run on signoff/core.toml and signoff/todra.toml, then signoff/pending
make layout     # build/layout/todra_core.gds; the script prints ntie_max_um and wide_space_min_um
make extract    # layout, Magic's extraction (layout/extract.toml) and its reduction
make core-check # DRC and LVS of the core alone
make schematic  # every bench on the core's schematic, for the side-by-side table
make crossings  # each block's shortest bench at six crossings beyond the locked corners,
                # three at a time, outside CI; writes doc/crossings.md
make bench-NAME CORNER=ss_hot   # one bench at one corner, extracted core (after make extract)
make logic      # the control logic's testbench and reset test (Icarus)
make flow       # the stock OpenROAD flow on todra_ctrl, timed at slow and fast
make plots      # the datasheet's curves from the last make test (needs matplotlib)
```

The project needs the sign-off command `signoff`, which is part of the machine and not of
this repository. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means
that every failure is on the pending list.

## Benches

Each bench is a plain ngspice deck under `benches/` that prints its figures as `name =
value`, and prints no figure when a measure finds nothing. The stage's harness
(`benches/harness.inc`: supply, references, vocm, vicm, the 20 uA bias current through 10
Mohm and 1 pF, the 50 ohm clock source with 100 ps edges, the inputs' 50 ohm and the next
stage's 0.5 pF per side) is included by every deck that needs it. The core's inner nets are
probed under both of their names (`xcore.xff.fdn` in the schematic, `xcore.xff_fdn` in the
extracted netlist). Every bench runs at the four corners; `settle` also runs 10 fixed-seed
mismatch samples and `offset` 30, at tt. The harness releases rst_n 20 ns after the supply
ramp and drives en, which `startup` takes low for 2 us. `startup` and `power` simulate
`todra_stage` with the logic as the kit's transistor cells. `stage` writes out its two
instances with the logic as XSPICE digital primitives of the same synthesised netlist
(`tools/netlist_to_xspice.py`), the kit's inverters driving pd and hold, which took 1129 s
of CPU at tt against 1941 s with the logic as transistors (`doc/failures.md`). The held
benches (`settle`, `ffoffset`, `offset`, `dcgain`, `loop`, `cmloop`, `noise` and the model's
decks) simulate `todra_analog` with the logic's running state from `benches/logic_held.inc`:
pd and hold low through 2 kohm, and ck1 loaded by the flip-flops' 31 fF of clock pins. With
the logic's cells in these decks each took about three times the CPU, and their operating
points could find the latches in power-down (`doc/failures.md`).

| bench | what it runs | figures |
|---|---|---|
| `stage` | the clocked stage from the supply ramp, the logic as XSPICE primitives: +0.2 V held 250 periods (10 us), -0.2 V 250 periods, +0.2 V, then 16 levels over +-0.2 V | `err_pct`, `memory_pct`, `t01_clocked_ns` |
| `settle` | held in p2 from the held DC state, a 0.8 Vppd reference step each way with the final value 10 us on (at least 5/wp1 at every corner); the rising step again with the feedforward pair off | `t01_ns`, `t01_noff_ns`, `ff_speedup`, `slew_ns`, `slew_p_ns`, `slew_n_ns`, `fd_exc_mv`, `cm_exc_mv` |
| `ffoffset` | as `settle`, with 8.4 mV forced at one feedforward device (its threshold), each sign | `t01_ns`, `ff_split_mv`, `ff_vsd_min_mv` |
| `dcgain` | held in p2, the sum nodes servoed through 1e16 H so the amplifier runs open at DC; vod at 0 and +-0.5 V | `a0_db`, `a1v_db`, `a1_db`, `a2_db`, `vsd_tail_mv`, `vsd_fftail_mv`, `vsd_itail_mv` |
| `loop` | held in p2, Tian's double injection between the network's sum nodes and the pairs' gates, with the feedforward pair on and off | `pm_deg`, `fc_mhz`, `t0_db`, `beta`, `fc_noff_mhz`, `fc_ratio` |
| `cmloop` | a +10 mV vocm step while clocked; then held in p2, double injection at the CMFB's mirror node | `pm_deg`, `cm_step_sign`, `cm_gain` |
| `noise` | .noise held in p2, referred to the input; the groups of contributors on the schematic | `vn_nv` (1 MHz), `vn_100k_nv`, `vn_10m_nv`, `vn_main_nv`, `vn_ff_nv`, `vn_r2_nv`, `vn_fold_nv`, `vn_load_nv` |
| `power` | the clocked stage with a +-0.4 V output swing each period, from the operating point | `p_mw` |
| `startup` | from the supply ramp to a correct sample with the output CM within 10 mV; en low for 2 us, then again to a correct sample; ready against both | `t_ns`, `t_en_ns`, `ready_ns`, `ready_en_ns`, `ready_margin_ns`, `cm_err_mv`, `idd_pd_ua` |
| `offset` | zero input, clocked; vod over the stage gain | `vos_mv` |
| `switch` | the TGs of `todra_sc` at mid-rail, and Cs | `ron_fb_ohm`, `ron_in_ohm`, `ron_rst_ohm` |
| `clkgen` | the clock generator alone, its outputs loaded by 0.5 pF of switch gates | `gap12_max_ns`, `gap21_max_ns`, `early_max_ns` |
| `model` | command (`python3 -m model.bench`): its own decks, the fit and the model's prediction at the corner | `t01_pm10_ns`, `agree_pct`, `t01_model_ns`, `t01_tran_ns` |
| `logic` | command (`tests/logic.sh`), no corner: Icarus testbench and reset test, RTL and gate level | `failures`, `unknown_outputs` |
| `flow` | command (`flow/run_flow.sh`), no corner: the stock OpenROAD flow on `todra_ctrl`, timed at slow and fast | `violations`, `setup_slack_ns`, `hold_slack_ns` |

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise row is the held-phase `.noise` estimate; the stage's kT/C noise is left to the model.

## Documents

- `doc/datasheet.md`: the stage as a product, its ports, sequence, figures and curves.
- `doc/todra_ctrl.md`: the control logic, its verification and its layout.
- `doc/design_review.rst`: the review cases of the plan, their fixes and the runs that
  cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: the crossings run, generated by `make crossings`
  (`crossings/crossings.toml` names the six corners).
- References: J. Yan and R. L. Geiger, "Fast-Settling Amplifier Design Using Feedforward
  Compensation Technique" (the bandpass feedforward conditions, Section "Fast settling
  amplifier architecture"); J. Yan, K.-C. Tiew and R. L. Geiger, "Open Loop Pole Location
  Bounds for Partial Positive Feedback Gain Enhancement Operational Amplifiers" (not used
  on node X).
