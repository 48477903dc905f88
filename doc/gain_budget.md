# DC gain budget at ff_hot

The corner ff_hot (ff, 1.08 V, 85 C, bcs passives) has the lowest level of X: X sits at M2's
gate-source voltage, and ff and 85 C give the lowest threshold. The NMOS half of the folded
cascode, the folding source M4 and the cascode M5, shares that level. This note budgets A1
inside it and finds the rest of the 67.5 dB outside the split.

## Runs
- "sweep": a scratch copy of `benches/dcgain.sp` that takes the held state as the bench does and
  then, for each point, drives vbnc through 1e-3 ohm (or leaves it to the bias) and changes
  device sizes with `alter` before the `tf` and `op` runs; `signoff sim` of that deck at ff_hot
  and ss_hot, schematic, cells of commit 1394c31 of branch wt_gain with the sizes named. The
  bias diodes of the folding sources (XMB1, XMB2, XMB4, XMB8) were scaled with M4, so its
  current stayed near 320 uA; the M2 variants kept its 8 fingers.
- The figures of the designs as drawn come from `signoff sim signoff/todra.toml dcgain` (and
  `loop`, `settle`, `cmloop`), schematic, at the commits of branch wt_gain named in
  `doc/failures.md` ("DC gain at ff_hot: the fold split and the cascode bias that follows X").

## Where A1 is lost
Operating point of the old sizing at ff_hot (dcgain, schematic, commit 1394c31): X at
434 mV, the fold node at 292 mV. M5 keeps 142 mV against a saturation voltage (PSP `vdss`) of
170 mV, so its gm ro is 7.0 (13.3 at ss_hot). M4 (240/3 um, 327 uA) has gds 106 uS; with M1's
27 uS and the injection pair's drain the fold node sees about 6.3 kohm, and the NMOS half
about 45 kohm, against about 660 kohm for the PMOS half (M6 gm ro 62 on M7) and
Rx/2 = 1.2 Mohm. A1 is the NMOS half's. A2 = gm2/(gds2 + gds3) = 4.64 mS/(204 + 43 uS):
M2's output conductance is 83 % of the output node's.

## The split (old sizes)
Forced vbnc, sweep runs:

| corner | vbnc, V | M4 / M5, mV | a0_db | a1v_db | a1_db |
|---|---|---|---|---|---|
| ff_hot | 0.50 | 195 / 241 | 63.54 | 59.12 | 38.10 |
| ff_hot | 0.54 | 228 / 207 | 65.95 | 61.57 | 40.50 |
| ff_hot | 0.56 | 244 / 190 | 65.98 | 61.61 | 40.53 |
| ff_hot | 0.60 | 277 / 157 | 64.31 | 59.95 | 38.86 |
| ff_hot | 0.619 (own diode) | 292 / 142 | 62.75 | 58.42 | 37.30 |
| ss_hot | 0.64 | 232 / 299 | 66.81 | 62.40 | 41.49 |
| ss_hot | 0.68 | 266 / 264 | 67.42 | 63.06 | 42.09 |
| ss_hot | 0.713 (own diode) | 293 / 236 | 67.28 | 62.95 | 41.95 |

The best split gives 66.0 dB at ff_hot and 67.4 dB at ss_hot: 1.5 dB and 0.1 dB short of 67.5.
M4 wants 0.23 to 0.25 V (its `vdss` is 0.205 V at every hot corner); below 0.21 V A1 falls by
about 1.6 dB for each 16 mV. M5 wants 0.19 V or more (`vdss` 0.165 to 0.17 V).

## Outside the split
Best forced split of each variant, sweep runs (a0_db and a1v_db at that vbnc):

| variant | X at ff_hot, mV | ff_hot a0 / a1v | ss_hot a0 / a1v | cost |
|---|---|---|---|---|
| old sizes | 434 | 65.98 / 61.61 | 67.42 / 63.06 | |
| M2 40/0.75 um | 476 | 67.20 / 60.88 | 67.59 / 61.25 | vdss2 0.286 V against 0.29 V at the swing's end, gm2 -15 % |
| M2 30/0.75 um | 532 | 66.87 / 58.17 | 65.62 / 56.51 | a1v misses: vdss2 0.319 V |
| M2 50/0.75 um | 435 | 66.72 / 61.67 | 68.11 / 63.07 | C_X, gm2 -5 % |
| M2 60/1 um | 437 | 67.23 / 61.57 | 68.59 / 62.93 | C_X: phase margin -10 deg at tt |
| M2 80/1 um | 388 | 65.44 / 60.99 | 68.55 / 64.15 | X 46 mV lower |
| M5 48/0.6 um | 435 | 66.50 / 62.10 | 68.22 / 63.86 | phase margin -1.6 deg at tt |
| M5 32/0.4 um | 435 | 65.37 / 61.03 | 67.37 / 63.06 | |
| M4 480/3 um | 441 | 65.81 / 61.14 | 66.81 / 62.23 | none gained |
| M4 210/3 um (fold 274 uA, cascodes 120 uA) | 438 | 66.88 / 62.21 | 69.09 / 64.50 | the cascodes under the 150 uA of the two half-tails; output CM 23 mV low |
| M4 360/4.5 um, M5 48/0.6 um | 435 | 66.95 / 62.52 | 68.59 / 64.20 | gate area on the ibias input |
| M4 480/6 um, M5 48/0.6 um | 435 | 67.31 / 62.88 | 68.96 / 64.57 | gate area on the ibias input, 4 times: the bias did not start within the held benches' 1.2 us at ss_hot |
| M2 50/0.75 um, M5 48/0.6 um, Rz 1 kohm, tracking bias | 442 | 67.33 / 62.19 | 68.45 / 63.37 (bias) | settling 9.9 ns at tt and 13.0 ns at ss_hot against 6.1 and 9.7 ns |

- X's level: a longer M2 at the same W/L lowers its threshold (the reverse short-channel
  effect: 0.186 V at L = 0.5 um, 0.099 V for M4 at L = 3 um, ff_hot), so X falls; a narrower M2
  raises X but raises its saturation voltage, and at 1.08 V the outputs keep only 0.29 V
  at +-0.25 V of swing a side, so a1v falls faster than a0 rises. X's level is not the lever.
- Less fold current helps most (1.1 dB at ff_hot, 1.7 dB at ss_hot for 46 uA less) but puts
  the load branch under the two half-tails, which cut the cascode off in every step (see
  "Settling at ss_cold: the feedforward path overshot after slewing" in `doc/failures.md`),
  and moves the output CM. Not taken.
- A2: M2's length (gds2); M3's length (gds3, +0.4 dB for 280/1.2 to 420/1.8 um, but its gates
  on vbp3 grow 2.25 times and slow the bias start-up as well).
- A1 beyond the split: M4's length at the same W/L (its ro; its gate is a static bias, so only
  its drain capacitance grows on the fold node, but its gate area loads the ibias input, whose
  20 uA charges it at start-up and after a power-down) and M5's length (+0.1 dB at ff_hot for
  0.6 to 0.7 um, +0.1 dB more with M4 270/3.375 um and M5 0.8 um).

## Budget taken
| part | ff_hot a0, dB | a1 / a2, dB | source |
|---|---|---|---|
| old sizes, own diode | 62.75 | 37.30 / 25.45 | dcgain, commit 1394c31 |
| split at its best, old sizes | 65.98 | 40.53 / 25.45 | sweep, vbnc 0.56 V |
| M5 48/0.6 um and the tracking bias (kept) | 66.46 | 41.02 / 25.44 | dcgain, commit 8d15efc |
| with M2 50/0.75 um and Rz 1 kohm (not kept) | 67.33 | 41.22 / 26.11 | dcgain, commit 2439b25 |

The 67.5 dB goal is missed by 1.04 dB at ff_hot; the 66 dB row holds with 0.46 dB. The
designs that reached it drew on M2's length, which slowed the step: with M2 at 50/0.75 um (and
Rz 1 kohm for the phase margin, which then read 63.6 to 76.7 deg) `settle` read 9.89 ns at tt
and 13.03 ns at ss_hot; the same cells with M2 and Rz as before read 5.19 and 9.01 ns. What is left outside the split costs start-up time (M4's and M3's gate area on the
bias inputs), the slew budget (less fold current) or the output swing (a higher X).

## Tracking bias
vbnc is the fold node's level plus M5's gate-source voltage. XMB7 is one finger of M5 at its
current density, and its source sits on XMB15, an M2-length device at about a tenth of M2's
current density: the fold node sits at XMB15's gate-source voltage, which follows X's level
(M2's) over process and temperature and stays about 0.21 V under it at ff_hot. The
difference of two gate-source voltages at different densities grows with temperature, so
M5 keeps less at the cold corners (0.153 V at ff_cold), where the gain has 6 dB to spare.
XMB1C and XMB2C are one finger of M5 too, so the bias diodes run at the fold node's voltage.
XMB6 still feeds the branch from vbp3 (start-up) and XMB14 still pulls vbnc down in
power-down.
