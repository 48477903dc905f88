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
| core_phase_margin | at least 55 | 65.498 (ss_cold) | loop bench of the core configuration | deg | met |
| function_tt | at most 1 | 0.13151 (tt) | not run | % | met |
| function | at most 1 | 0.19942 (ss_cold) | not run | % | met |
| settling | at most 15 | 7.76 (ss_hot) | 9.6608 (ss_hot) | ns | met |
| settling_mismatch | at most 15 | 7.62 (tt sample 2) | not run | ns | met |
| settling_10ns | at most 10 | 7.76 (ss_hot) | 9.6608 (ss_hot) | ns | met (stretch) |
| dc_gain | at least 66 | 67.279 (ss_hot) (dcgain at 008fb8d) | none | dB | met |
| dc_gain_swing | at least 60 | 62.945 (ss_hot) (dcgain at 008fb8d) | none | dB | met |
| phase_margin | at least 55 | 65.04 (ss_cold) | none | deg | met |
| cm_phase_margin | at least 50 | 62.393 (ff_cold) | 60.174 (ff_cold) | deg | met |
| noise | at most 15 | 18.463 (ss_hot) | 18.964 (ss_hot) | nV/rtHz | missed, pending |
| power | at most 10 | 3.0305 (tt) | 3.0296 (tt) | mW | met |
| offset_sigma | at most 2 | 1.0208 (tt, sigma of 30 samples) | not run | mV | met (stretch) |
| startup | at most 1000 | 799.7 (tt) | not run | ns | met |
| model_robustness | at most 20 | 9.7865 (ss_hot) | not run | ns | met |
| model_agreement | at most 15 | 22.073 (tt) | not run | % | missed, pending |
| logic_bench | at most 0 | 0 (tt) | not run | count | met |
| logic_reset | at most 0 | 0 (tt) | not run | count | met |
| flow_violations | at most 0 | 0 (tt) | not run | count | met |
| flow_setup_slack | at least 0 | 9.6302 (tt) | not run | ns | met |
| flow_hold_slack | at least 0 | 0.2086 (tt) | not run | ns | met |
| stage_memory | at most 0.1 | 0.034612 (ss_cold) | not run | % | met |
| ff_offset_settling | at most 15 | 8.8696 (ss_cold) | not run | ns | met |
| power_corners | at most 10 | 3.4876 (ff_cold) | 3.4867 (ff_cold) | mW | met |
| feedback_switch | at most 900 | 539.52 (ss_cold) | 539.52 (ss_cold) | ohm | met (stretch) |
| clock_gap | at most 0.8 | 0.858 (ss_cold) | 0.858 (ss_cold) | ns | missed (stretch) |
| ff_speedup | at least 1.5 | 1.1219 (ss_cold) | 0.99736 (ss_cold) | ratio | missed, pending |
| ff_crossover | at least 1 | 1.4232 (ss_hot) | none | ratio | met |
| clocked_settling | at most 15 | 14.56 (ss_cold) | not run | ns | met |
| ready_order | at least 0 | 40.61 (ff_cold) | not run | ns | met |

Runs: extracted, `signoff run` of signoff/core.toml and signoff/todra.toml in the clean-clone CI run of commit e06abaa (69 min on 8 cores, two processes of the schematic run sharing them for 48 min), except the rows dc_gain and dc_gain_swing, whose transient stopped there at tt and ss_cold: they come from `signoff sim signoff/todra.toml dcgain` at commit 008fb8d, where dcgain takes rshunt = 1e11 ohm (`doc/failures.md`). Schematic, `signoff sim signoff/todra.toml` of the benches settle, dcgain, loop, cmloop, noise, power, clkgen and switch with `--schematic --samples 0` at commit e06abaa (a none there: loop and dcgain stopped at ss_cold, `transient_convergence`). The benches stage, ffoffset, startup and offset, the mismatch samples and the command benches were not run on the schematic after the control logic came in (CPU time); the schematic figures before it are in the README of commit 29acf54.

Further figures, extracted core:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 6.46 | 14.56 | 7.58 | 5.3 |
| sample-to-sample memory after 250-period holds, % of 0.8 V (`stage.memory_pct`) | 0.0068 | 0.0346125 | 0.0173875 | 0.0056625 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 7.53519 | 7.48799 | 7.76 | 6.23082 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 14.1789 | 8.40066 | 16.8789 | 11.4435 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 7.6026 | 8.8696 | 8.34769 | 6.27676 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 10.2017 | 11.9387 | 7.58745 | 11.0287 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 125.477 | 192.077 | 79.2943 | 173.071 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 3.4652 | 3.16998 | 4.44096 | 2.77903 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 1.88169 | 1.12188 | 2.17942 | 1.8366 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 91.638 | 114.618 | 85.8101 | 93.6309 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 19.6377 | 26.8234 | 17.9039 | 20.8274 |
| phase margin, deg (`loop.pm_deg`) | 70.3489 | 65.0403 | 73.3305 | 69.2324 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 81.9062 | 90.6854 | 65.9253 | 105.819 |
| feedback factor in p2, measured (`loop.beta`) | 0.30961 | 0.323548 | 0.318262 | 0.292982 |
| first-stage gain, dB (`dcgain.a1_db`) | 43.918 | 44.7759 | 41.9504 | 45.5167 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.7614 | 26.7868 | 25.3292 | 28.1035 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 489.67 | 286.746 | 352.16 | 628.124 |
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | none | none | none | none |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | none | none | none | none |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | none | none | none | none |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | none | none | none | none |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | none | none | none | none |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 128.099 | 151.226 | 93.8238 | 167.326 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -1.2987 | 7.0167 | 1.0723 | -1.6543 |
| first correct sample after en rises, following 2 us of power-down, ns (`startup.t_en_ns`) | 629.5 | 629.5 | 629.5 | 629.5 |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | 40.734 | 40.956 | 40.943 | 40.6097 |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | 43.8908 | 39.7177 | 44.8315 | 44.3812 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 10.8733 | 9.15801 | 13.339 | 9.03556 |

Further figures, schematic:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | not run | not run | not run | not run |
| sample-to-sample memory after 250-period holds, % of 0.8 V (`stage.memory_pct`) | not run | not run | not run | not run |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 6.06071 | 8.904 | 9.66079 | 4.20685 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 14.0479 | 8.88054 | 16.6258 | 11.3755 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | not run | not run | not run | not run |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | not run | not run | not run | not run |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | not run | not run | not run | not run |
| step to 90 % of its size, ns (`settle.slew_ns`) | 3.52188 | 3.20628 | 4.5177 | 2.82981 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 2.31787 | 0.997365 | 1.72095 | 2.70404 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 104.376 | 120.202 | 96.5819 | 105.771 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 18.8197 | 25.6058 | 17.9987 | 19.6666 |
| phase margin, deg (`loop.pm_deg`) | 70.4152 | none | 73.3053 | 68.8939 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 79.7522 | none | 64.5815 | 102.275 |
| feedback factor in p2, measured (`loop.beta`) | 0.296365 | none | 0.306457 | 0.278267 |
| first-stage gain, dB (`dcgain.a1_db`) | 43.9053 | none | 41.9405 | 45.5024 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.7709 | none | 25.3386 | 28.1142 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 489.091 | none | 351.678 | 627.396 |
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | 6.26014 | 4.63566 | 7.88389 | 5.34412 |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | 11.5319 | 9.46022 | 12.4219 | 10.9623 |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | 6.9788 | 4.83166 | 7.20921 | 7.32165 |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | 5.20346 | 3.87893 | 6.53545 | 4.34086 |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | 7.50886 | 5.55701 | 9.70779 | 6.05359 |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 127.502 | none | 92.499 | 166.445 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | not run | not run | not run | not run |
| first correct sample after en rises, following 2 us of power-down, ns (`startup.t_en_ns`) | not run | not run | not run | not run |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | not run | not run | not run | not run |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | not run | not run | not run | not run |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 11.1293 | 9.31278 | 13.621 | 9.2927 |

The plan's first-cut targets, extracted core, from the same runs (the tail current and gm3/gm2
are printed on the schematic only, whose dcgain run stopped at ss_cold):

| first-cut target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| A0 >= 2400 at tt (V/V) | 3420 | 3786 | 2312 | 4797 |
| GBW near 200 MHz, estimated as fc A0 / T0 (MHz) | 494.4 | 536.7 | 341.7 | 702.5 |
| power <= 5 mW (mW) | 3.031 | 2.654 | 2.633 | 3.488 |

CPU seconds of one ngspice thread (the model: its own count, `cpu_s`), with eight runs at
a time; the budgets are the plan's. The control logic's standard cells tripled every deck
(`doc/failures.md`), and `stage`, `startup` and `ffoffset` are allowed 90, 60 and 60
minutes in `signoff/todra.toml` instead of signoff's 30. The dcgain row is from its run at
commit 008fb8d, four runs at a time.

| bench | CPU at tt, s | largest over its runs, s | runs | budget, s |
|---|---|---|---|---|
| stage | 2774 | 2941 | 4 | 300 |
| settle | 321 | 346 | 14 | 120 |
| ffoffset | 336 | 336 | 4 | 60 |
| dcgain | 93 | 118 | 4 | 60 |
| loop | 107 | 158 | 4 | 60 |
| cmloop | 210 | 210 | 4 | 60 |
| noise | 117 | 126 | 4 | 60 |
| power | 178 | 178 | 4 | 60 |
| startup | 660 | 685 | 4 | 60 |
| offset | 180 | 180 | 30 | 60 |
| switch | 0.0026 | 0.0029 | 4 | 60 |
| clkgen | 21 | 24 | 4 | 60 |
| model | 212 | 258 | 4 | 60 |

The rows still missed are listed in `signoff/pending` with their reasons and attempts:
noise (18.5 nV/rtHz at ss_hot against 15), the own row `ff_speedup` at ss_cold (1.12
against 1.5) and the model's agreement (22 % at tt against 15). The crossings run
(`doc/crossings.md`, before the control logic) misses the DC gain at ff, 1.08 V, 85 C
(63.5 dB). The clock generator's gaps (stretch row `clock_gap`) are as in the first
circuit.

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
| 0.1 % settling, worst of the +-10 % cases, ns (`t01_pm10_ns`) | 6.163 | 8.061 | 9.787 | 6.676 |
| 0.1 % settling, model, ns (`t01_model_ns`) | 5.872 | 7.99 | 9.163 | 5.008 |
| 0.1 % settling, transistors, ns (`t01_tran_ns`) | 7.535 | 7.488 | 7.745 | 6.231 |
| model against transistors, % (`agree_pct`) | 22.07 | 6.709 | 18.31 | 19.63 |
| A0, dB (`a0_db`) | 69.09 | 70.21 | 65.96 | 71.87 |
| fp1, kHz (`fp1_khz`) | 88.06 | 80.86 | 98.37 | 86.45 |
| H0 (`h0`) | 714.1 | 1062 | 449 | 917.5 |
| f0, kHz (`f0_khz`) | 118.2 | 100 | 112.6 | 130.3 |
| Q (`q`) | 0.4628 | 0.4525 | 0.4677 | 0.4534 |
| G (`g`) | 0.727 | 0.896 | 0.5536 | 0.778 |
| tau2 (1 + G) wp1 (`doublet_ratio`) | 0.8638 | 0.9735 | 0.9378 | 0.7526 |
| slow residue of the doublet, mV (`residue_slow_mv`) | 0.07155 | 0.01069 | 0.05069 | 0.09692 |
| phase margin, transistors, deg (`pm_tran_deg`) | 70.35 | 65.04 | 73.33 | 69.23 |
| phase margin, model, deg (`pm_model_deg`) | 70.97 | 65.87 | 73.85 | 69.93 |
| memory at the end of p2 without the p1 reset, % (`memory_pct`) | 0.03134 | 0.02607 | 0.01572 | 0.04148 |
| amplifier noise at 1 MHz, nV/rtHz (`vn_nv`) | 15.57 | 12.62 | 18.46 | 13.77 |
| stage noise estimate, uV rms (`noise_stage_uv`) | 370 | 314.4 | 366.9 | 391.6 |
| CPU of the bench, s (`cpu_s`) | 211.7 | 258.1 | 208.7 | 226.8 |

The table is from the model bench in the clean-clone CI run of commit e06abaa, printed by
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
make test       # what CI runs: the model's tests, layout, extraction, the logic's netlist,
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

Each bench is a plain ngspice deck under `benches/` that prints its figures as
`name = value`, and prints no figure when a measure finds nothing. The stage's harness
(`benches/harness.inc`: supply, references, vocm, vicm, the 20 uA bias current through
10 Mohm and 1 pF, the 50 ohm clock source with 100 ps edges, the inputs' 50 ohm and the next
stage's 0.5 pF per side) is included by every deck that needs it. The core's inner nets are
probed under both of their names (`xcore.xff.fdn` in the schematic, `xcore.xff_fdn` in the
extracted netlist). Every bench runs at the four corners; `settle` also runs 10 fixed-seed
mismatch samples and `offset` 30, at tt. The harness releases rst_n 20 ns after the supply
ramp and drives en, which `startup` takes low for 2 us. `startup` and `power` simulate
`todra_stage` with the logic as the kit's transistor cells. `stage` writes out its two
instances with the logic as XSPICE digital primitives of the same synthesised netlist
(`tools/netlist_to_xspice.py`), the kit's inverters driving pd and hold, which took 1129 s
of CPU at tt against 1941 s with the logic as transistors (`doc/failures.md`). The held benches (`settle`, `ffoffset`,
`offset`, `dcgain`, `loop`, `cmloop`, `noise` and the model's decks) simulate `todra_analog`
with the logic's running state from `benches/logic_held.inc`: pd and hold low through 2 kohm,
and ck1 loaded by the flip-flops' 31 fF of clock pins. With the logic's cells in these decks
each took about three times the CPU, and their operating points could find the latches in
power-down (`doc/failures.md`).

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
