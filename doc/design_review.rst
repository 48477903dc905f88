Design review
=============

The plan of record was reviewed before design work (cases R1 to R13) and read a second
time against the specification (cases S1 to S4). The first circuit and revision 2 of the
plan were reviewed in turn (cases R14 to R25), which led to revision 3. The drawn core
and revision 4 were reviewed at points of the specification's ranges outside the four
corners and at another step size (cases R26 to R37), which led to the fifth corner ff_hot, the circuit now in ``cells/``,
the two-column core layout and the model's three pair limits. The table keeps each failing case, its
severity, what was done about it, and the bench or run that covers it. Figures are from the
schematic at the commit named in the README's table of results, unless a row says
otherwise. Cases D1 to D3 record where the first-cut circuit departs from the plan, and why.
Cases F1 and F2 were found by the benches on the revision 5 circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - CMFB sign: a sense of vout_cm that pulls the folding sinks closes a positive loop
       and latches the outputs.
     - serious
     - vctl drives ``XMC``, mirrored 1:1 by the PMOS diode ``XMPD`` onto the fc loads:
       vout_cm up, load current up, X up, vout_cm down. A +10 mV step on vocm moves the
       output CM up (``cm_step_sign = 1`` at every corner).
     - ``cmloop`` (``cm_step_sign``, ``cm_gain``, ``pm_deg``), ``startup``
   * - R2
     - Rx across X loads each half with Rx/2, so A1 and wp1 come out 2x off.
     - serious
     - Sized as A1 = gm1 (Rx/2 || Rout). Rx/2 = 300 kohm. See D1 for Rout.
     - ``dcgain`` (``a0_db``) at every corner
   * - R3
     - Feedforward poles placed at fixed frequencies give a slow tail in the A + H S form.
     - serious
     - Network poles set as ratios of Rx Cc with the same devices: R1 = Rx/2, C1 plus
       C2 in series with Cgs3 near Cc (high pole near wz), R2 = 4 Rx/2 (low pole near
       2 wp1, where the linear A + H S sketch is least sensitive to it).
     - ``settle`` (``t01_ns``, ``t01_noff_ns``)
   * - R4
     - Slewing of X at I_tail/(2 Cc) takes 4.8 ns of the budget.
     - serious
     - Tail 200 uA, load branch 60 uA per side. Measured slewing to 90 % of the step is
       4 to 6 ns (README), over the plan's 2.5 ns budget (listed).
     - ``settle`` (``slew_ns``, both polarities)
   * - R5
     - Held-phase and AC benches have no DC path on the sum nodes and vctl.
     - serious
     - Every held or small-signal bench runs the clocked transient from the supply ramp
       first; the sum nodes and vctl are then fed through 1e16 H (resonance in the mHz
       range) from the values read, and vctl from the CMFB's DC law.
     - ``settle``, ``dcgain``, ``loop``, ``cmloop``, ``noise``
   * - R6
     - Mid-rail TGs at ss_cold, 1.08 V, are 4.9 kohm at 10/20 um.
     - serious
     - NMOS in two wide fingers (narrow fingers raise the threshold): input TG 818 ohm,
       feedback TG 540 ohm at ss_cold. Gate boosting not needed.
     - ``switch`` (``ron_fb_ohm``, ``ron_in_ohm``, ``ron_rst_ohm``) at every corner
   * - R7
     - M2 at gm/Id 10 leaves 60 dB at 1.0 Vppd short at ss_hot.
     - serious
     - M2 and M3 at gm/Id 12 to 13.
     - ``dcgain`` (``a1v_db``) at ss_hot
   * - R8
     - gm3 = 2 to 2.5 gm2 needs a huge M3 whose capacitance costs phase margin.
     - serious
     - gm3/gm2 near 1, the feedforward gain is taken in the pair (and kept small, see S1).
     - ``loop`` (``pm_deg``), ``settle``
   * - R9
     - Noise split underestimates the feedforward branch.
     - moderate
     - Feedforward pair at gm/Id 15 and 0.75 mS. The row is missed at every corner
       (README); a .noise run with per-device output shows the main pair, its PMOS loads
       and the folding sources (gm/Id 15, gm above gm1) on top. A longer input pair
       (0.5 um) made it worse (18.6 against 17.6 nV/rtHz at tt). Listed.
     - ``noise`` at every corner
   * - R10
     - beta and the switch poles were left out of the PM budget.
     - moderate
     - The ``loop`` bench breaks the loop inside the real network, switches and
       mirrors included.
     - ``loop``
   * - R11
     - The p1 reset shorts the outputs but leaves X apart by A1 Vos.
     - moderate
     - p1 also shorts X+ to X- (``todra_sc``). Clocked settling is measured from the
       p2 edge (README); at ss_cold it is the slowest of the corners, inside the 19 ns of
       p2 but over the step row's 15 ns (listed).
     - ``stage`` (``t01_clocked_ns``), ``offset``
   * - R12
     - The doublet's slow mode spans tens of periods; a final value at 300 ns hides it.
     - moderate
     - ``settle`` reads the final value 10 us after the step; ``stage`` prints
       ``memory_pct``. Measured memory after 250-period holds is at most 0.055 % of
       0.8 V (tt, README), under the own row's 0.1 %, so the feedforward network is not
       reset in p1.
     - ``stage`` (``memory_pct``), ``settle``
   * - R13
     - An 8-clock hold in p1 starves the CMFB; CI CPU near its limit.
     - moderate
     - The clock generator gates only the signal phases with hold; the CMFB phases p1c and
       p2c run freely (D6), and the CMFB refreshes with a larger capacitor in hold (D9).
       CPU per bench is in the README. The held benches leave the logic's cells out and
       ``stage`` runs the logic as XSPICE primitives; the clean-clone CI run of commit
       8af8913 took 26 min 50 s, with ``stage`` and ``startup`` still over their per-run
       budgets (``cpu_budget``, listed).
     - ``startup`` (``ready_order``), README bench table
   * - S1
     - A feedforward share of 43 % of a full step moves M3's gate and X by 0.17 V, nearly
       turning off one side of the class-A output.
     - serious
     - Feedforward share cut to about 6 % (g1 near 11, gm3/gm2 near 1, A1 near 150). A
       probe run of the settle deck (scratch copy with the M2 and M3 currents saved, tt and
       ss_hot, commit c8c237d cells with Rx/2 = 250 kohm) showed the M3 gates moving by
       20 mV at most and M3's current falling to 78 % (tt) and 80 % (ss_hot) of its
       standing value. M2 on one side falls to 14 % (tt) and 19 % (ss_hot) while the
       output slews: that is the class-A stage slewing a 0.8 V step, not the feedforward
       share, and it is inside the measured ``slew_ns``.
     - ``settle`` (``t01_rise_ns``, ``t01_fall_ns``, ``slew_ns``); the current probe is a
       scratch run, not in CI. The model bench budgets the headroom at every corner: its
       largest fall of X in the step, through M2's own DC curve, against M2's gate drive
       (``x_margin_mv``), and vbp3's excursion against M3's gate drive (``m3_margin_mv``)
   * - S2
     - Offset times g1 = 50 to 100 saturates the open-loop feedforward pair.
     - serious
     - g1 near 11 with rppd CM-sense loads (30 kohm each). The ``ffoffset`` bench forces
       8.4 mV (3 sigma of the 2.8 mV difference of the two pairs' offsets at 2 mV each) on
       one feedforward device through its threshold (``delvto``), each sign, and settles
       both step polarities at every corner. Its drains then sit 89 to 105 mV apart, each
       device keeps at least 229 mV from source to drain (ss_hot), and settling moves by at
       most 0.09 ns against the ``settle`` bench (whole ``signoff run``, commit 7348110). Kept as the own row ``ff_offset_settling`` (15 ns), missed at ss_hot
       with the settling row (listed).
     - ``ffoffset`` (``t01_ns``, ``ff_split_mv``), ``offset`` (30 samples)
   * - S3
     - ``ready`` rises after 8 clocks while M3's gates settle over microseconds.
     - serious
     - M3's gates sit on vbp3 (R21), so no gate creeps at start-up. ``todra_ctrl`` holds
       the stage for 12 clocks after pd falls, with R2 shorted (D8) and the CMFB's hold
       refresh (D9), and raises ready two clocks after the hold. ``startup`` cycles en
       after 2 us of power-down; the own row ``ready_order`` requires ready after the
       first correct sample with the output CM within 10 mV, both from the supply ramp
       and after the power-down. Figures in the README's table of results.
       An earlier creep had misled two benches: ``power`` averaged at 1 us (2.55 mW at tt,
       against 1.49) and ``offset`` read at 1 us. Both now start at the operating point
       with the supply up; ``power`` averages from 6 us on (``doc/failures.md``).
     - ``startup`` (``t_ns``, ``t_en_ns``, ``ready_margin_ns``), ``power``, ``offset``
   * - S4
     - 16 samples are too short to see the slow state.
     - moderate
     - ``stage`` now holds +0.2 V for 250 periods (10 us, the plan's 5/wp1 and more than
       six time constants of the high-pass R2 (C2 + Cgs3)), then -0.2 V for 250 periods,
       then +0.2 V, before the 16 samples, and takes all of them into ``err_pct`` and
       ``memory_pct``. At tt the memory read 0.023 % after 100-period holds and 0.055 %
       after 250 (``signoff sim``, tt): the longer hold does show more of the slow state.
       Kept as the own row ``stage_memory`` (0.1 %). The run takes about 7 min at one
       thread (CPU, listed).
     - ``stage`` (``err_pct``, ``memory_pct``)
   * - D1
     - Departure: Rout of the fc is about Rx/2, not 10 Rx/2, so wp1 and wz are not set by
       Rx Cc alone.
     - moderate
     - The NMOS side of the fold has 0.2 V per device under X near 0.4 V, which limits its
       output resistance. Accepted for the first cut; the network ratios are to be refitted
       by the model.
     - ``dcgain``, model fit (pending)
   * - D2
     - Departure of the first circuit (replaced by revision 3, R14): the feedforward share
       was about 6 % of the plan's 75 %.
     - moderate
     - Taken for S1 and S2. In this first cut the feedforward path does not shorten
       settling: with the pair off the step settles about as fast or faster
       (``t01_noff_ns`` against ``t01_ns`` in the README). With C2 = 2 pF the gap grew
       (14.8 against 12.6 ns at tt), so C2 stayed at 1 pF. The network is to be refitted
       with the model.
     - ``settle``
   * - D3
     - Departure: the CMFB control device is cascoded, and a 200 fF capacitor on vctl
       divides the sensed CM.
     - moderate
     - The cascode keeps the output CM within 10 mV of vocm at every corner; the divider
       and shorter fc loads moved the CM crossover below the mirror pole at vpl (the CM
       loop first rang at about 140 MHz with a phase margin near 15 deg). The ``cmloop``
       probe reads about -177 deg at 1 kHz and takes the margin as 180 deg plus the phase
       at crossover; a held-p2 transient kick of the output CM (scratch) settled within
       about 5 ns with one undershoot.
     - ``cmloop``, ``startup``
   * - R14
     - The feedforward path summed at M3's gate slowed settling instead of speeding it
       (14.65 against 13.95 ns with the pair off, tt) and its pair clipped.
     - serious
     - Revision 3: the FF current is injected at the fold nodes by a tailed PMOS pair (XM14)
       whose gates sit on C2 and R2, so the bandpass shares wp1; M3 sits on vbp3. Own row
       ``ff_speedup`` (t01 with the pair off over t01 with it on, at least 1.5) and own row
       ``ff_crossover`` (loop crossover with the pair on over off, above 1: the path's sign).
     - ``settle`` (``ff_speedup``), ``loop`` (``fc_ratio``)
   * - R15
     - X rose on the PMOS load branch alone at 92 V/us, so slewing took 4 to 5.7 ns.
     - serious
     - Load branch 170 uA against Cc = 1 pF, and the two tails' halves (90 + 60 uA) under it,
       so no cascode cuts off in the kick. The rising-X slew is near 170 V/us, below the
       plan's 200 V/us, because every microamp of the load branch also flows in the folding
       sources and costs DC gain (R23). The single-ended slew times are printed by ``settle``.
     - ``settle`` (``slew_ns``, ``slew_se_ns``)
   * - R16
     - Noise missed at every corner, flicker-dominated at 1 MHz.
     - serious
     - Pairs at 144/0.3 um (gm/Id near 19), long FF loads (8/2 um) and fc loads (L = 1 um),
       injection pair at 60/0.4 um. Still missed; three attempts recorded in
       ``doc/failures.md`` and the row is listed in ``signoff/pending``.
     - ``noise`` (contributors printed)
   * - R17
     - beta was 0.31, not 0.42, so the crossover was low.
     - serious
     - beta is printed by ``loop``. Pair gates at L = 0.3 um: at L = 0.5 um the scratch deck
       read beta 0.28.
     - ``loop`` (``beta``, ``t0_db``, ``fc_mhz``)
   * - R18
     - Margins on met rows too thin for extraction and mismatch.
     - serious
     - Schematic targets checked against the extracted core at every corner (README, side by
       side).
     - every row, both netlists
   * - R19
     - CPU per bench far above budget.
     - moderate
     - One bench harness; ``settle`` and ``ffoffset`` start from the held DC state. The
       extracted core's fingers are merged back into multi-finger devices and its floating
       nets eliminated (``tools/reduce_extracted.py``): one finger a device ran 17 times
       slower in a scratch transient. The held benches simulate ``todra_analog`` with the
       logic's running state, and ``stage`` runs the logic as XSPICE primitives. CPU per
       bench is in the README: CI takes 26 min 50 s on 8 cores and about 184 CPU-minutes,
       ``stage`` about 1200 s and ``startup`` about 530 s a run (``cpu_budget``, listed).
     - README bench table, CI log
   * - R20
     - Clocked settling 16.24 ns at ss_cold, cause not traced.
     - moderate
     - Own row ``clocked_settling`` (15 ns at every corner).
     - ``stage`` (``t01_clocked_ns``)
   * - R21
     - The output pole, bounded by M2's fT, capped the crossover; M3 alone fed the rising slew.
     - serious
     - M2 at 40/0.5 um and 660 uA (M3 at 280/1.2 um, 30:1 from vbp3). A scratch deck showed
       the output pole near 270 MHz with M2 at 24/0.8 um and 455 uA (phase margin 51 deg);
       at 660 uA it read 75 deg.
     - ``loop`` (``pm_deg``, ``fc_mhz``, ``fc_noff_mhz``)
   * - R22
     - The kick drove an untailed injection device out of saturation; fd clipped.
     - serious
     - Tailed PMOS injection pair (XM14, own tail XM13), g1 near 1.25, C2 = 5 pF a side
       (four 1.25 pF units). ``settle`` prints fd's largest excursion and the output CM
       excursion.
     - ``settle`` (``fd_exc_mv``, ``cm_exc_mv``), ``noise``
   * - R23
     - A larger load branch and the injection current cut A0 below 66 dB at ss_hot.
     - serious
     - Folding sources at 2 uA/um in 10 um fingers (Early voltage doubles against weak
       inversion) at L = 3 um, wide pairs for gm1, M3 at L = 1.2 um, Rx/2 = 1.2 Mohm.
       ``dcgain``
       prints a1_db and a2_db.
     - ``dcgain`` at every corner
   * - R24
     - The FF pair's tail lost headroom at ss_cold.
     - serious
     - FF pair at the main pair's size and current, split tails with Rs = 1 kohm between
       them. ``dcgain`` prints the tails' source-drain voltages.
     - ``dcgain`` (``vsd_fftail_mv``), crossings
   * - R25
     - The held final value read 1.67/wp1 after the step hid 19 % of the slow residue.
     - serious
     - ``settle`` reads the final value 10 us after each step; at ss_hot the 5, 10 and 20 us
       readings were compared once (``doc/failures.md``).
     - ``settle``
   * - D4
     - Departure: C2 is reset in p1 (XM15 across the injection gates, XM16 across fd).
     - moderate
     - Without it the sum-node kick of each p2 left a signal-dependent average on fd that the
       high-pass passed at every change of level: ``stage`` read memory_pct 1.81 % at tt;
       with the gates alone reset, 0.127 %; with both plates, 0.004 % (``signoff sim``
       stage, tt, schematic, commits before 99e4943). The held-step benches, where p1 is
       low, see the full doublet.
     - ``stage`` (``memory_pct``)
   * - D5
     - Departure: G is about 0.75, below the plan's 1 to 2.
     - moderate
     - A larger g1 or injection gm lowers the fd pole, which at ss_cold sits near the
       crossover (``doc/failures.md``, "Crossover ratio under the plan's 1 + G"). The loop's
       crossover ratio is 1.44 to 1.83 over the corners; the own row ``ff_crossover`` holds
       its sign, and ``ff_speedup`` its effect on settling.
     - ``loop`` (``fc_ratio``), ``settle`` (``ff_speedup``)
   * - D6
     - Departure: the clock generator gates the signal phases with the logic's hold (a NOR on
       p1 and p1e, a NAND on p2) and drives the CMFB from free-running copies (p1c, p2c).
     - moderate
     - R13 asks that the hold keep the CMFB toggling; gating inside the generator keeps one
       gate level in every phase, so the non-overlap gaps are unchanged in kind
       (``clkgen``). hold changes on the logic's clock, which rises at the start of p1, after
       the p2 predriver has fallen, so neither gated phase glitches.
     - ``clkgen``, ``startup``
   * - D7
     - After a power-down, the bias stayed off: vbnc came from a PMOS on vbp, and vbp's
       current passes a cascode whose gate is vbnc (scratch ``loop`` deck, tt).
     - serious
     - XMB6 mirrors vbp3, whose NMOS has no cascode, so vbnc follows the input current alone
       (``doc/failures.md``, "Bias held off after a power-down").
     - ``startup`` (en cycled after 2 us of power-down)
   * - D8
     - The injection gates settle to vbi through R2 (C2 + Cgi), about 1.2 us, longer than
       the start-up row allows.
     - serious
     - XM17A and XM17B short R2 while the logic holds the stage, as the plan has it; ready
       rises two clocks after the hold ends, after the first sample.
     - ``startup`` (``t_en_ns``, ``ready_margin_ns``)
   * - D9
     - After a power-down the output CM came back 120 ns after ready rose (``startup`` at
       tt): in power-down the CMFB's refresh pumped vctl to the junction clamp, and vctl's
       capacitance to ground (about 0.5 pF) took ten clocks to recharge through the 30 fF refresh capacitors.
     - serious
     - In hold a further 90 fF joins each refresh capacitor (XCHA, XCHB), shorted out of
       hold. The output CM is within 10 mV four clocks after pd falls, inside the hold
       (``doc/failures.md``, "Output CM late after a power-down").
     - ``startup`` (``ready_order``)

   * - R26
     - ff, 85 C, 1.08 V, outside the four corners: ``dcgain`` 62.75 dB (a1v 58.4 dB) and
       ``noise`` 22.3 nV/rtHz on the extracted core; M5 kept 0.14 V.
     - serious
     - Fifth locked corner ff_hot; every row of both configurations runs there in CI. The
       gain and noise fixes are R32 to R34. ``make crossings`` moved to ff and ss at 1.32 V,
       85 C, with ``settle`` and ``noise`` added (``doc/crossings.md``).
     - every row at ff_hot; ``make crossings``
   * - R27
     - ss_cold, a 0.4 Vppd step settled in 21.3 ns (overshoot 16 mV); the clocked stage's
       small samples took 12.8 ns.
     - serious
     - Traced with probes at ss_cold (``doc/failures.md``, "A 0.4 Vppd step settling in
       21.9 ns at ss_cold"): the sum nodes' CM followed the reference and feedback plates,
       which lagged through the p2 TGs near 0.6 V, where at ss_cold both devices are near
       threshold; the TGs' PMOS had 20 and 24 um fingers, which in the kit's models have a
       far higher threshold than 10 um fingers. Every TG PMOS of ``todra_sc`` is now in
       fingers of 10 um or less (reference 80 um, feedback 120 um). Schematic, ss_cold:
       t01_small_ns 5.18 ns (21.9), the clocked samples 7.65 ns (14.89). ``settle`` prints
       ``t01_small_ns``, ``overshoot_small_mv``, ``sum_cm_small_mv``; own row
       ``settling_small``; ``switch`` prints the largest Ron over the signal range. On the
       extracted core (clean-clone CI run of commit 6d42e5c) the small step settles in 6.8 to 11.4 ns and the clocked
       samples in 7.0 to 11.7 ns at the five corners; ff_speedup is 1.53 to 2.12.
     - ``settle`` (``t01_small_ns``), ``stage`` (``t01_clocked_ns``), ``switch``
       (``ron_fb_max_ohm``, ``ron_ref_max_ohm``)
   * - R28
     - Noise 23.3 nV/rtHz at ff_hot on the schematic.
     - serious
     - G restored first (R33), then the allocation in ``doc/noise_budget.md`` before sizing:
       the fc loads split into a long fixed part and a short CMFB part, the feedforward pair
       at 180 uA, C2 = 15 pF with R2 = 78 kohm. ``noise`` prints the feedforward path's
       groups. Extracted core (clean-clone CI run of commit 6d42e5c): 10.4 to 13.9 nV/rtHz, the worst at ff_hot.
     - ``noise`` at five corners
   * - R29
     - Model against transistors 18 to 22 %.
     - moderate
     - A block simulation in the model bench (``model/decks/pairs.sp``: the main, injection
       and feedforward pairs alone on their tails) gives each pair's limit, the injection
       pair's behind the feedforward path's high pole, so the fold node's recovery after the
       kick follows from the circuit; the feedforward pair's Miller term on the sum nodes
       joins the fitted loop; the FF-off runs tie fd by capacitors open at DC. Nothing is
       fitted to the step. On the two-column core the agreement is met at tt, ss_hot and
       ff_hot and missed at ss_cold and ff_cold (``todra:spec:model_agreement`` pending with
       its attempts in ``doc/failures.md``); the model also predicts the 0.4 Vppd step and
       budgets S1's headroom. With R2 at a tenth of its length ``model_robustness`` fails
       with a value.
     - ``model`` (``agree_pct``, ``agree_small_pct``, ``x_margin_mv``), the r2_short fault
   * - R30
     - Layout one column of rows, half empty, 2.1 pF of wiring.
     - moderate
     - Two columns along the signal flow with a Metal3 spine bus between them: the main
       path from Cc to its tail in one, the feedforward stack from C2 to its tails in the
       other, the pairs level with the nodes they drive; C2 as ABBA columns tapped above
       the block; resistor segments joined by Metal4 jumpers. 401.2 x 447.8 um
       (179,647 um^2 against 293,129), 2,048 fF of wiring against 2,838 fF (2,135 fF on the
       core the review read); fd 152 and 134 fF (246 and 235), the injection gates 169 and
       166 fF (239 and 262). The script has 600 lines and prints a margin for each clause
       of the wide-metal rule. DRC and LVS pass (``doc/failures.md``, the notes of the
       two-column core).
     - ``core.toml`` (drc, lvs, ``area_um2``, ``wiring_fF``), the layout PNG
   * - R31
     - CPU: ``stage`` 1,180 to 1,210 s a run against 300.
     - moderate
     - ``stage`` runs ``todra_analog`` with the logic's running state held, from its
       operating point: holds of 150 periods a polarity (five time constants of
       R2 (C2 + Cgi)) with 1 ns steps, then the 16 levels in a second run after a 10-period
       lead-in with 200 ps steps. With the fd reset a TG, memory_pct no longer moves with the
       step (0.0814 % at ss_cold with 1 ns against 0.0812 % with 200 ps). 345 to 399 s a run,
       memory_pct 0.0035 to 0.0806 % (clean-clone CI run of commit c83a06e; ``doc/failures.md``,
       "Stage and start-up runs cut to their CPU budgets").
     - README bench table, CI log
   * - R32
     - ff_hot ``dcgain``: M4 and M5 share X's 0.434 V; the best split misses 67.5 dB.
     - serious
     - A1 budgeted inside X's level from a sweep of M4 and M5 (``doc/gain_budget.md``); the
       NMOS cascode bias is a replica stack (an M5 finger on a diode at M2's length), so the
       fold node follows X; M5 at L = 0.6 um. Schematic ff_hot 66.70 dB (a1v 62.25), ss_hot
       68.12 dB; M4 and M5 keep 227 and 209 mV at ff_hot, M5 153 mV at ff_cold. The 67.5 dB
       aim at ff_hot is missed by 0.8 dB: each lever that reached it (a longer M2, a wider
       M4, less fold current) cost settling, start-up or the cascodes' current in the kick
       (attempts in ``doc/failures.md``; listed as ``gain_target``). ``dcgain`` prints
       ``vds_m4_mv`` and ``vds_m5_mv``, and reaches its +-0.5 V targets by one DC sweep from
       zero, since tf and op runs lost their operating points there at three corners. The
       row dc_gain (66 dB) is met at the five corners on the extracted core: 70.83, 71.16, 68.13,
       72.99 and 66.70 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (a1v 62.25 dB and up;
       clean-clone CI run of commit c83a06e).
     - ``dcgain`` at five corners
   * - R33
     - The feedforward pair kept 70 to 83 mV at the hot corners; G 0.33 to 0.56.
     - serious
     - fd's level set by wide NMOS loads near weak inversion, which follow the pair's
       source-gate voltage: M11 keeps 334 to 403 mV (schematic), above fd's excursion plus
       0.12 V at every corner; the CM sense partly rsil, so G holds over process. G 1.02 to
       1.30 on the schematic. ``loop`` prints ``g_ff`` and ``vsd_m11_mv``; since its pair-off
       runs tie the injection gates to vbi, G reads 1.29 to 1.57 on the extracted core with
       335 to 403 mV on M11 (clean-clone CI run of commit 6d42e5c).
     - ``loop`` (``g_ff``, ``vsd_m11_mv``, ``fc_ratio``), ``settle`` (``fd_exc_mv``)
   * - R34
     - The fc loads and folding sources alone gave 14.1 nV at ff_hot.
     - serious
     - With G restored the main path's groups fall by 1 + G; the allocation and each lever's
       cost are in ``doc/noise_budget.md``; the 14 nV aim is missed at ff_hot on the
       schematic (14.49), the row's 15 nV is met there.
     - ``noise`` contributors at five corners
   * - R35
     - CI past 30 minutes with five corners.
     - moderate
     - ``stage`` as in R31; ``startup`` runs the logic as the XSPICE primitives of its
       synthesised netlist with 1 us of power-down at reltol 1e-3 (the same times at tt as
       the transistor cells with 2 us at 1e-4); ``offset`` at 1 ns steps; the model's decks
       take the benches' operating point order, which cut its ss_hot run from 465 to 50 s;
       ngspice's reset zeroes its analysis time, so decks print it before each reset and the
       README's table adds the parts. The clean-clone CI run of commit c83a06e took 22 min 16 s
       (135 CPU-minutes); ``settle``, ``ffoffset``, ``cmloop``, ``power`` and the model bench
       still pass the plan's one-minute budgets (``cpu_budget``).
     - README bench table, CI log
   * - R36
     - The fd reset was one NMOS on a mid-rail node; memory 0.024 and 0.033 % at the ss
       corners.
     - moderate
     - A TG (NMOS 16 um, PMOS 8 um, its p1b from an inverter inside ``todra_ff``), scaled
       with C2. With C2 three times larger, memory_pct at ss_cold reads 0.070 % on the
       schematic, under the 0.1 % row (``doc/failures.md``, "Stage memory 0.070 % at
       ss_cold with C2 at 15 pF"); 0.081 % on the extracted core (clean-clone CI run of commit 6d42e5c).
     - ``stage`` (``memory_pct``) at five corners
   * - R37
     - The rows simulate the reduced extracted netlist; ``settle`` on it read 5.5 % fast
       at tt and 7 % slow at ss_hot against the netlist as extracted.
     - moderate
     - The reduction merged each device's fingers into one device of ng fingers, which
       the kit's model gives about 10 % less gate capacitance than the fingers as drawn;
       on the one-column core it read 9.98 ns at tt against 12.32 ns as extracted, and hid
       15.27 ns at ss_hot (the settling row is 15 ns) and ff_speedup 1.49 at ff_hot. It
       now writes m one-finger devices, each net with its own share of diffusion area: on
       the two-column core settle reads 9.21 and 11.14 ns at tt and ss_hot on both
       netlists, loop 67.96 and 65.36 deg (README, Layout).
     - README beside the ``loop`` comparison
   * - D10
     - Departure: Cc = 1.4 pF against the plan's 1 pF.
     - moderate
     - With G near 1.2 the crossover rose and the phase margin fell to 53 deg at ss_cold
       and ff_hot; 1.2 pF left 55.3 deg at ff_hot on the extracted core
       (``doc/failures.md``, "Phase margin 53 deg with G near 1.2").
     - ``loop`` (``pm_deg``), ``settle``

   * - F1
     - The output CM after start-up 10.2 mV from vocm at ss_cold and -15.4 mV at ff_cold
       (``startup``, extracted core): no correct sample there, and ready 78 ns early at
       ff_hot.
     - serious
     - Traced: the fc loads' controlled part absorbs the fold node's current balance, which
       moves with the PMOS tails' Vsd and with the fixed part's bias, and the SC CMFB turns
       each change of vctl into CM error one to one. Three attempts at a vcmref that follows
       the balance (``doc/failures.md``); the third held the CM within 2 mV at the five
       corners but lost the ``loop`` bench's operating points at ff_cold and was not kept.
       Listed (``todra:spec:startup``, ``todra:spec:ready_order``).
     - ``startup`` (``cm_err_mv``, ``t_ns``, ``ready_margin_ns``)
   * - F2
     - ``ffoffset`` at ss_cold: a 2.05 us tail after the first step with 8.4 mV at the
       feedforward pair.
     - moderate
     - Traced to the bench: where source stepping fails, ngspice's transient to the
       operating point ran 10 us against the closed loop's 3.4 us slow mode, so the first
       step started from a state not at rest. Every deck's transient to the operating point
       now runs 100 us, and ``ffoffset`` checks the output's drift before the step. 10.05 ns
       at ss_cold; ``settle`` there 10.04 ns (11.06 before).
     - ``ffoffset`` (``t01_ns``), ``settle``
   * - F3
     - A p2 held after clocking drifts for microseconds from the offset C2 passes at each
       p2 edge to the DC offset, signal or not.
     - minor
     - None; stated in the datasheet's Operation.
     - no bench (``settle`` starts from the held DC state)
