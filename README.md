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
with estimated wire loads, commit COMMIT. Mismatch rows use fixed seeds at tt.

RESULTS_TABLE

The settling rows of the specification are for the extracted core; until it is drawn they
are judged on the schematic. The tables below were printed by
`python3 tools/results_table.py build/signoff/todra/spec/table.md COMMIT` after that run.

Further figures from the same run:

FURTHER_TABLE

The plan's first-cut targets, from the same run (`dcgain` prints gm3/gm2 of one output side
and the tail current at zero output):

TARGETS_TABLE

FF_SENTENCE

## Running

On a fresh machine of this project's kind (the kit, ngspice 45 and `signoff` come with it):

```
make          # the whole stage at tt, clocked, printing its figures (about 8 min)
make test     # what CI runs: signoff run on signoff/todra.toml, then signoff/pending
              # (about 18 min on 8 cores)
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

BENCH_TABLE

## Documents

- `doc/design_review.rst`: the review cases of the plan, their fixes and the runs that
  cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- References: J. Yan and R. L. Geiger, "Fast-Settling Amplifier Design Using Feedforward
  Compensation Technique" (the bandpass feedforward conditions, Section "Fast settling
  amplifier architecture"); J. Yan, K.-C. Tiew and R. L. Geiger, "Open Loop Pole Location
  Bounds for Partial Positive Feedback Gain Enhancement Operational Amplifiers" (not used
  on node X).
