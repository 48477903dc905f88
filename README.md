# TODRA

TODRA is a fully differential, fast-settling residue amplifier for the 25 MS/s baseband
ADC of a direct-conversion receiver, on IHP SG13G2 sg13_lv devices (1.08 to 1.32 V,
-40 to 85 C). A folded-cascode Miller amplifier with a bandpass feedforward path runs in a
flip-around gain-of-2 switched-capacitor stage, aimed at 0.1 % settling of a 0.8 Vppd step
within 15 ns.

This is a first cut: every analog block is transistors, working at typical and run at
every corner. The core is not drawn yet, and the model and the control logic are not
built; every such part, and every row not yet met, is listed in `signoff/pending`.

## Block diagram

One half shown; the circuit is fully differential.

```
 vin  -TG(p1)-+- Cs -+                    +----- Cc + Rz (Miller) -----+
 vref -TG(p2)-+      |                    |                            |
 vin  -TG(p1)-+- Cf -+- sum -+- fc -- X --+- out: M2 (NMOS CS) --------+- vout -- 0.5 pF
 vout -TG(p2)-+      |       |   Rx/2 - mid - Rx/2 (X+ to X-)  M3 (PMOS load)
 vicm -NMOS(p1e)-----+       |                                  ^ gate
                             +- ff: PMOS pair - R1/C1 - C2 - R2 to vbp3
 vout+/- -- cmfb: SC sense, p1 refresh -- vctl -- NMOS (cascoded) -- PMOS diode -- fc loads
 ibias 20 uA -- bias -- tails, folding sources, cascode biases, vbp3, vcmref
 clk -- clkgen -- p1 p1e p2 and inverses;  p1 also shorts vout+/- and X+/-
```

| cell | contents |
|---|---|
| `todra_bias` | 20 uA diode (cascoded), mirrors for the tails, folding sources, cascode biases, vbp3 for M3, vcmref for the CMFB |
| `todra_fc` | PMOS input pair (tail mirrored 10:1 from the 20 uA bias; measured current in the targets table below), NMOS folded cascode, PMOS cascode loads, Rx as two 300 kohm rppd halves |
| `todra_out` | M2 (NMOS common source), M3 (PMOS load, gate from the feedforward network), Cc = 0.65 pF, Rz = 1.2 kohm |
| `todra_ff` | PMOS pair (100 uA tail), NMOS loads with rppd CM sense, R1/C1 low-pass, C2 and R2 high-pass to M3's gate |
| `todra_cmfb` | switched-capacitor CMFB, cascoded control device, 1:1 PMOS mirror onto the fc loads |
| `todra_sc` | Cs = Cf = 0.5 pF (cmim), sampling, reference and feedback TGs, p1e NMOS to vicm, reset TGs across vout and X |
| `todra_clkgen` | non-overlapping clock generator from the kit's standard cells, with rppd-cmim gap delays |
| `todra_ota` | bias, fc, out, ff, cmfb (instances only) |
| `todra_stage` | clkgen, sc, ota (instances only) |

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
| vdd, vss | supply | 1.08 to 1.32 V | |

The enable and reset ports of the plan come with the control logic.

## Results

Worst figure over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
85 C) and ff_cold (1.32 V, -40 C), from `signoff run signoff/todra.toml` on the schematic
with estimated wire loads, commit c2d1899. Mismatch rows use fixed seeds at tt.

| row | limit | worst | unit | corner | status | run |
|---|---|---|---|---|---|---|
| function_tt | at most 1 | 0.13683 | % | tt | met on the schematic | signoff run, schematic, c2d1899 |
| function | at most 1 | 0.19664 | % | ss_cold | met on the schematic | signoff run, schematic, c2d1899 |
| settling | at most 15 | 19.52 | ns | ss_hot | missed on the schematic, pending | signoff run, schematic, c2d1899 |
| settling_mismatch | at most 15 | 14.89 | ns | tt sample 7 | met on the schematic | signoff run, schematic, c2d1899 |
| settling_10ns | at most 10 | 19.52 | ns | ss_hot | missed on the schematic (stretch) | signoff run, schematic, c2d1899 |
| dc_gain | at least 66 | 66.334 | dB | ss_hot | met on the schematic | signoff run, schematic, c2d1899 |
| dc_gain_swing | at least 60 | 64.577 | dB | ss_hot | met on the schematic | signoff run, schematic, c2d1899 |
| phase_margin | at least 55 | 67.7 | deg | ss_hot | met on the schematic | signoff run, schematic, c2d1899 |
| cm_phase_margin | at least 50 | 50.388 | deg | ff_cold | met on the schematic | signoff run, schematic, c2d1899 |
| noise | at most 15 | 19.683 | nV/rtHz | ss_hot | missed on the schematic, pending | signoff run, schematic, c2d1899 |
| power | at most 10 | 1.4936 | mW | tt | met on the schematic | signoff run, schematic, c2d1899 |
| offset_sigma | at most 2 | 1.5087 | mV | tt, sigma of 30 samples | met on the schematic (stretch) | signoff run, schematic, c2d1899 |
| startup | at most 1000 | 759.7 | ns | ss_cold | met on the schematic | signoff run, schematic, c2d1899 |
| model_robustness | at most 20 |  | ns |  | pending (not built) | none |
| model_agreement | at most 15 |  | % |  | pending (not built) | none |
| logic_bench | at most 0 |  | count |  | pending (not built) | none |
| logic_reset | at most 0 |  | count |  | pending (not built) | none |
| flow_violations | at most 0 |  | count |  | pending (not built) | none |
| flow_setup_slack | at least 0 |  | ns |  | pending (not built) | none |
| flow_hold_slack | at least 0 |  | ns |  | pending (not built) | none |
| stage_memory | at most 0.1 | 0.05455 | % | tt | met on the schematic | signoff run, schematic, c2d1899 |
| ff_offset_settling | at most 15 | 19.55 | ns | ss_hot | missed on the schematic, pending | signoff run, schematic, c2d1899 |
| power_corners | at most 10 | 1.739 | mW | ff_cold | met on the schematic | signoff run, schematic, c2d1899 |
| feedback_switch | at most 900 | 539.52 | ohm | ss_cold | met on the schematic (stretch) | signoff run, schematic, c2d1899 |
| clock_gap | at most 0.8 | 0.87653 | ns | ss_cold | missed on the schematic (stretch) | signoff run, schematic, c2d1899 |

The settling rows of the specification are for the extracted core; until it is drawn they
are judged on the schematic. The tables below were printed by
`python3 tools/results_table.py build/signoff/todra/spec/table.md c2d1899` after that run.

Further figures from the same run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.1 % settling in the clocked stage from the p2 edge, ns (`stage.t01_clocked_ns`) | 7.68 | 16.24 | 10.59 | 7.2 |
| sample-to-sample memory after 250-period holds, % of 0.8 V (`stage.memory_pct`) | 0.05455 | 0.022775 | 0.0455375 | 0.033975 |
| 0.1 % settling of the held step, both polarities, ns (`settle.t01_ns`) | 14.65 | 13.81 | 19.52 | 11.3 |
| 0.1 % settling of the rising step with the feedforward pair off, ns (`settle.t01_noff_ns`) | 13.95 | 13.53 | 18.42 | 10.92 |
| 0.1 % settling with 8.4 mV forced at the feedforward pair, ns (`ffoffset.t01_ns`) | 14.68 | 13.83 | 19.55 | 11.39 |
| feedforward pair's drains apart under that offset, mV (`ffoffset.ff_split_mv`) | 91.8655 | 104.954 | 88.9505 | 94.1573 |
| smallest source-drain voltage of the feedforward pair under that offset, mV (`ffoffset.ff_vsd_min_mv`) | 247.157 | 275.982 | 228.991 | 257.929 |
| step to 90 % of its size, ns (`settle.slew_ns`) | 4.85 | 4.58 | 5.7 | 4.02 |
| crossover of the gain-of-2 loop, MHz (`loop.fc_mhz`) | 91.6626 | 100.96 | 73.7198 | 118.018 |
| sign of the output CM response to a vocm step (+1 correct) (`cmloop.cm_step_sign`) | 1 | 1 | 1 | 1 |
| output CM minus vocm after start-up, mV (`startup.cm_err_mv`) | -1.7196 | 8.5111 | -0.118 | -0.5168 |
| input-referred noise at 10 MHz, nV/rtHz (`noise.vn_10m_nv`) | 13.1566 | 11.4226 | 14.8145 | 11.2423 |

The plan's first-cut targets, from the same run (`dcgain` prints gm3/gm2 of one output side
and the tail current at zero output):

| first-cut target | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| A0 >= 2400 at tt (V/V) | 3183 | 3517 | 2073 | 4379 |
| GBW near 200 MHz, estimated as fc A0 / T0 (MHz) | 298.6 | 315.2 | 228.5 | 412.3 |
| input pair's tail >= 150 uA (uA) | 182.5 | 169.5 | 177.9 | 187.7 |
| gm3/gm2 <= 1.3 | 1.022 | 0.9636 | 1.091 | 0.9482 |
| power <= 5 mW (mW) | 1.494 | 1.317 | 1.289 | 1.739 |

The feedforward path's effect, from the same run: the rising step settles to 0.1 % in
14.56 ns at tt with the feedforward pair working and in 13.95 ns with its tail pulled off
(`settle.t01_rise_ns` against `settle.t01_noff_ns`; 13.79 against 13.53 ns at ss_cold,
19.40 against 18.42 at ss_hot, 11.26 against 10.92 at ff_cold). In this first cut the
feedforward path, cut to about 6 % of the step for the second review's S1 and S2, slows
settling by 0.3 to 1 ns instead of speeding it; the network is to be refitted with the
model (`doc/design_review.rst`, D2).

## Running

On a fresh machine of this project's kind (the kit, ngspice 45 and `signoff` come with it):

```
make          # the whole stage at tt, clocked, printing its figures (about 13 min)
make test     # what CI runs: signoff run on signoff/todra.toml, then signoff/pending
              # (24 min on 8 cores for the run above, from a clean clone)
make crossings # each block's shortest bench at six crossings beyond the locked corners,
              # three at a time, outside CI; writes doc/crossings.md
```

`make bench-NAME CORNER=ss_hot` runs one bench at one corner. The project needs the
sign-off command `signoff`, which is part of the machine and not of this repository. Only
its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failure is on
the pending list.

## Benches

Each bench is a plain ngspice deck under `benches/` that prints its figures as
`name = value`, and prints no figure when a measure finds nothing. Clock, references,
input and bias come through source impedances (50 ohm, and 10 Mohm with 1 pF for the bias
current), with 100 ps edges, the supply ramps from zero (`offset` and `power` start at the
operating point with the supply up, see their headers), and the outputs carry the next
stage's 0.5 pF per side. Held-phase and small-signal benches first clock the stage to its
steady state. Every bench runs at the four corners; `settle` also runs 10 fixed-seed
mismatch samples and `offset` 30, at tt.

| bench | what it runs | figures |
|---|---|---|
| `stage` | the clocked stage: +0.2 V held 250 periods (10 us), -0.2 V 250 periods, +0.2 V, then 16 levels over +-0.2 V | `err_pct`, `memory_pct`, `t01_clocked_ns` |
| `settle` | clocked to steady state, held in p2, a 0.8 Vppd reference step each way with the final value 10 us on; the rising step again with the feedforward pair's tail pulled off | `t01_ns`, `t01_rise_ns`, `t01_fall_ns`, `t01_noff_ns`, `slew_ns` |
| `ffoffset` | as `settle`, with 8.4 mV forced in series with one feedforward device, each sign | `t01_ns`, `ff_split_mv`, `ff_vsd_min_mv` |
| `dcgain` | held in p2, the sum nodes servoed through 1e16 H so the amplifier runs open at DC; vod at 0 and +-0.5 V | `a0_db`, `a1v_db` |
| `loop` | held in p2, Tian's double injection between the network's sum nodes and the input pair's gates | `pm_deg`, `fc_mhz`, `t0_db` |
| `cmloop` | a +10 mV vocm step while clocked; then held in p2, double injection at the CMFB's mirror node | `pm_deg`, `cm_step_sign`, `cm_gain` |
| `noise` | .noise held in p2, referred to the input | `vn_nv` (1 MHz), `vn_100k_nv`, `vn_10m_nv` |
| `power` | the clocked stage with a +-0.4 V output swing each period, averaged over ten periods from 6 us on | `p_mw` |
| `startup` | from the supply ramp to a correct sample with the output CM within 10 mV | `t_ns`, `cm_err_mv` |
| `offset` | zero input, clocked; vod over the stage gain | `vos_mv` |
| `switch` | the TGs of `todra_sc` at mid-rail, and Cs | `ron_fb_ohm`, `ron_in_ohm`, `ron_rst_ohm` |
| `clkgen` | the clock generator alone, its outputs loaded by 0.5 pF of switch gates | `gap12_max_ns`, `gap21_max_ns`, `early_max_ns` |

CPU seconds of one ngspice thread, as each deck prints them (`rusage time`) in the run
above; the budget is the plan's (2 min for a settling run, 1 min for the others):

| bench | CPU at tt, s | largest over its runs, s | runs | budget, s |
|---|---|---|---|---|
| stage | 794 | 824 | 4 | 60 |
| settle | 247 | 313 | 14 | 120 |
| ffoffset | 297 | 297 | 4 | 120 |
| dcgain | 31 | 52 | 4 | 60 |
| loop | 41 | 44 | 4 | 60 |
| cmloop | 40 | 59 | 4 | 60 |
| noise | 36 | 40 | 4 | 60 |
| power | 178 | 193 | 4 | 60 |
| startup | 146 | 146 | 4 | 60 |
| offset | 50 | 50 | 30 | 60 |
| switch | 0.0063 | 0.0071 | 4 | 60 |
| clkgen | 21 | 33 | 4 | 60 |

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
