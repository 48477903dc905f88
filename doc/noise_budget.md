# Noise budget at ff_hot

The row `noise` is the input-referred density at 1 MHz, at most 15 nV/rtHz; the schematic
aims at 14 nV/rtHz at every corner. ff_hot (ff, 1.08 V, 85 C) is the worst corner on the
schematic. Above P3 the fold node's input transconductance is gm1 (1 + G), so

    vn^2 = (v1/(1 + G))^2 + (vf G/(1 + G))^2

with v1 the main path's own input noise (main pair, folding sources, fc loads, cascodes) and
vf the feedforward path's (its pair, tails and Rs, its loads and CM sense, R2 low-passed by
C2, the injection pair). The groups below are printed by `noise` (vn_*_nv), each in power
over the gain.

## Starting point

`noise`, ff_hot, schematic, commit e185c34 of branch wt_ff (G restored: 120 uA a side in
the feedforward pair, Rs 0.6 kohm, wide fd loads, rsil CM sense of 2.4 kohm, C2 7.5 pF;
`loop` at ss_cold reads g_ff 1.09, and the main groups put G near 1.04 at ff_hot):

| group | nV/rtHz | nV^2/Hz | share |
|---|---|---|---|
| main pair (M1) | 5.83 | 34 | 13 % |
| feedforward pair M11 and Rs | 7.62 | 58 | 23 % |
| feedforward tails M10 | 2.36 | 6 | 2 % |
| fd loads M12 and CM sense | 5.31 | 28 | 11 % |
| R2 | 5.19 | 27 | 11 % |
| injection pair M14 and M13 | 4.81 | 23 | 9 % |
| folding sources M4 | 4.76 | 23 | 9 % |
| fc loads M6, M7 (M7 alone 7.07) | 7.07 | 50 | 20 % |
| rest (cascodes, output stage, CMFB, switches) | 1.78 | 3 | 1 % |
| total | 15.87 | 252 | |

Before G was restored (G near 0.26 at ff_hot, M11 with 76 mV across it) the same bench read
23.29 nV/rtHz. At 10 MHz the total is 11.55 nV/rtHz, so about half of the power at 1 MHz
is flicker; in the two input pairs it is most of it.

## Allocation

14 nV/rtHz is 196 nV^2/Hz; the allocation leaves 8 for the other corners' spread.

| group | now | allotted | lever | cost |
|---|---|---|---|---|
| main pair | 34 | 31 | 1 + G only (the pair is sized for gm1 and the sum node) | none here |
| folding sources | 23 | 21 | 1 + G only | none here |
| rest | 3 | 3 | | |
| feedforward pair M11 | 58 | 38 | L 0.3 -> 0.5 um: flicker power x 0.6 | +0.1 pF on each sum node (beta about 5 % lower), Vsg up about 20 mV (fs up: M11 keeps more, the tails about 20 mV less at ss_cold); Gm down about 6 %, RC up to match |
| feedforward tails | 6 | 6 | a single tail with Rs/2 in each leg makes them common mode | 36 mV of the tails' headroom at ss_cold for 6 nV^2: not taken |
| fd loads and CM sense | 28 | 24 | M12 out of deep weak inversion (less gm) within the Vsd surplus | fd higher, so M11 loses what fd gains |
| R2 | 27 | 27 | C2 already 5 -> 7.5 pF at the same tau2 (R2 154 kohm); 10 pF would give 20 | 1.25 pF and about 830 um^2 a unit; the p1 reset scaled with C2 |
| injection pair | 23 | 23 | L longer | Cgi up: the fd pole, and so the phase margin |
| fc loads | 50 | 22 | M7 split: a long fixed part (120/2 um, 120 uA, on its own mirror of the fold bias) and a short part on vpl (16/0.5 um, about 50 uA) | 20 uA more, about 0.15 pF more at the cascode source (its pole stays above 1 GHz), CM loop gain x 0.4 (the CMFB's sense divider takes part of it back) |
| total | 252 | 195 | | |

The main pair's and the folding sources' shares fall only with 1 + G, which the phase
margin bounds: G near 1.1 at ss_cold already takes `loop` to 57.6 deg there (`loop`, ss_cold,
schematic, commit e185c34). The thermal part of M7 does not move with its area: at 1 MHz it is
about 20 nV^2 of the 50, set by its current and its 0.33 V of room under the cascode.

## Result

After sizing (`noise`, schematic, commit 67bff3c of branch wt_ff; G from `loop` at the same
commit):

| group, nV/rtHz | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| total (vn_nv) | 12.16 | 10.55 | 13.29 | 10.95 | 14.48 |
| main pair | 4.59 | 3.61 | 4.80 | 4.35 | 5.80 |
| feedforward pair, Rs (and tails) | 6.93 | 6.07 | 7.79 | 6.04 | 7.69 |
| of which the tails | 2.29 | 2.35 | 2.55 | 2.00 | 2.09 |
| fd loads and CM sense | 4.50 | 4.04 | 4.95 | 3.95 | 4.82 |
| R2 | 2.67 | 1.94 | 2.32 | 3.05 | 3.66 |
| injection pair | 3.90 | 3.12 | 4.13 | 3.55 | 4.78 |
| folding sources | 3.81 | 3.03 | 4.00 | 3.48 | 4.73 |
| fc loads | 4.38 | 3.52 | 4.89 | 3.70 | 5.64 |
| rest | 1.56 | 3.19 | 2.44 | 1.13 | 1.74 |
| at 10 MHz | 9.25 | 8.19 | 10.34 | 8.04 | 10.96 |
| G (`loop` g_ff) | 1.17 | 1.24 | 1.30 | 1.02 | 1.04 |

What was done against the allocation, at ff_hot:
- G: 0.26 to 1.04 (fd set from weak-inversion loads, the pair at 180 uA with Rs 0.4 kohm,
  the CM sense 1.9 kohm of rsil and rppd). The main pair fell from 9.55 to 5.80, the folding
  sources from 7.96 to 4.73.
- R2: C2 5 to 15 pF a side at the same tau2 (R2 78 kohm): 11.65 to 3.66.
- fc loads: the split current source, 11.64 to 5.64 (with G).
- Feedforward pair: no lever moved it. At 216/0.3 and 144/0.5 um it read as much or more
  (doc/failures.md); its current from 120 to 180 uA took it from 7.97 to 7.61 with G held.
  Its share grows with G/(1 + G), and at 7.7 it is now the largest group.
- Left: ff_hot misses the 14 nV/rtHz aim by 0.48 (the row's 15 holds at every corner). The
  next levers are outside these cells: the main pair's and the folding sources' gate area,
  or G from the injection pair's current (the folding sources' budget), which would let g1
  and with it the feedforward pair's share fall.
