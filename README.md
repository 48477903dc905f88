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
| `todra_bias` | 20 uA into a cascoded NMOS diode; mirrors for the three tails, the folding sources, cascode biases, vbp3 for M3, vbi (about 0.16 V) for the injection gates, vcmref for the CMFB; the NMOS cascode bias vbnc is a stack of an M5 replica on a diode at M2's length, so the fold node follows X's level (M2's gate-source voltage) over the corners |
| `todra_fc` | main PMOS pair (144/0.3 um, 90 uA a side), NMOS folding sources (240/3 um, 320 uA), NMOS cascodes (48/0.6 um), PMOS cascode loads, each current source in two parts: a long fixed part (100/2 um, about 100 uA, biased inside the cell) and a short part set by the CMFB (16/0.5 um), Rx as two 1.2 Mohm rppd halves across X |
| `todra_out` | M2 (40/0.5 um, 660 uA), M3 on vbp3 (280/1.2 um), Cc = 1.4 pF (seven cmim units a side), Rz about 0.65 kohm |
| `todra_ff` | feedforward PMOS pair (180 uA a side) on split tails with Rs = 0.4 kohm between its sources, wide NMOS loads near weak inversion, so fd sits about 0.33 V below the pair's sources, with a 1.9 kohm CM sense (rsil and rppd in series: G spreads less over the corners), C2 = 15 pF a side (twelve cmim units), R2 = 78 kohm to vbi, injection PMOS pair (60 uA a side) on its own tail with its drains on the fold nodes, and the p1 switches: a TG across fd (its p1b from an inverter inside the cell), an NMOS across the injection gates |
| `todra_core` | fc, out, ff (instances only): the drawn cell |
| `todra_cmfb` | switched-capacitor CMFB, cascoded control device, 1:1 PMOS diode onto the fc loads; in hold 90 fF more on each refresh capacitor |
| `todra_sc` | Cs = Cf = 0.5 pF (cmim), sampling, reference and feedback TGs (their PMOS in fingers of 10 um or less, where the kit's PMOS keeps a low threshold), p1e NMOS to vicm, reset TGs across vout and X |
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
size from the three cell files, in two columns along the signal flow with a Metal3 spine bus
between them. Column A holds the main path from Cc up to its tail: Cc, M3, Rx and Rz (X at
their top), M2, the PMOS loads, the NMOS cascodes, the folding sources, the main pair and its
tail with M13 (both on vbp). Column B holds the feedforward stack: C2 at the bottom, R2 and
its switches, the injection pair level with the folding sources, the fd switch, the CM-sense
resistors, the loads, the feedforward pair level with the main pair, Rs and the split tails.
Column A's tracks run on Metal2, column B's on Metal4. The main, feedforward and injection
pairs are 2-D common centroids with dummies, the resistors interdigitated segments with
dummies, Cc a common-centroid cmim array and C2 ABBA columns of six units with a dummy column
each side; substrate and well ties sit in every row, and every port is labelled on Metal2.

![todra_core layout](doc/todra_core_layout.png)

*`doc/todra_core_layout.png`, written by `make layout-png` (the same script) from the layout of commit 05bbf1d, which no later commit changed.*

The script prints `ntie_max_um = 15.901` (largest distance from an N+ area outside the
n-wells to a substrate tie, against 20 um), the least margin of each clause of the
wide-metal spacing rule against its own value (`m1_wide_margin_um = 0.190`: 0.410 um beside
Metal1 wider than 0.3 um, against 0.22 um; `mn_wide_margin_um = 0.960`: 1.200 um on Metal2
to Metal5 beside lines wider than 0.39 um, against 0.24 um; `m15_10um_margin_um = 0.600`:
1.200 um where width and run pass 10 um, against 0.6 um; on TopMetal2 no shape is wider
than 5 um, which it says) and the outline, 401.2 x 447.8 um (179,647 um^2, 85 schematic
devices). signoff's `todra_core.wiring_fF` reads 2,048 fF (2,838 fF on the one-column core
of the clean-clone CI run of commit c83a06e); fd carries 152 and 134 fF, the injection gates
169 and 166 fF, X 52 and 54 fF (`tools/net_caps.py`, the two-column core of commit 05bbf1d).

The core is simulated from Magic's C-only extraction, reduced by
`tools/reduce_extracted.py`: the fingers of each device are written as m one-finger
devices named after its schematic instance, each net with its own share of diffusion area,
and pieces of metal and poly that reach no device are eliminated by the star-mesh
transform. The reduction once merged the fingers into one device of ng fingers; the kit's
model gives that form about 10 % less gate capacitance than the fingers as extracted (M1A:
271 fF against 298 fF), and on the one-column core `settle` read 9.98 ns at tt on it against
12.32 ns on the netlist as extracted (`doc/failures.md`). On the two-column core of commit
05bbf1d, once each:

| netlist | `settle` t01_ns, tt | `settle` t01_ns, ss_hot | `loop` pm_deg / fc_mhz, tt | `loop` pm_deg / fc_mhz, ss_hot |
|---|---|---|---|---|
| as extracted | 9.21 | 11.14 | 67.96 / 117.6 | 65.36 / 98.6 |
| reduced, m one-finger devices (the rows' netlist) | 9.21 | 11.14 | 67.96 / 117.6 | 65.36 / 98.6 |
| reduced, ng devices (the reduction before) | 8.68 | 10.65 | 69.02 / 126.7 | 66.33 / 106.2 |

`settle` at tt takes 96 CPU seconds on the reduced netlist against 432 s as extracted.

## Results

The table gives the worst figure over the five corners tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.08 V, 85 C), with the
core extracted and on its schematic. Mismatch rows use fixed seeds at tt. Every row of
`signoff/todra.toml` simulates the extracted core. The tables were printed by
`tools/results_table.py`.

| row | limit | extracted core: worst (corner) | schematic: worst (corner) | unit | status |
|---|---|---|---|---|---|
| core_phase_margin | at least 55 | 62.363 (ff_hot) | loop bench of the core configuration | deg | met |
| function_tt | at most 1 | 0.11504 (tt) | 0.10084 (tt) | % | met |
| function | at most 1 | 0.14811 (ff_hot) | 0.12964 (ff_hot) | % | met |
| settling | at most 15 | 12.33 (ff_hot) | 11.065 (ss_cold) | ns | met |
| settling_mismatch | at most 15 | 9.32 (tt sample 1) | 10.197 (tt sample 1) | ns | met |
| settling_10ns | at most 10 | 12.33 (ff_hot) | 11.065 (ss_cold) | ns | missed (stretch) |
| dc_gain | at least 66 | 66.7 (ff_hot) | none | dB | met |
| dc_gain_swing | at least 60 | 62.243 (ff_hot) | none | dB | met |
| phase_margin | at least 55 | 62.326 (ff_hot) | 67.05 (ff_hot) | deg | met |
| cm_phase_margin | at least 50 | 68.131 (ss_cold) | 67.231 (ss_cold) | deg | met |
| noise | at most 15 | 14.266 (ff_hot) | none | nV/rtHz | met |
| power | at most 10 | 3.2839 (tt) | 3.2825 (tt) | mW | met |
| offset_sigma | at most 2 | 0.86353 (tt, sigma of 30 samples) | 1.0398 (tt, sigma of 30 samples) | mV | met (stretch) |
| startup | at most 1000 | none | none | ns | no value at some corner, pending |
| model_robustness | at most 20 | 13.345 (ss_hot) | not run | ns | met |
| model_agreement | at most 15 | 41.813 (ss_cold) | not run | % | missed, pending |
| logic_bench | at most 0 | 0 (tt) | not run | count | met |
| logic_reset | at most 0 | 0 (tt) | not run | count | met |
| flow_violations | at most 0 | 0 (tt) | not run | count | met |
| flow_setup_slack | at least 0 | 9.6302 (tt) | not run | ns | met |
| flow_hold_slack | at least 0 | 0.2086 (tt) | not run | ns | met |
| stage_memory | at most 0.1 | 0.088813 (ss_cold) | 0.081337 (ss_cold) | % | met |
| ff_offset_settling | at most 15 | 12.78 (ff_hot) | 11.1 (ss_cold) | ns | met |
| power_corners | at most 10 | 3.7399 (ff_cold) | 3.7381 (ff_cold) | mW | met |
| feedback_switch | at most 900 | 481.04 (ss_cold) | 481.04 (ss_cold) | ohm | met (stretch) |
| clock_gap | at most 0.8 | 0.858 (ss_cold) | 0.858 (ss_cold) | ns | missed (stretch) |
| settling_small | at most 15 | 8.92 (ss_hot) | 7.93 (ss_cold) | ns | met |
| ff_speedup | at least 1.5 | 1.7172 (ff_hot) | 1.8781 (ff_cold) | ratio | met |
| ff_crossover | at least 1 | 1.9996 (ff_hot) | 2.1165 (ff_hot) | ratio | met |
| clocked_settling | at most 15 | 9.9389 (ff_hot) | 10.312 (ss_cold) | ns | met |
| ready_order | at least 0 | none | none | ns | no value at some corner, pending |

Runs: extracted, `signoff run` of signoff/core.toml and signoff/todra.toml in the
clean-clone CI run of commit 21f9d8a (the two-column core); schematic, `make schematic`
(`signoff sim` of every bench with `--schematic`, the same seeds) at commit f6e2c18, the same
cells and benches. "None" means that no figure was judged at some corner: there the bench
printed none or ngspice reported an error, which voids the run (`signoff/pending`). On the
schematic, `dcgain` at ff_cold (its held transient stopped) and `noise` at ss_cold (the
operating point after its held transient) were lost (`transient_convergence`), and
`startup` has no value at ss_cold and ff_cold, as on the extracted core; the further
schematic table gives the figures of the other corners.

Further figures, extracted core:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 7.6231 | 8.2433 | 9.357 | 5.8124 | 9.9389 |
| sample-to-sample memory after 150-period holds, % of 0.8 V (`stage.memory_pct`) | 0.00235 | 0.0888125 | 0.01005 | 0.0015125 | 0.00315 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 9.21 | 7.60475 | 11.14 | 7.11 | 12.33 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 21.4274 | 21.9662 | 25.9631 | 17.2567 | 21.1652 |
| 0.1 % settling of the 0.4 Vppd step, both polarities, ns (`settle.t01_small_ns`) | 7.39 | 4.2 | 8.92 | 5.6 | 8.02 |
| overshoot of the 0.4 Vppd step, mV (`settle.overshoot_small_mv`) | 5.2148 | 0.6401 | 9.8043 | 1.7539 | 16.5309 |
| 0.1 % settling of the rising 0.4 Vppd step with the feedforward pair off, ns (`settle.t01_small_noff_ns`) | 17.7878 | 17.6343 | 21.5467 | 14.1926 | 17.5667 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 9.22 | 7.85368 | 11.15 | 7.16 | 12.7799 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 23.3533 | 23.9846 | 25.1942 | 21.4703 | 22.1668 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 350.024 | 372.672 | 337.054 | 356.333 | 317.141 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 4.43799 | 4.57621 | 5.18262 | 3.74007 | 4.51864 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 2.3409 | 2.88848 | 2.33988 | 2.44932 | 1.71722 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 189.011 | 199.771 | 207.107 | 170.497 | 179.638 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 17.6028 | 25.0641 | 17.2878 | 17.4663 | 17.1405 |
| phase margin, deg (`loop.pm_deg`) | 67.9636 | 65.9363 | 65.3595 | 70.1728 | 62.3257 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 56.1167 | 62.645 | 45.4678 | 71.9979 | 50.1208 |
| feedback factor in p2, measured (`loop.beta`) | 0.27761 | 0.290607 | 0.290931 | 0.26191 | 0.264438 |
| G: loop gain with the feedforward path on over off, less one, at 1 MHz (`loop.g_ff`) | 1.42346 | 1.47406 | 1.55568 | 1.2756 | 1.3342 |
| smaller source-drain voltage of the feedforward pair, held, mV (`loop.vsd_m11_mv`) | 369.95 | 403.167 | 364.685 | 366.57 | 335.219 |
| smaller drain-source voltage of the folding sources, mV (`dcgain.vds_m4_mv`) | 301 | 368.573 | 303.072 | 301.814 | 227.425 |
| smaller drain-source voltage of the NMOS cascodes, mV (`dcgain.vds_m5_mv`) | 188.815 | 175.957 | 226.823 | 153.503 | 209.041 |
| first-stage gain, dB (`dcgain.a1_db`) | 44.0805 | 44.3301 | 42.7838 | 44.927 | 41.2907 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.7478 | 26.8301 | 25.3411 | 28.0593 | 25.409 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 457.245 | 255.827 | 318.017 | 602.7 | 422.229 |
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | none | none | none | none | none |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | none | none | none | none | none |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | none | none | none | none | none |
| of which the feedforward pair, nV/rtHz (schematic only) (`noise.vn_ffpair_nv`) | none | none | none | none | none |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | none | none | none | none | none |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | none | none | none | none | none |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 117.589 | 135.178 | 98.5818 | 144.257 | 100.222 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -6.7736 | 10.2015 | 5.2785 | -15.5871 | -9.3183 |
| first correct sample after en rises, following 1 us of power-down, ns (`startup.t_en_ns`) | 629.5 | none | 629.5 | none | 749.5 |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | 41.753 | none | 41.852 | none | -78.2555 |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | 56.5315 | 48.9222 | 61.5932 | 53.1078 | 75.634 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 9.24183 | 8.22431 | 10.3317 | 8.0184 | 10.8866 |

Further figures, schematic:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 7.5075 | 10.3117 | 8.557 | 6.537 | 6.4508 |
| sample-to-sample memory after 150-period holds, % of 0.8 V (`stage.memory_pct`) | 2.5E-05 | 0.0813375 | 0.003375 | 0 | 0.000125 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 9.9444 | 11.0651 | 10.5911 | 9.04198 | 7.89 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 21.0798 | 21.5535 | 25.5103 | 16.9821 | 20.7848 |
| 0.1 % settling of the 0.4 Vppd step, both polarities, ns (`settle.t01_small_ns`) | 7.30606 | 7.93 | 7.86033 | 6.49635 | 6.33 |
| overshoot of the 0.4 Vppd step, mV (`settle.overshoot_small_mv`) | 0 | 0 | 0.0119 | 0 | 1.6399 |
| 0.1 % settling of the rising 0.4 Vppd step with the feedforward pair off, ns (`settle.t01_small_noff_ns`) | 17.5414 | 17.3321 | 21.2463 | 13.9974 | 17.3461 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 10.0158 | 11.0998 | 10.6023 | 9.35045 | 8.12 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 23.1658 | 23.8317 | 25 | 21.2975 | 21.9481 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 350.116 | 372.746 | 337.149 | 356.42 | 317.249 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 4.40251 | 4.51459 | 5.1343 | 3.7126 | 4.47288 |
| 0.1 % settling with the feedforward pair off over on (`settle.ff_speedup`) | 2.11976 | 1.94788 | 2.40865 | 1.87814 | 2.6363 |
| largest fd excursion in the first 50 ns, mV (`settle.fd_exc_mv`) | 216.392 | 230.083 | 233.58 | 193.732 | 199.732 |
| largest output CM excursion in the first 50 ns, mV (`settle.cm_exc_mv`) | 17.7052 | 25.9128 | 17.4624 | 17.3187 | 17.3462 |
| phase margin, deg (`loop.pm_deg`) | 73.0913 | 69.8746 | 70.8526 | 74.7241 | 67.0499 |
| crossover with the feedforward pair off, MHz (`loop.fc_noff_mhz`) | 56.7212 | 63.074 | 46.1105 | 72.4179 | 50.7819 |
| feedback factor in p2, measured (`loop.beta`) | 0.274799 | 0.288032 | 0.289451 | 0.257589 | 0.261399 |
| G: loop gain with the feedforward path on over off, less one, at 1 MHz (`loop.g_ff`) | 1.42477 | 1.47704 | 1.55796 | 1.27611 | 1.33357 |
| smaller source-drain voltage of the feedforward pair, held, mV (`loop.vsd_m11_mv`) | 369.909 | 403.188 | 364.676 | 366.492 | 335.164 |
| smaller drain-source voltage of the folding sources, mV (`dcgain.vds_m4_mv`) | 301 | 368.573 | 303.072 | none | 227.423 |
| smaller drain-source voltage of the NMOS cascodes, mV (`dcgain.vds_m5_mv`) | 188.812 | 175.956 | 226.821 | none | 209.037 |
| first-stage gain, dB (`dcgain.a1_db`) | 44.0785 | 44.3289 | 42.7825 | none | 41.2884 |
| output-stage gain, dB (`dcgain.a2_db`) | 26.7481 | 26.8301 | 25.3412 | none | 25.4095 |
| least source-drain voltage of the feedforward tails, mV (`dcgain.vsd_fftail_mv`) | 457.334 | 255.835 | 318.06 | none | 422.333 |
| noise of the main pair at 1 MHz, nV/rtHz (schematic only) (`noise.vn_main_nv`) | 4.6156 | none | 4.80527 | 4.38498 | 5.78542 |
| noise of the feedforward path at 1 MHz, nV/rtHz (schematic only) (`noise.vn_ff_nv`) | 9.53284 | none | 10.3755 | 8.62281 | 10.8816 |
| of which R2, nV/rtHz (schematic only) (`noise.vn_r2_nv`) | 2.66525 | none | 2.31704 | 3.04106 | 3.67527 |
| of which the feedforward pair, nV/rtHz (schematic only) (`noise.vn_ffpair_nv`) | 6.93643 | none | 7.78465 | 6.04938 | 7.68734 |
| noise of the folding sources at 1 MHz, nV/rtHz (schematic only) (`noise.vn_fold_nv`) | 3.85076 | none | 4.02409 | 3.55087 | 4.71187 |
| noise of the PMOS loads at 1 MHz, nV/rtHz (schematic only) (`noise.vn_load_nv`) | 4.52333 | none | 5.01794 | 3.88567 | 5.74562 |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 129.177 | 151.782 | 109.196 | 156.839 | 107.479 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -6.8337 | 10.1763 | 5.1817 | -15.6302 | -9.3987 |
| first correct sample after en rises, following 1 us of power-down, ns (`startup.t_en_ns`) | 629.5 | none | 629.5 | none | 749.5 |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | 41.753 | none | 41.852 | none | -78.2555 |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | 56.2504 | 48.7105 | 61.2197 | 52.8997 | 75.453 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 9.2929 | none | 10.348 | 8.1044 | 10.9671 |

Schematic targets of the first cut:

| first-cut target | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A0 >= 2400 at tt (V/V) | 3478 | 3614 | 2548 | none | 2162 |
| GBW near 200 MHz, estimated as fc A0 / T0 (MHz) | 580.6 | 631.4 | 445.9 | none | 548 |
| input pair's tail >= 150 uA (uA) | 184.3 | 172.7 | 179 | none | 186.1 |
| gm3/gm2 <= 1.3 | 0.8776 | 0.8578 | 0.9295 | none | 0.9254 |
| power <= 5 mW (mW) | 3.282 | 2.872 | 2.873 | 3.738 | 2.954 |

CPU seconds of one ngspice thread (the model: its own count, `cpu_s`) in the same CI run,
with up to eight runs sharing the eight cores. ngspice's `reset` zeroes its count, so the
decks that reset print it before each reset and the table adds the parts. The budgets are
the plan's. That run took 20 min 55 s of wall time and 132 CPU-minutes; `stage` and
`startup` are within their 10 and 3 minutes, while `settle` (four transients), `ffoffset`,
`power` and the model bench are still over the plan's budgets (`cpu_budget` in
`signoff/pending`).

| bench | CPU at tt, s | largest over its runs, s | runs | budget, s |
|---|---|---|---|---|
| stage | 415 | 439 | 5 | 600 |
| settle | 160 | 183 | 15 | 120 |
| ffoffset | 78 | 94 | 5 | 60 |
| dcgain | 31 | 31 | 5 | 60 |
| loop | 35 | 42 | 5 | 60 |
| cmloop | 53 | 60 | 5 | 60 |
| noise | 32 | 33 | 5 | 60 |
| power | 68 | 79 | 5 | 60 |
| startup | 117 | 120 | 5 | 180 |
| offset | 23 | 25 | 30 | 60 |
| switch | 0.014 | 0.018 | 5 | 60 |
| clkgen | 18 | 19 | 5 | 60 |
| model | 57 | 81 | 5 | 60 |

The rows still missed are listed in `signoff/pending` with their figures, reasons and
attempts: startup and ready_order (the output CM 10 to 16 mV off vocm at ss_cold and
ff_cold after the fc loads' split; three attempts, the third held it within 2 mV but lost
the loop bench's operating points), model_agreement (41.8 % at ss_cold and 22.1 % at
ff_cold on the two-column core) and the model's small step, the planted R2 fault (failed
with a value at four corners, its step deck's operating point lost at ss_cold); then the
plan's targets and budgets (gain_target, noise_target, crossings, cpu_budget, clkgen_gaps,
slew_budget) and transient_convergence.

## Behavioural model

`model/` holds the BPFF equations (`equations.py`), the loop fits (`fit.py`), the large-signal
loop and its predictions (`stage.py`) and the settling extractor (`settling.py`). The
command bench `model` (`python3 -m model.bench`) runs its own three decks (`model/decks/`) on
the extracted core at signoff's corner, and nothing passes from another bench:

- `openloop.sp`: the held p2 loop gain with the feedforward path on and off (Tian's double
  injection; off: the feedforward pair's drains tied by 1 F, open at DC), which gives A0,
  wp1, the output path (wp2, the Miller zero wz and the pole wp3) and, with the main path
  held, the bandpass H0, w0, Q and the path's own high pole;
- `pairs.sp`: a block simulation of the three pairs alone on their tails (a DC sweep each,
  device lines read from the cell files), which gives the current that each steers at most
  and so its limit: the main pair's (umax), the feedforward pair's in front of C2 (uff) and
  the injection pair's behind the feedforward path's high pole (uinj), so that after
  slewing the injection pair goes on delivering its tail while its gates come back at that
  pole's rate, as the transistors' fold node does; and a copy of M2 and M3 at the held state
  for their gate drive;
- `step.sp`: the transistors' rising 0.8 and 0.4 Vppd steps of `settle`, with X and vbp3.

No parameter is fitted to the step that the rows compare. The model predicts 0.1 % settling
of both steps, the six cases with H0, w0 or Q moved by 10 % alone, the slow residue and
sample-to-sample memory left at the end of p2, the headroom of the output stage's gates in
the full step (its largest fall of X through M2's own curve against M2's gate drive, and
vbp3's excursion against M3's, the second review's case S1) and the stage noise (an
estimate: the p2 `.noise` density at 1 MHz over the loop's noise bandwidth, plus kT/C of
Cs + Cf).

| figure (model bench, extracted core) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 % settling, worst of the +-10 % cases, ns (`t01_pm10_ns`) | 11.11 | 10.94 | 13.34 | 9.289 | 12.68 |
| 0.1 % settling, model, ns (`t01_model_ns`) | 8.55 | 10.78 | 10.51 | 8.602 | 12.55 |
| 0.1 % settling, transistors, ns (`t01_tran_ns`) | 9.153 | 7.605 | 11.1 | 7.046 | 12.33 |
| model against transistors, % (`agree_pct`) | 6.597 | 41.81 | 5.288 | 22.09 | 1.86 |
| 0.1 % settling of the 0.4 Vppd step, model, ns (`t01_small_model_ns`) | 6.701 | 8.028 | 8.382 | 3.827 | 10.32 |
| 0.1 % settling of the 0.4 Vppd step, transistors, ns (`t01_small_tran_ns`) | 7.36 | 4.183 | 8.887 | 5.563 | 8.007 |
| model against transistors at 0.4 Vppd, % (`agree_small_pct`) | 8.947 | 91.92 | 5.686 | 31.22 | 28.84 |
| main pair's limit at its input, mV (`umax_mv`) | 106.6 | 88.65 | 120.8 | 90.77 | 121.9 |
| injection pair's limit at the main pair's input, mV (`uinj_mv`) | 70.67 | 59.13 | 80.03 | 60.13 | 80.5 |
| feedforward pair's limit at its input, mV (`uff_mv`) | 215.9 | 198.2 | 235.1 | 194.5 | 225.2 |
| largest fall of X in the step, model, mV (`x_swing_model_mv`) | 79.47 | 67.53 | 87.29 | 70.44 | 86.25 |
| largest fall of X in the step, transistors, mV (`x_swing_tran_mv`) | 81.8 | 82.73 | 90.35 | 72.95 | 80.03 |
| M2's gate drive less the model's fall of X, mV (`x_margin_mv`) | 148.8 | 129 | 175.6 | 127.8 | 176.6 |
| M3's gate (vbp3) excursion in the step, transistors, mV (`m3_gate_swing_mv`) | 0.7765 | 1.048 | 1.077 | 0.7079 | 1.061 |
| M3's gate drive less that excursion, mV (`m3_margin_mv`) | 259.4 | 224.5 | 278.8 | 236 | 277 |
| A0, dB (`a0_db`) | 69.02 | 69.57 | 66.65 | 70.96 | 65.29 |
| fp1, kHz (`fp1_khz`) | 65.46 | 64.27 | 66.64 | 70.7 | 95.56 |
| H0 (`h0`) | 1138 | 1388 | 1083 | 1176 | 799.5 |
| f0, kHz (`f0_khz`) | 104.2 | 93.5 | 93.31 | 122.3 | 136.1 |
| Q (`q`) | 0.4445 | 0.4432 | 0.4477 | 0.4419 | 0.4533 |
| G (`g`) | 1.443 | 1.514 | 1.576 | 1.303 | 1.367 |
| tau2 (1 + G) wp1 (`doublet_ratio`) | 0.9359 | 1.047 | 1.14 | 0.8017 | 1.059 |
| slow residue of the doublet, mV (`residue_slow_mv`) | 0.02678 | 0.01721 | 0.06943 | 0.07445 | 0.04121 |
| phase margin, transistors, deg (`pm_tran_deg`) | 67.91 | 65.85 | 65.35 | 70.09 | 62.32 |
| phase margin, model, deg (`pm_model_deg`) | 68.68 | 66.94 | 66 | 70.98 | 62.84 |
| memory at the end of p2 without the p1 reset, % (`memory_pct`) | 0.0513 | 0.04551 | 0.03159 | 0.06308 | 0.04172 |
| amplifier noise at 1 MHz, nV/rtHz (`vn_nv`) | 12.11 | 10.61 | 13.26 | 10.86 | 14.27 |
| stage noise estimate, uV rms (`noise_stage_uv`) | 311.7 | 281.3 | 301.8 | 324.5 | 354 |
| CPU of the bench, s (`cpu_s`) | 57.39 | 62.83 | 70.01 | 81.29 | 69.49 |

The table is from the model bench in the clean-clone CI run of commit 21f9d8a, printed by
`tools/results_table.py`.

On the two-column core the model agrees with the transistors within 6.6, 5.3 and 1.9 % at
tt, ss_hot and ff_hot and misses the specification's 15 % at ss_cold (41.8 %) and ff_cold
(22.1 %), where the transistors now settle faster than before (7.60 and 7.05 ns) and the
model did not follow: at ss_cold it trails by 40 to 57 mV in the first 3 ns, where its slope
is 6 to 14 % under the transistors', and a dip of -1.7 mV near 8.7 ns crosses the band
(`doc/failures.md`, the notes of the model on the two-column core; `signoff/pending`). The
headroom of S1 holds at every corner: the model's largest fall of X stays 128 mV or more
under M2's gate drive, and vbp3 moves by about 1 mV against M3's 224 mV or more. With R2 at
a tenth of its length (`tests/faults/r2_short.patch`) `model_robustness` fails with 549 to
899 ns at tt, ss_hot, ff_cold and ff_hot; at ss_cold the faulty circuit's step deck loses its
operating point, so signoff does not count the fault as caught (`todra:faults:r2_short`).
`make model-test` runs the model's tests; `make test` runs them first.

## Running

On a fresh machine of this project's kind (the kit, ngspice 45 and `signoff` come with it):

```
make test       # what CI runs: the model's tests, layout, extraction, the logic's two netlists,
                # signoff run on signoff/core.toml and signoff/todra.toml, then signoff/pending
make layout     # build/layout/todra_core.gds; the script prints ntie_max_um, the wide-metal margins and the outline
make extract    # layout, Magic's extraction (layout/extract.toml) and its reduction
make core-check # DRC and LVS of the core alone
make schematic  # every bench on the core's schematic, for the side-by-side table
make crossings  # each block's shortest bench at six crossings beyond the locked corners,
                # three at a time, outside CI; writes doc/crossings.md
make bench-NAME CORNER=ss_hot   # one bench at one corner, extracted core (after make extract)
make logic      # the control logic's testbench and reset test (Icarus)
make flow       # the stock OpenROAD flow on todra_ctrl, timed at slow and fast
make plots      # the datasheet's curves from the last make test and make schematic (needs matplotlib)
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
extracted netlist). Every bench runs at the five corners; `settle` also runs 10 fixed-seed
mismatch samples and `offset` 30, at tt. The harness releases rst_n 20 ns after the supply
ramp and drives en, which `startup` takes low for 1 us. `power` simulates `todra_stage`
with the logic as the kit's transistor cells; `startup` simulates the logic as the XSPICE
primitives of its synthesised netlist (`tools/netlist_to_xspice.py`), with the kit's
inverters driving pd and hold, since as transistors its eleven flip-flops took about two
thirds of that run's CPU. `stage` and the held benches (`settle`, `ffoffset`, `offset`,
`dcgain`, `loop`, `cmloop`, `noise` and the model's decks) simulate `todra_analog` with the
logic's running state from `benches/logic_held.inc` (the logic's outputs do not change in a
running stage; `startup` judges its sequence): pd and hold low through 2 kohm, and ck1
loaded by the flip-flops' 31 fF of clock pins. Each deck finds its first operating point by
source stepping from zero, then by ngspice's transient to the operating point over 100 us,
which lets the closed loop's slow mode (about 3.4 us at ss_cold) come to rest; after a
transient, the AC runs start with Newton from the last solution (`benches/harness.inc`,
`doc/failures.md`). `dcgain` reaches its output targets by one DC sweep from zero.

| bench | what it runs | figures |
|---|---|---|
| `stage` | the clocked stage from its operating point, the logic's running state held: +0.2 V held 150 periods (6 us, 1 ns steps), -0.2 V 150 periods, +0.2 V; then again from the operating point, 10 periods and 16 levels over +-0.2 V (200 ps steps) | `err_pct`, `memory_pct`, `t01_clocked_ns` |
| `settle` | held in p2 from the held DC state, a 0.8 Vppd reference step each way with the final value 10 us on (at least 5/wp1 at every corner); the rising step again with the feedforward pair off; then a 0.4 Vppd step each way to the same +-0.8 mV, and its rising step with the pair off | `t01_ns`, `t01_noff_ns`, `ff_speedup`, `slew_ns`, `slew_p_ns`, `slew_n_ns`, `fd_exc_mv`, `cm_exc_mv`, `t01_small_ns`, `overshoot_small_mv`, `sum_cm_small_mv`, `t01_small_noff_ns` |
| `ffoffset` | as `settle`, with 8.4 mV forced at one feedforward device (its threshold), each sign | `t01_ns`, `ff_split_mv`, `ff_vsd_min_mv` |
| `dcgain` | held in p2, the sum nodes servoed through 1e16 H so the amplifier runs open at DC; one DC sweep of the vod target from 0 to +0.51 V, back and to -0.51 V, the gains as central differences at 0 and +-0.5 V | `a0_db`, `a1v_db`, `a1_db`, `a2_db`, `vsd_tail_mv`, `vsd_fftail_mv`, `vsd_itail_mv`, `vds_m4_mv`, `vds_m5_mv` (the smaller side of the folding sources and of the NMOS cascodes), `vx_mv` |
| `loop` | held in p2, Tian's double injection between the network's sum nodes and the pairs' gates, with the feedforward path on and off (off: the injection gates tied to vbi, their DC level, by 1 F, open at DC, so the pair-off runs solve the pair-on runs' operating point) | `pm_deg`, `fc_mhz`, `t0_db`, `beta`, `fc_noff_mhz`, `fc_ratio`, `g_ff` and `g_ff_10m` (the loop gain with the pair on over off, less one, at 1 and 10 MHz), `vsd_m11_mv` (the feedforward pair's smaller Vsd), `vfd_mv` |
| `cmloop` | a +10 mV vocm step while clocked; then held in p2, double injection at the CMFB's mirror node | `pm_deg`, `cm_step_sign`, `cm_gain` |
| `noise` | .noise held in p2, referred to the input; the groups of contributors on the schematic, at 1 MHz and as densities (noise_groups.txt) | `vn_nv` (1 MHz), `vn_100k_nv`, `vn_10m_nv`, `vn_main_nv`, `vn_ff_nv` (`vn_ffpair_nv`, `vn_fftail_nv`, `vn_ffload_nv`, `vn_inj_nv`, `vn_r2_nv`), `vn_fold_nv`, `vn_load_nv` (`vn_load_m7_nv`), `vn_rest_nv` |
| `power` | the clocked stage with a +-0.4 V output swing each period, from the operating point | `p_mw` |
| `startup` | from the supply ramp to a correct sample with the output CM within 10 mV; en low for 1 us, then again to a correct sample; ready against both | `t_ns`, `t_en_ns`, `ready_ns`, `ready_en_ns`, `ready_margin_ns`, `cm_err_mv`, `idd_pd_ua` |
| `offset` | zero input, clocked; vod over the stage gain | `vos_mv` |
| `switch` | the TGs of `todra_sc` at mid-rail, the feedback and reference TGs over vdd/2 +- 0.25 V, and Cs | `ron_fb_ohm`, `ron_in_ohm`, `ron_rst_ohm`, `ron_fb_max_ohm`, `ron_ref_max_ohm` (with the voltage of each) |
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
  (`crossings/crossings.toml` names the six crossings: ff and ss at 1.32 V and 85 C, and the passives against the transistors).
- References: J. Yan and R. L. Geiger, "Fast-Settling Amplifier Design Using Feedforward
  Compensation Technique" (the bandpass feedforward conditions, Section "Fast settling
  amplifier architecture"); J. Yan, K.-C. Tiew and R. L. Geiger, "Open Loop Pole Location
  Bounds for Partial Positive Feedback Gain Enhancement Operational Amplifiers" (not used
  on node X).
