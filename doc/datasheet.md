# TODRA: fast-settling residue amplifier

TODRA is a fully differential gain-of-2 switched-capacitor stage for the 25 MS/s baseband
ADC of a direct-conversion receiver, on IHP SG13G2 sg13_lv devices. Its amplifier is a
folded-cascode Miller amplifier with a bandpass feedforward path: a degenerated pair, a
C2-R2 high-pass and a tailed injection pair add current at the fold nodes, so the loop's
unity-gain frequency is raised without a low-frequency doublet that the step has to wait
for. The stage settles a 0.8 Vppd output step to 0.1 % in 12.3 ns or less at every
corner with the amplifier core drawn and extracted, and a 0.4 Vppd step in 8.9 ns or
less. A small control block (`todra_ctrl`) runs its power-down,
start-up hold and ready flag.

Every figure below is from ngspice on the kit's models, at the five corners of the
specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold
(1.32 V, -40 C) and ff_hot (1.08 V, 85 C). The runs are named under each table.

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
Each p1 clears C2, so at every p2 edge C2 passes the feedforward pair's own offset to the
injection pair. The stage's offset at the read instant therefore differs from its DC offset,
and in a p2 held after clocking the output drifts from one to the other over some
microseconds, equally with or without a signal. The settling figures of the `settle` bench
time the step from the held DC state in p2, so they measure the step's own response.

With rst_n or en low, `todra_ctrl` holds pd, which stops every current of the bias, and
with it the amplifier. The clock generator keeps running (56.5 uA at tt). On enable the logic
releases pd and keeps hold for 12 clocks: the signal switches stay in p1, R2 is shorted so
the injection gates start at vbi, and the CMFB refreshes with 90 fF more a side, so the
output common mode settles within the hold (to within 10 mV of vocm at tt, ss_hot and
ff_hot; see Open items). ready rises two clocks after hold falls.

| event | clocks of ck1 (rising at the start of p1) |
|---|---|
| en high to pd low | 3 edges (two synchronisers, then pd) |
| rst_n released, with en high, to pd low | 5 edges (reset synchroniser, then as en) |
| pd low to hold low | 12 |
| hold low to ready high | 2 |
| en low to pd, hold high and ready low | 3 edges, all three on the same edge |
| rst_n low to pd, hold high and ready low | none (asynchronous) |

## Electrical characteristics

Every row of the specification and the project's own rows, worst over the five corners,
with the amplifier core extracted and on its schematic. Mismatch rows are fixed-seed runs
at tt (10 samples for settling, 30 for offset). Stretch rows are reported as measured and
gate nothing. The tables were printed by `tools/results_table.py`.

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

Runs: extracted, `signoff run` of signoff/core.toml and signoff/todra.toml in the clean-clone CI run of commit 21f9d8a (the two-column core, 20 min 55 s on 8 cores); schematic, `make schematic` at commit f6e2c18 (the same cells and benches; there `dcgain` at ff_cold and `noise` at ss_cold lost an operating point, `transient_convergence`). The command benches (model, logic, flow) were not run on the schematic. "None": no figure at some corner (`signoff/pending`).

Figures that explain the rows, extracted core, from the same run:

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
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 117.589 | 135.178 | 98.5818 | 144.257 | 100.222 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -6.7736 | 10.2015 | 5.2785 | -15.5871 | -9.3183 |
| first correct sample after en rises, following 1 us of power-down, ns (`startup.t_en_ns`) | 629.5 | none | 629.5 | none | 749.5 |
| ready after the first correct sample, the worse of ramp and en, ns (`startup.ready_margin_ns`) | 41.753 | none | 41.852 | none | -78.2555 |
| supply current in power-down, clock running, uA (`startup.idd_pd_ua`) | 56.5315 | 48.9222 | 61.5932 | 53.1078 | 75.634 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 9.24183 | 8.22431 | 10.3317 | 8.0184 | 10.8866 |

The noise contributors at 1 MHz, by group, come from the schematic, where the devices keep
their names (`noise`, `make schematic` at commit f6e2c18):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input-referred noise at 1 MHz, nV/rtHz (`noise.vn_nv`) | 12.2318 | none | 13.3193 | 11.0646 | 14.4869 |
| noise of the main pair at 1 MHz, nV/rtHz (`noise.vn_main_nv`) | 4.6156 | none | 4.80527 | 4.38498 | 5.78542 |
| noise of the feedforward path at 1 MHz, nV/rtHz (`noise.vn_ff_nv`) | 9.53284 | none | 10.3755 | 8.62281 | 10.8816 |
| of which R2, nV/rtHz (`noise.vn_r2_nv`) | 2.66525 | none | 2.31704 | 3.04106 | 3.67527 |
| of which the feedforward pair, nV/rtHz (`noise.vn_ffpair_nv`) | 6.93643 | none | 7.78465 | 6.04938 | 7.68734 |
| noise of the folding sources at 1 MHz, nV/rtHz (`noise.vn_fold_nv`) | 3.85076 | none | 4.02409 | 3.55087 | 4.71187 |
| noise of the PMOS loads at 1 MHz, nV/rtHz (`noise.vn_load_nv`) | 4.52333 | none | 5.01794 | 3.88567 | 5.74562 |

## Behavioural model

The model bench fits the loop of `model/` to the transistors at each corner (extracted
core) and predicts 0.1 % settling of the held 0.8 and 0.4 Vppd steps (README, "Behavioural
model"):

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

Model bench, extracted core, clean-clone CI run of commit 21f9d8a.

## Curves

![0.8 and 0.4 Vppd steps at each corner, feedforward pair on and off](plot_settle.png)

*The error of the rising 0.8 Vppd (blue) and 0.4 Vppd (red) steps of the `settle` bench
against the final value read 10 us later, at each corner, extracted core, with the
feedforward pair on (solid) and off (dashed), and the 0.8 mV band. Drawn by
`tools/plots.py` (`make plots`) from the files that `settle` writes, clean-clone CI run of commit 21f9d8a.*

![Loop gain of the gain-of-2 stage](plot_loop.png)

*Loop gain T of the gain-of-2 stage held in p2 (Tian's double injection, `loop` bench),
extracted core, at the five corners, feedforward path on (solid) and off (dashed). Drawn by
`tools/plots.py` from the files that `loop` writes, clean-clone CI run of commit 21f9d8a.*

![Input-referred noise density](plot_noise.png)

*Left: input-referred noise density of the amplifier held in p2 (`noise` bench, .noise),
extracted core, five corners; the cross marks the specification's 15 nV/rtHz at 1 MHz,
clean-clone CI run of commit 21f9d8a. Right: at the corner of the highest density at 1 MHz, its contributors by group
on the schematic (`make schematic` at commit f6e2c18). Drawn by `tools/plots.py`.*

![todra_core layout](todra_core_layout.png)

*`todra_core`, 401.2 x 447.8 um, drawn by `layout/todra_core.py` (`make layout-png`, the layout of commit 05bbf1d): the
main path in the left column (Cc at the bottom, the main pair and its tail at the top), the
feedforward stack in the right (C2 at the bottom, the feedforward pair and its tails at the
top), the spine bus between them.*

## Departure from the single-pole behavioural form

The technique comes from J. Yan and R. L. Geiger, "Fast-Settling Amplifier Design Using
Feedforward Compensation Technique" (section "Fast settling amplifier architecture"). There
the main amplifier is a single pole A0/(1 + s/wp1), the feedforward path an independent
second-order bandpass with H0, w0 and Q, and with H0 = A0 sqrt(1 - 4Q^2) and
w0 = 2Q wp1/(1 - sqrt(1 - 4Q^2)) both zeros land on wp1 and on the bandpass's lower pole,
which leaves one pole. TODRA departs from that form in six ways.

- The bandpass's lower pole is the main path's own wp1. The injection pair's current
  enters the fold nodes, where the main pair's current goes, and X integrates both on Cc,
  so H(s) = A(s) G s tau2/(1 + s tau2). Its w0 and Q follow from wp1 and tau2 = R2 (C2 +
  Cgi), Q stays below 0.5 for every G, and the two conditions of the paper reduce to one:
  tau2 (1 + G) wp1 = 1. The lower pole tracks by construction.
- The doublet drifts over the corners. wp1 is set by Rx, Cc and the output stage's gain,
  the upper corner by R2 and C2, and G by gm ratios, so the product tau2 (1 + G) wp1 reads
  0.80 to 1.14 over the corners and G 1.30 to 1.58 (model bench), not 1. The zero then misses wp1, and
  the slow residue that it leaves is 0.02 to 0.07 mV of the step (`residue_slow_mv`), inside
  the 0.8 mV band. The settling curves show it as the floor that the error keeps until the
  final value is read, 10 us later.
- Slewing comes first. The 0.8 Vppd step reaches 90 % of its size only after 3.7 (ff_cold) to 5.2 ns (ss_hot) ns
  (`settle.slew_ns`), about half of the settling time, with the fold nodes out of their
  linear range. The feedforward path speeds only the linear part that follows.
- Each pair has its own limit. In the kick the main pair steers its whole tail into one
  fold node, and so does the injection pair, whose gates swing far past its range (344 mV
  differential at tt against about 0.12 V, in a probe of the model's step deck on the
  one-column core;
  `doc/failures.md`) and come back only at the rate of the
  feedforward path's high pole; for some 3 ns after the main pair has left its limit the
  injection pair still delivers its whole tail, and the fold node follows it back. The
  feedforward pair's own limit, in front of C2, sets the small slow tail that a large step
  leaves. The model carries the three limits, each from a DC sweep of the pair alone.
- The switches sit in the loop. The p2 feedback and reference TGs end the 0.4 Vppd step
  near vdd/2 + 0.1 V, the trough of their conductance, where at ss_cold the NMOS has about
  0.48 V of gate drive and the PMOS 0.6 V. In the kit's models a PMOS finger wider than
  10 um has a far higher threshold, and with 20 and 24 um fingers the feedback plate
  trailed the output by tens of mV for 10 ns: a pole at a few tens of MHz inside the loop,
  which made the small step at ss_cold overshoot by 16 mV and settle in 21 ns while the
  sum nodes' common mode dipped 24 mV and followed the lagging plates. With every TG's PMOS
  in fingers of 10 um or less, the small step settles in 4.2 ns at ss_cold. What
  remains of it is the sum nodes' common-mode recovery after the kick (about 1 ns), which a
  differential model does not carry: the model's agreement on the small step is worst at
  ss_cold (91.9 %).
- The output pole remains. The amplifier has two stages with Miller compensation, and the
  output pole with the Miller zero of Rz near and above the crossover sets a phase margin
  of 62.3 to 70.2 deg, not the paper's 90 deg, and bounds the crossover at 99 to 144 MHz, where the
  paper's compensated amplifier is a single pole.

## Open items

These rows and budgets are not met. Each stands in `signoff/pending` with its figures and
its attempts in `doc/failures.md`.

- `startup` and `ready_order`: after start-up the output CM sits +10.2 mV (ss_cold) and
  -15.6 mV (ff_cold) from vocm, against the 10 mV that a correct sample needs, so neither
  row has a value there, and at ff_hot ready rises 78 ns before the CM is within 10 mV. The
  fc loads' controlled part absorbs the fold node's current balance, which moves with the
  corner; three attempts, the third held the CM within 2 mV but lost the loop bench's
  operating points.
- `model_agreement`: 41.8 % at ss_cold and 22.1 % at ff_cold against 15 % (6.6, 5.3 and
  1.9 % at tt, ss_hot and ff_hot); on the 0.4 Vppd step the model is worst at ss_cold
  (91.9 %). The model's slope in the kick stays 6 to 14 % under the transistors'.
- The planted R2 fault fails `model_robustness` with a value at four corners, but the
  faulty circuit's step deck loses its operating point at ss_cold, so it is not counted as
  caught.
- Plan targets and budgets: A0 66.7 dB at ff_hot against the plan's 67.5 (the row's 66 is
  met); noise 14.5 nV/rtHz at ff_hot on the schematic against the plan's 14 (the row's 15 is
  met, 14.3 extracted); slewing to 90 % in 3.7 to 5.2 ns against 2 ns; the clock
  generator's gap 0.86 ns at ss_cold against 0.8 ns (stretch row `clock_gap`); `settle`,
  `ffoffset`, `power` and the model bench over the plan's per-run CPU budgets.
- Stretch row `settling_10ns`: 12.3 ns at ff_hot, 11.1 ns at ss_hot and 9.2 ns at tt
  against 10 ns.
- Beyond the locked corners (`doc/crossings.md`, commit f6e2c18): every row of the
  crossing benches is met where it ran except the stretch row settling_10ns at three
  crossings; three runs lost an operating point (`transient_convergence`).
