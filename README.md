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
| `todra_stage` | ctrl, clkgen, sc, ota (instances only) |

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
| core_phase_margin | at least 55 | 65.632 (ss_cold) | loop bench of the core configuration | deg | met |
| function_tt | at most 1 | 0.090963 (tt) | 0.094588 (tt) | % | met |
| function | at most 1 | 0.15116 (ss_cold) | 0.1518 (ss_cold) | % | met |
| settling | at most 15 | 7.9 (ss_hot) | 9.6711 (ss_hot) | ns | met |
| settling_mismatch | at most 15 | 7.7192 (tt sample 7) | 7.31 (tt sample 2) | ns | met |
| settling_10ns | at most 10 | 7.9 (ss_hot) | 9.6711 (ss_hot) | ns | met (stretch) |
| dc_gain | at least 66 | 67.342 (ss_hot) | 67.338 (ss_hot) | dB | met |
| dc_gain_swing | at least 60 | 63.004 (ss_hot) | 62.999 (ss_hot) | dB | met |
| phase_margin | at least 55 | 65.708 (ss_cold) | 65.125 (ss_cold) | deg | met |
| cm_phase_margin | at least 50 | 62.786 (ff_cold) | 60.794 (ff_cold) | deg | met |
| noise | at most 15 | 18.471 (ss_hot) | 18.92 (ss_hot) | nV/rtHz | missed, pending |
| power | at most 10 | 3.0206 (tt) | 3.0199 (tt) | mW | met |
| offset_sigma | at most 2 | 1.2564 (tt, sigma of 30 samples) | 0.91451 (tt, sigma of 30 samples) | mV | met (stretch) |
| startup | at most 1000 | 839.7 (ss_hot) | 839.7 (ss_hot) | ns | met |
| model_robustness | at most 20 | 9.80 (ss_hot, model fitted on the extracted core, `signoff sim model`) | not run | ns | met |
| model_agreement | at most 15 | 23.9 (tt, `signoff sim model`) | not run | % | missed, pending |
| logic_bench | at most 0 | none | none | count | pending (not built) |
| logic_reset | at most 0 | none | none | count | pending (not built) |
| flow_violations | at most 0 | none | none | count | pending (not built) |
| flow_setup_slack | at least 0 | none | none | ns | pending (not built) |
| flow_hold_slack | at least 0 | none | none | ns | pending (not built) |
| stage_memory | at most 0.1 | 0.0322 (ss_cold) | 0.031675 (ss_hot) | % | met |
| ff_offset_settling | at most 15 | 8.43 (ss_hot) | 10.18 (ss_hot) | ns | met |
| power_corners | at most 10 | 3.4791 (ff_cold) | 3.478 (ff_cold) | mW | met |
| feedback_switch | at most 900 | 539.52 (ss_cold) | 539.52 (ss_cold) | ohm | met (stretch) |
| clock_gap | at most 0.8 | 0.87653 (ss_cold) | 0.87653 (ss_cold) | ns | missed (stretch) |
| ff_speedup | at least 1.5 | 1.1061 (ss_cold) | 1.2478 (ss_cold) | ratio | missed, pending |
| ff_crossover | at least 1 | 1.4283 (ss_hot) | 1.437 (ss_hot) | ratio | met |
| clocked_settling | at most 15 | 14.35 (ss_cold) | 14.54 (ss_cold) | ns | met |

Runs: extracted, `signoff run` of signoff/core.toml and signoff/todra.toml; schematic, `make schematic`; extracted at commit 29acf54 (clean-clone CI, 18 min 51 s on 8 cores), schematic at commit 5c9123c, whose cells and benches differ from 29acf54 only in cmloop's 42 periods before its vocm step.

Further figures, extracted core:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 6.39 | 14.35 | 7.37 | 5.25 |
| sample-to-sample memory after 250-period holds, % of 0.8 V (`stage.memory_pct`) | 0.0093625 | 0.0322 | 0.01755 | 0.003975 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 7.5215 | 7.50614 | 7.9 | 6.21991 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 14.2017 | 8.30253 | 16.8946 | 11.4437 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 7.59058 | 7.51748 | 8.43 | 6.2655 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 10.2012 | 11.939 | 7.59612 | 11.0265 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 125.865 | 192.157 | 79.4327 | 173.686 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 3.463 | 3.16173 | 4.43751 | 2.77602 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 1.88815 | 1.1061 | 2.16794 | 1.83985 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 91.3966 | 114.487 | 85.4154 | 93.541 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 19.148 | 26.2793 | 17.5234 | 20.3741 |
| phase margin, deg (`loop.pm_deg`) | 70.3774 | 65.7082 | 73.2477 | 69.2605 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 81.8015 | 90.8937 | 65.8537 | 105.805 |
| feedback factor in p2, measured (`loop.beta`) | 0.309468 | 0.323299 | 0.318188 | 0.292891 |
| first-stage gain, dB (`dcgain.a1_db`) | 43.9892 | 44.776 | 42.0093 | 45.5868 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.7681 | 26.7763 | 25.333 | 28.1274 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 489.469 | 287.358 | 351.744 | 626.576 |
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | none | none | none | none |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | none | none | none | none |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | none | none | none | none |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | none | none | none | none |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | none | none | none | none |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 128.21 | 152.358 | 94.0611 | 167.721 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | 0.2996 | 7.6202 | 1.8054 | 1.2629 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 10.8962 | 9.1667 | 13.3481 | 9.05249 |

Further figures, schematic:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 4.5 | 14.54 | 7.25 | 3.13 |
| sample-to-sample memory after 250-period holds, % of 0.8 V (`stage.memory_pct`) | 0.0054125 | 0.0315625 | 0.031675 | 0.0042 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 6.29371 | 7.12525 | 9.67111 | 4.29005 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 14.0531 | 8.89109 | 16.6126 | 11.379 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 6.72 | 7.145 | 10.18 | 4.33239 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 10.2013 | 11.9391 | 7.59623 | 11.0266 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 125.866 | 192.157 | 79.4332 | 173.689 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 3.52606 | 3.20687 | 4.51799 | 2.83404 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 2.23288 | 1.24783 | 1.71775 | 2.65242 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 104.832 | 120.183 | 96.9774 | 106.265 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 18.529 | 25.0815 | 17.6872 | 19.3682 |
| phase margin, deg (`loop.pm_deg`) | 70.4213 | 65.1248 | 73.2142 | 68.9045 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 79.7404 | 88.4639 | 64.5772 | 102.391 |
| feedback factor in p2, measured (`loop.beta`) | 0.296557 | 0.310818 | 0.306678 | 0.278519 |
| first-stage gain, dB (`dcgain.a1_db`) | 43.9829 | 44.7706 | 42.0049 | 45.5784 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.7686 | 26.7764 | 25.3329 | 28.1276 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 489.348 | 287.339 | 351.694 | 626.412 |
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | 6.24818 | 4.63028 | 7.85434 | 5.33191 |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | 11.5277 | 9.46002 | 12.408 | 10.9563 |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | 6.97695 | 4.83287 | 7.18964 | 7.32021 |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | 5.1915 | 3.87142 | 6.51127 | 4.32372 |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | 7.50247 | 5.55876 | 9.67847 | 6.04453 |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 127.675 | 153.342 | 92.8007 | 166.918 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | -1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | 0.3236 | 7.6404 | 1.8103 | 1.3216 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 11.1192 | 9.29514 | 13.5924 | 9.27769 |

| first-cut target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| A0 >= 2400 at tt (V/V) | 3448 | 3779 | 2328 | 4845 |
| GBW near 200 MHz, estimated as fc A0 / T0 (MHz) | 539.2 | 587.4 | 365.2 | 775.9 |
| input pair's tail >= 150 uA (uA) | 183.2 | 171.1 | 179.3 | 187.9 |
| gm3/gm2 <= 1.3 | 0.8772 | 0.8565 | 0.9298 | 0.8276 |
| power <= 5 mW (mW) | 3.02 | 2.65 | 2.624 | 3.478 |

| bench | CPU at tt, s | largest over its runs, s | runs | budget, s |
|---|---|---|---|---|
| stage | 755 | 785 | 4 | 300 |
| settle | 85 | 89 | 14 | 120 |
| ffoffset | 112 | 112 | 4 | 60 |
| dcgain | 42 | 53 | 4 | 60 |
| loop | 35 | 39 | 4 | 60 |
| cmloop | 70 | 71 | 4 | 60 |
| noise | 35 | 40 | 4 | 60 |
| power | 40 | 41 | 4 | 60 |
| startup | 117 | 123 | 4 | 60 |
| offset | 41 | 45 | 30 | 60 |
| switch | 0.0028 | 0.0044 | 4 | 60 |
| clkgen | 15 | 16 | 4 | 60 |

The schematic run's `cmloop` held 42 periods before its vocm step; at ss_hot the output CM
was still settling at the step and its sign figure read -1 (`doc/failures.md`). The
extracted run holds 60 periods and reads +1 at every corner.

The rows still missed are listed in `signoff/pending` with their reasons and attempts:
noise (18.5 nV/rtHz at ss_hot against 15) and the own row `ff_speedup` at ss_cold (1.11
against 1.5). The crossings run (`doc/crossings.md`) misses the DC gain at ff, 1.08 V,
85 C (63.5 dB). The clock generator's gaps (stretch row `clock_gap`) are as in the first
circuit.

How the design departs from the plan: the p1 switches across fd and the injection gates
(D4), and a feedforward gain G near 0.75 instead of 1 to 2 (D5), both in
`doc/design_review.rst`.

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
| 0.1 % settling, worst of the +-10 % cases, ns (`t01_pm10_ns`) | 6.10 | 8.02 | 9.80 | 6.66 |
| 0.1 % settling, model, ns (`t01_model_ns`) | 5.72 | 7.92 | 9.19 | 4.95 |
| 0.1 % settling, transistors, ns (`t01_tran_ns`) | 7.52 | 7.51 | 7.79 | 6.22 |
| model against transistors, % (`agree_pct`) | 23.9 | 5.5 | 17.9 | 20.4 |
| A0, dB / fp1, kHz | 69.2 / 87.0 | 70.2 / 80.8 | 66.0 / 97.5 | 72.0 / 85.2 |
| H0 / f0, kHz / Q | 720 / 117 / 0.462 | 1065 / 99.8 / 0.452 | 455 / 112 / 0.468 | 927 / 129 / 0.452 |
| G / tau2 (1 + G) wp1 | 0.73 / 0.86 | 0.90 / 0.97 | 0.56 / 0.94 | 0.78 / 0.75 |
| phase margin, transistors / model, deg | 70.4 / 71.0 | 65.7 / 66.5 | 73.2 / 73.8 | 69.3 / 70.0 |
| memory at the end of p2 without the p1 reset, % (`memory_pct`) | 0.031 | 0.026 | 0.016 | 0.042 |
| amplifier noise at 1 MHz, nV/rtHz / stage noise estimate, uV rms | 15.6 / 371 | 12.6 / 316 | 18.5 / 368 | 13.8 / 393 |
| CPU of the bench, s (`cpu_s`) | 65 | 79 | 74 | 78 |

The model misses the specification's 15 % agreement at tt, ss_hot and ff_cold: it has no
recovery of the fold node after slewing (`doc/failures.md`, "Model against transistors").
With R2 at a tenth of its length (`tests/faults/r2_short.patch`, applied to a scratch copy
and extracted) the worst case reads 394 ns (tt), 469 ns (ss_cold), 397 ns (ss_hot) and
339 ns (ff_cold), so `model_robustness` catches it at every corner, and the model follows
the transistors' slow tail within 2 to 13 %. `make model-test` runs the model's tests; `make test` runs them first.

## Running

On a fresh machine of this project's kind (the kit, ngspice 45 and `signoff` come with it):

```
make test       # what CI runs: layout, extraction, signoff run on signoff/core.toml and
                # signoff/todra.toml, then signoff/pending
make layout     # build/layout/todra_core.gds; the script prints ntie_max_um and wide_space_min_um
make extract    # layout, Magic's extraction (layout/extract.toml) and its reduction
make core-check # DRC and LVS of the core alone
make schematic  # every bench on the core's schematic, for the side-by-side table
make crossings  # each block's shortest bench at six crossings beyond the locked corners,
                # three at a time, outside CI; writes doc/crossings.md
make bench-NAME CORNER=ss_hot   # one bench at one corner, extracted core (after make extract)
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
ramp and drives en, which `startup` takes low for 2 us. The benches that start from the
operating point hold the logic's flip-flops in the running state by `.ic`, and the .ac,
.noise and .dc runs that follow a transient feed pd and hold low through 1 ohm, since their
operating point may find the latches in any state (`doc/failures.md`).

| bench | what it runs | figures |
|---|---|---|
| `stage` | the clocked stage: +0.2 V held 250 periods (10 us), -0.2 V 250 periods, +0.2 V, then 16 levels over +-0.2 V | `err_pct`, `memory_pct`, `t01_clocked_ns` |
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
