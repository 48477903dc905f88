# Design failures

Each note gives what failed, its cause, the fix and the run that showed it. Runs named
"scratch" were short decks around `todra_ota` with ideal clock levels (not kept as
benches), on the schematic, on the working tree before the commit named.

## Output common mode 74 mV low at tt
- Seen: scratch operating-point transient of `todra_ota` at tt, before c8c237d. The
  output common mode sat at 0.526 V against vocm = 0.600 V.
- Cause: in a switched-capacitor CMFB the output CM error equals the control voltage that
  the loop needs minus `vcmref`. The folding sources ran at 152 uA (Vds 0.26 V against
  0.45 V in their diode) and the tail at 222 uA, so the loads needed 40 uA instead of 60 uA
  and vctl sat 77 mV below `vcmref`.
- Fix: the control device `XMC` was made wide (gm/Id near 20) and carries the whole load
  current 1:1, the folding sources and the tail were rescaled, and the `vcmref` replica was
  resized. Error after the fix: -3 mV at tt.

## Output common mode spread of 30 mV over corners
- Seen: the same scratch deck at the four corners, before 5b0e365: -3 mV (tt), +10 mV
  (ss_cold), +16 mV (ss_hot), -15 mV (ff_cold).
- Cause: the 20 uA bias diode runs at Vds = Vgs (0.45 V) while the folding sources sit at
  0.15 to 0.2 V, so the fold-to-tail ratio moved with the corner.
- Fix: `XMB1C` and `XMB2C` cascode the bias diode and the tail mirror's NMOS at the fc
  cascode's current density, so both run at the fold node's voltage; `vcmref` replica
  recentred. Scratch result after the fix: -2.9 mV (tt), +8.9 mV (ss_cold), +4.7 mV
  (ss_hot), -4.0 mV (ff_cold).

## Open-loop gain 64.7 dB at tt (first cut)
- Seen: scratch .ac of `todra_ota` loaded by 0.8 pF, tt, before c8c237d: A0 = 64.7 dB,
  A1 = 39.6 dB, A2 = 25.1 dB.
- Cause: the NMOS side of the folded cascode had Rout near 150 kohm, no larger than
  Rx/2, because X sits one Vgs of M2 (0.38 to 0.41 V) above ground and leaves the folding
  source and the cascode about 0.2 V each. The NMOS intrinsic gain of sg13_lv at such Vds
  is 18 to 25.
- Fix: folding sources at gm/Id 15 and L = 2 um, cascodes at L = 1 um, Rx/2 from 167 to
  250 kohm, input pair at gm/Id 14, M2 at L = 1 um. Scratch result: 70.9 dB (tt),
  67.5 dB (ss_hot). This breaks the plan's Rout >= 10 Rx/2: Rout and Rx/2 are now of the
  same size, so wp1 and wz depend on transistor output resistance as well as on Rx Cc
  (see `doc/design_review.rst`, D1).

## Phase margin 50 deg after the gain fix
- Seen: the scratch .ac, tt, before c8c237d: 50 deg with Cc = 0.5 pF.
- Cause: the wider input pair raised gm1/Cc and the longer M2 added capacitance on X,
  which lowered the output pole.
- Fix: Cc = 0.65 pF and Rz = 1.2 kohm. Scratch result 62 deg (tt), 57.5 deg (ff_cold) with
  a lumped 0.8 pF load; the loaded loop is measured by the `loop` bench.

## Clock generator gaps above the plan's window at ss_cold and ss_hot
- Seen: `clkgen` bench at ss_cold: gap12 0.839 ns, gap21 0.877 ns, early 0.458 ns; ss_hot:
  gap21 0.826 ns, early 0.449 ns (window 0.4 to 0.8 and 0.2 to 0.4 ns).
- Cause: with standard cells alone the gaps spread 2.4x from ff_cold to ss_cold while the
  window is 2x wide.
- Fix so far: rppd-cmim delays in the non-overlap loop, which cut the spread to 2.04x,
  not enough. Still open and listed in `signoff/pending`. A delay that depends less on the
  process corner (a current-starved stage) is the next attempt.

## Sampling TG on-resistance 1.4 kohm at ss_cold
- Seen: `switch` bench at ss_cold with a 48 um NMOS in 8 fingers.
- Cause: at mid-rail and ss_cold the PMOS is nearly off and the NMOS sets Ron; narrow
  fingers raise its threshold.
- Fix: two wide fingers. 818 ohm (input TG) and 540 ohm (feedback TG) at ss_cold.

## Stage bench over its CPU budget
- Seen: `stage` at tt took 2 min 25 s at one thread (budget 1 min).
- Cause: about 2.4 ms per time point for the whole stage with the PSP models, and 12
  points per ns at the clock edges; the hold periods that expose the feedforward
  network's slow state make the run 9 us long.
- Fix so far: reltol 1e-3 (moves err_pct by 0.008 % against 1e-4), holds of 100 periods
  (4 us, 2.7 time constants of the feedforward high-pass) instead of 5/wp1. Still over
  budget, and the hold is shorter than the plan's 5/wp1; both are listed.
