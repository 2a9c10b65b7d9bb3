Design review
=============

The plan was reviewed twice by reading it against the specification, before any circuit existed.
Findings R1 to R9 came from the first review and were fixed in the plan. Findings C1 to C6 came
from a second review of the plan and the specification, and were checked against the design as it
stands. The last column names the test or run that covers each finding, or the later work that
will, which is then listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CLK stops on the edge where EN falls during CAL. No edge sees EN low, and the next wake
       resumes at CAL cycle 55 on a stale control.
     - serious
     - EN low clears ``wake_seq`` to OFF asynchronously. Release goes through a two-flop
       synchronizer, and the sequence is 88 cycles (2.75 us).
     - seq bench (``tb/wake_seq_tb.sv`` against ``tb/wake_seq_model.sv``): EN dropped in every
       cycle of the sequence with CLK stopped, then a clean wake. Row ``seq_bench``.
   * - R2
     - With CH at 0 V after a long sleep the vdelay control pair is off, no LO2 reaches the quads,
       and OC cancels a static-quad offset that returns as about 2.5 deg.
     - serious
     - RSTH ties both plates to the 1.1 V control common mode during BIAS. CALREQ rises with EN
       and the tone arrives within BIAS.
     - selfcal bench. It starts with every node at 0 V and the tone at 250 ns.
   * - R3
     - Loop terms scale with conversion gain. A 15 dB design at 6 dB gives tau = 846 ns and
       39.8 dB.
     - serious
     - Every loop term is closed at the least-gain corner (tau <= 300 ns, static loop gain
       >= 100, gain >= 11 dB there, tau >= 60 ns at ff_cold).
     - irr at every corner, and the model's wakeup and loop_pm rows at every corner, which print
       tau and the DC loop gain beside the margin.
   * - R4
     - The 0.8 deg offset row beside 0.53 deg of corner terms gives 38.5 dB.
     - serious
     - Offset design target of 0.35 deg (|mean| + 3 sigma). The row stays at 0.8 deg.
     - offset bench (residual_phase row, 30 samples).
   * - R5
     - 40 pA of differential leakage on 2 pF droops 0.8 deg in 1 ms.
     - serious
     - CH >= 3 pF per side at the low-cap corner, leakage <= 40 pA at ff, 1.98 V, 105 C.
     - The model's hold_irr row at 105 C at every process corner, with CH and leakage from the
       extracted detmix, and row ``hold_leak_diff`` of ``signoff/detmix.toml``.
   * - R6
     - An NMOS track switch is off at the ss_cold control, a PMOS one is 1.5 Mohm.
     - serious
     - Control common mode near 1.1 V, transmission-gate track switches, R_on times CH below
       tau/20.
     - ``make track-ron`` and selfcal at ss_cold. The model's small-signal run takes its loop shape
       through the closed track switches at every corner.
   * - R7
     - At a detector gain of 1250 the output clips near 0.2 deg, so the residual row could
       never fail.
     - serious
     - The offset bench reads the integration current onto equalized CH and refers it through
       the transconductance measured in the same run.
     - offset bench, with the known-answer tests of ``measure/offset.py``.
   * - R8
     - The 215.2 MHz sum product beats with the detector's 15th harmonic at 6.8 MHz and leaves
       0.14 to 0.23 deg on CH.
     - moderate
     - A low-pass ahead of detmix. Its phase counts in phi.
     - selfcal's ``control_ripple`` row, and the model's ripple and beat terms at every corner,
       which count in its corner-plus-mismatch rejection.
   * - R9
     - The image run's fit basis held 215 and 130 MHz instead of 215.2 and 129.8 MHz.
     - moderate
     - Each run fits with its own spur frequencies.
     - ``tests/test_tonefit.py`` (a 1 mV residual beside a 200 mV product, with the right and the
       wrong basis).

The second review's cases, against the design as it stands:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The hold row takes leakage from a symmetric extracted detmix, so the two track switches'
       leakages cancel. A 10 mV threshold difference changes one by about 25 %, 75 pA, which
       droops 1.0 deg in 1 ms at ff, 1.98 V, 105 C and leaves about 37 dB.
     - serious
     - The extracted hold bench runs with fixed-seed mismatch at the calibrated control, and the
       model takes |mean| + 3 sigma of the differential leakage.
     - The model runs the extracted hold deck on ten fixed mismatch seeds at each corner at 105 C
       and takes |mean| + 3 sigma of the differential leakage. The plates sit at the control
       common mode there, where RSTH leaves them, not at the calibrated control, because without
       the loop plates set elsewhere drift with the detector's own output. The 30-sample row
       ``hold_leak_diff`` of ``signoff/detmix.toml`` holds the same bound at ff, 1.98 V, 105 C.
   * - C2
     - Both plates leak about 1.2 nA at ff, 1.98 V, 105 C with the CMFB off, so the control common
       mode falls 0.4 V in 1 ms and the vdelay control pair loses its headroom, which the
       differential leakage limit never sees.
     - serious
     - Leakage is limited per side as well as differentially, and the model evaluates vdelay
       phase and path gain at both drooped plate voltages after 1 ms.
     - Row ``hold_leak_side`` of ``signoff/detmix.toml``, and the model's hold part, which runs the
       LO2 quadrature with both plates moved by 1 ms of the largest per-side leakage and the
       differential bound, and takes the phase and the I/Q amplitude change into irr_hold_db.
   * - C3
     - Offset cancellation stores the chopped offset's ripple at whatever phase S1-S2 open, but
       a bench with one fixed LO phase can always open near the ripple's zero.
     - serious
     - Each mismatch sample of the offset bench draws the LO phase against the S1-S2 opening
       from its seed, so the 30 samples spread over the ripple.
     - offset bench (``benches/offset.py``).
   * - C4
     - At ff_cold with tau = 60 ns, neither a one-pole low-pass within the phi budget nor a
       2 MHz loop pole alone keeps the 6.8 MHz beat within 0.10 deg, and irr sets CH by .ic.
     - moderate
     - Both filters, tau of at least 100 ns at ff_cold, and the worst-phase beat in the
       model-calibrated control at every corner.
     - detmix has the input low-pass, selfcal holds the ripple row at every corner, and the model
       prints the worst-phase beat (``beat_deg``) and tau at every corner. The held control is the
       loop's own balance point, where the beat averages to zero, so the beat enters the
       corner-plus-mismatch rejection rather than the calibrated control.
   * - C5
     - A 50 ns window is not a whole number of 67.6 ns LO periods, so a 5 mV chopped offset reads
       as 1.8 mV of DC and the transconductance reads up to 12 % low.
     - serious
     - Residual current and transconductance are both taken over exactly two LO periods
       (135.1 ns).
     - offset bench, with ``tests/test_offset.py``.
   * - C6
     - The 0.65 deg calibrated residual plus the 0.55 deg droop budget is 1.20 deg, which with
       delta = 0.5 % is 39.4 dB against the 40 dB hold row.
     - serious
     - Droop budget 0.46 deg and differential leakage at most 33 pA (or CH raised in
       proportion), with the 3 sigma detector offset in the hold figure.
     - The model's hold part: the starting phase error is the held residual plus the 3 sigma
       detection offset, ripple, beat and 3 sigma noise, and it prints the leakage that would use
       the 0.46 deg budget at each corner (``leak_allowed_pa``).

The review of the first release, and of the plan for the second and third (findings F1 to F7 of
the plan's own review), against the design as it stands:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1, F4
     - At ss, 1.62 V, 105 C the detmix folded cascode leaves saturation under a control reference
       of 10 uA into one resistor (1.20 V there). The offset loop keeps a DC gain of 1.1 and the
       CMFB about 3.4, and the closed loop holds 41.8 dB.
     - serious
     - Reference at 8/13 of VDD from thirteen matched resistors, switched by ENCAL. Wider folding
       devices and cascodes, a matched cascode-bias diode, a longer quad and low-threshold CMFB
       pairs.
     - stab_det at every corner, with project rows on the offset, common-mode and reset loops'
       DC gains; selfcal at every corner (row ``selfcal_corners``).
   * - P2, F6
     - The control carries 8.8 mV peak to peak through CAL at tt, about 0.16 deg at the peak,
       and TRK opens at a random phase of it. A 100 ns window reads the 147 ns beat up to 23 %
       low.
     - moderate
     - A 77 kohm resistor between each detector output and its track switch adds a loop pole
       near 4.5 MHz. selfcal reads the ripple over 320 ns before TRK opens, about its trend fitted
       beside the beat and the chopping.
     - Project row ``control_ripple`` (0.10 deg at the largest slope) on selfcal at every corner;
       ``tests/test_selfcal.py``.
   * - P3
     - Transmission-gate track switches give 27 to 36 kohm near the control common mode at
       ss_cold, so R_on times CH is about tau.
     - serious
     - Low-threshold PMOS half (w = 18 um). At most 1.38 kohm from 0.90 to 1.40 V at ss_cold.
       Below 0.885 V no half keeps 0.15 V of overdrive, so the held range there starts at 0.885 V.
     - ``make track-ron`` (``runs/track_ss_cold.csv``); the delay bench holds the plates within
       that range at 1.62 V.
   * - P4
     - The hold reset buffer is a feedback amplifier loaded by both plates, and no run showed its
       stability. It also fought the CMFB on the detector outputs.
     - serious
     - The outputs are shorted together during RSTH and the buffer drives the plates and the
       input precharge alone, through a low-threshold mirror.
     - Locked row ``det_rst_pm`` and project row ``det_rst_dc_gain`` (stab_det).
   * - P5, F5
     - The three 0 V loop-breaking sources inside detmix vanish on extraction, and the CMFB gate
       line and the reset buffer had no breaking point at all.
     - serious
     - Four res_high_po series resistors (XROCP, XROCN, XRCMB, XRRST). stab_det opens each by
       alter and injects through a Tian probe, so it runs unchanged on an extracted netlist.
     - stab_det (``benches/stab_det.py``) on the extracted detmix, which finds each resistor
       between its labelled nets. No cell holds an ideal element.
   * - P6
     - The tone fit resampled onto a 0.1 ns grid and left the 244.8 MHz product out of its
       basis, so the held image read 0.376 mV where it is about 0.45 mV.
     - serious
     - A 10 ps grid and a basis of every product of the first IF and LO2 below 800 MHz, beside
       a quadratic trend.
     - ``tests/test_tonefit.py``: 0.45 mV beside 100 mV at 215.2 MHz and 30 mV at 244.8 MHz, the
       products of the irr runs at tt, and halving the grid step.
   * - P7, F3
     - ``iq_gain_err`` gave about 0.45 % of resistance, and no run printed the I/Q gain ratio.
     - serious
     - The top cell moves the load lengths 1.25 times the error, the rfmix bleeds widen with the
       load so that its DC drop stays put, and irr fits the 100 MHz amplitudes at both rfmix
       outputs.
     - Project row ``iq_gain_ratio`` (1.005 within 0.0005) on irr at every corner.
   * - P8, F2
     - The offset bench referred through 2.0 mV per degree where the typical k_if is 1.89, so
       0.50 deg was really 0.53 deg, against a 0.35 deg target that nothing checked.
     - serious
     - Constant of 1.85 mV per degree. Longer sense resistors in the offset loop.
     - Project row ``offset_target`` (0.35 deg, 30 samples) beside the locked ``residual_phase``.
   * - P9
     - The offset and stability benches drove the detmix LO port at 1.0 and 1.4 V through 1 kohm
       at every corner.
     - moderate
     - Both drive it at the auxmix output's levels, edges and output impedance for the corner.
     - ``make block BENCH=detmix_lodrive`` (auxmix loaded by detmix); offset and stab_det.
   * - P10
     - Rejection before calibration was computed, not simulated.
     - moderate
     - irr also runs the image with both plates at the control common mode.
     - irr prints ``irr_uncal_db`` at every corner (about 29 dB).
   * - F1, C6
     - 33 pA of differential hold leakage droops 0.55 deg at 52 deg/V on 3.14 pF, 39.4 dB.
     - serious
     - The differential limit follows from the 0.46 deg droop budget, the largest slope and the
       low-cap CH (about 27 pA).
     - Row ``hold_leak_diff`` of ``signoff/detmix.toml``: the extracted hold bench at ff, 1.98 V,
       105 C, 30 mismatch samples, |mean| + 3 sigma within 27.2 pA; row ``hold_leak_side`` within
       314 pA per plate (C2).
   * - L1
     - In the first extraction the VCN track ran beside vcmf, which floats in hold and drifts about
       0.18 V in 20 us, so VCN leaked 75 pA against 20.6 pA on VCP.
     - serious
     - VCP and VCN run side by side over one span between two VSS shields.
     - Row ``hold_leak_diff`` on the extracted detmix.
   * - F7
     - The stock platform sets only typical Liberty, so CORNERS = slow fast stops.
     - moderate
     - The flow configuration names the kit's slow and fast Liberty and applies the derate.
     - The flow bench (``flow/run.py``), rows ``flow_slow``, ``flow_fast`` and ``flow_violations``.
   * - L2
     - On the extracted detmix the offset bench read 1.01 deg (|mean| + 3 sigma) against 0.255 deg
       on the schematic: switch drives beside one side of the chopped nodes, an offset loop that
       still rang when S1-S2 opened, folding sources drawn with half-width fingers and an input
       low-pass that took the gate wiring as extra capacitance.
     - serious
     - VSS shields between all channel tracks, OC of 20 cycles with 100 um sense resistors, S1-S2 at
       C1, fingers as in the schematic, input low-pass without its MIM, split input short.
     - Locked ``residual_phase`` and project ``offset_target`` on the extracted detmix (offset, 30
       samples); stab_det ``oc_pm_deg`` at every corner.
   * - L4
     - With OC long enough for the offset loop, Vaux switches during OC, and the image residual left
       across a narrow input short was demodulated and cancelled as offset (43 dB after a wake-up at
       tt).
     - serious
     - Input short of two 5 um halves (NMOS and PMOS).
     - selfcal at every corner with the drawn detmix (``selfcal_corners``).
   * - L3
     - The shields loaded the CMFB's mirror nodes, and the detmix common-mode margin fell to 30 deg
       at tt on the extracted cell.
     - serious
     - The mirror into the load gates carries three times the sensed current, and its loop-breaking
       resistor sits beside the loads.
     - Locked ``det_cmfb_pm`` at every corner on the extracted detmix.
   * - X1
     - The 8/13 VDD reference puts the control common mode at 0.99 V at 1.62 V, and with the
       plates at their extremes the vdelay control tails and slow-path tail leave saturation at
       ss_cold and ss_hot.
     - moderate
     - Quarter-density control tails from their own diode, a 21 kohm degeneration and a 0.5 kohm
       XR1C.
     - ``make block BENCH=vdelay`` margins; delay at every corner; ``make crossed``.
   * - X2
     - At the crossed corners the bias mirrors gave 8.49 uA at ss, 1.62 V, -40 C (sink in triode)
       and the main path 10.8 dB at ff, 1.62 V, 105 C.
     - moderate
     - Bias diode and mirrors at W/L 8, wider sink, rfmix tail on 2 um fingers, 12 um input pair,
       bleeds at 70 % of the pair current widening with 0.45 of the trim.
     - ``make crossed`` (``runs/crossed.csv``): 9.62 uA and 11.7 dB; ``iq_gain_ratio`` at every
       locked corner.
   * - M1
     - Under whole-macro mismatch the wake-up held 24.7 to 47.3 dB, because the rfmix gate bias
       brought Vaux up only after OC had begun, and because seed 1 carries 2.3 % of I/Q gain
       mismatch from the tail mirrors.
     - serious
     - rfmix string at 75 uA without a pass device in the mirrors, OC until 0.81 us, four times the
       area in the rfmix reference and bleed mirrors.
     - ``make wakeup-mismatch`` (``runs/wakeup_mismatch.csv``). The gain mismatch that the loop
       cannot correct remained, and the fourth release took it up (G3, Q3 and Q4 below).

The review of the plan for the fourth release (findings G1 to G7), and the work items of that
release (Q1 to Q8), against the design as it stands. Run F is the whole ``.ci/run`` on a clean
clone of commit ac0d509 (35.1 minutes on eight cores), and run H the same on commit 4ffe43c, after
the second round of I/Q gain matching.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1, Q2
     - With the drawn detmix a wake-up took 31 to 34 minutes on one thread, so the four corner and
       eight mismatch wake-ups could not fit CI's time.
     - serious
     - The benches simulate Magic's flat extraction with each transistor's fingers merged into one
       instance with the multiplier m, every capacitance kept (``layout/merge_fingers.py``), and the
       wake-up and the model's transient runs use KLU. The profile is in ``doc/failures.md``.
     - Run F: 35.1 minutes in all, a wake-up about 13 minutes with every core busy (run H: 40.5
       minutes, with the larger cells of the second round of matching). Before the
       design changes the tt wake-up held 52.584 dB against 52.59 dB on Magic's own netlist, and
       stab_det at ss_cold agreed with it to 0.1 deg (``doc/failures.md``). ``ci_time`` stays in
       ``signoff/pending`` for the specification's aim of 30 minutes.
   * - G2, Q5
     - tau spread 5.3 times, and the wake-up at ff, 1.98 V, 105 C took 3.18 us.
     - serious
     - The rfmix and ifmix tails are biased from a current that rises with temperature and with a
       low sheet resistance (two weak-inversion stages on res_high_po, fed from IREF).
     - Block bench ``mainbias``: 2.9 dB of gain spread from 14.78 to 17.69 dB over the whole
       range (commit 4ffe43c). Run H: ``wakeup`` and ``wakeup_hot`` 2.75 us everywhere,
       ``loop_pm`` at least 63.6 deg (ss_cold, tau 149 ns), and tau 242 ns at ff, 1.98 V, 105 C
       within the plan's 300 ns (365 ns in run F, before the longer ifmix pairs).
   * - G3, Q4
     - At the 2 sigma seed the gain leak and the random gain error leave about 42 dB, and the
       third release held 31.9 dB on seed 1.
     - serious
     - One shared rfmix tail reference with degenerated bleed and string mirrors, ifmix tails of
       300/1.5 um and delay-cell pairs of four times the area, each matched device its own
       instance (0.603 %). Then the delay cells' second slow pair AC-coupled from the first, their
       output loads, the ifmix tails and the ifmix pairs at 4 to 12 times their area (0.321 %),
       and the two rfmix cells on shared bias nodes with a degenerated tail of four times the
       area and a 40 um quad (0.205 %). Then ifmix tails of 14400 um2 charged by a copy of IBIF,
       the delay cells' tails one NMOS mirror from IB with wide loads, and the delay-cell bias
       outputs from a degenerated diode of their own (0.138 %). A short bench, ``iq_gain``, prints
       the I/Q gain error at the IF for each seed.
     - Run J: ``selfcal_mismatch`` on all eight seeds; ``iq_gain_sigma`` against 0.10 % over 30
       seeds, in ``signoff/pending`` with its four attempts as the row's out_of_reach records.
   * - G4
     - The model added a fixed 0.447 deg of offset at every corner, though k_if falls to 1.10 mV
       per degree fast and hot.
     - serious
     - The model refers the offset bench's figure in volts at the detector input (0.447 deg times
       the bench's 1.85 mV per degree) to each corner's own k_if.
     - Run H: ``hold_irr`` 45.52 dB at ff, 1.98 V, 105 C with 0.327 deg of offset there (k_if
       2.53 mV per degree; run F had 42.87 dB, 0.496 deg and 1.67 mV per degree).
   * - G5, G7
     - The gain loop's speed and the phase-only mode's uncorrected trim offset.
     - moderate
     - Planned with the gain calibration mode of the fifth release.
     - Not built yet.
   * - G6
     - The plan's sequence table showed 12 OC cycles.
     - moderate
     - The tables in the README and datasheet show the 88-cycle sequence.
     - seq bench (``seq_bench``); the detmix block benches follow the same timing (Q8).
   * - Q1
     - irr and the model took identical runs from one another through a run store, so a fault or
       a mismatch sample could reuse another design's run.
     - serious
     - The store is gone. Every bench, corner and sample simulates its own decks.
     - ``tests/test_spice_runs.py``; run F, where irr and the model each made their own runs.
   * - Q3
     - The mismatch wake-ups' residual had not been split into its phase and gain parts.
     - moderate
     - ``make mismatch-split`` runs the model's calibration at the eight seeds and splits each
       seed's held residual at its own held control.
     - ``runs/mismatch_split.csv``, from run H's wake-ups on commit 4ffe43c.
   * - Q6
     - The detmix schematic's tracking CMFB had no loop gain at ff, 1.62 V, 105 C where the drawn
       cell kept 1235.
     - moderate
     - The schematic carried other finger widths than the drawing (XMPD in 8 um fingers against
       4 um drawn), which the kit bins apart. It now carries the drawn widths.
     - ``doc/failures.md``; LVS of the drawn detmix (``signoff run signoff/detmix.toml``). The
       stability bench holds C1 and C2 at the offset loop's operating point in its tracking case,
       as the model does (``stab_det`` at every corner).
   * - Q7
     - At ss_cold the closed loop holds 7 mV under the model's control.
     - moderate
     - The delay cells' phase bends over the control, and the model's lines through 0 and 0.2 V
       put its null about 5 mV high at ss_cold. The model now takes t and d as quadratics through
       a third calibration run at 0.1 V and places the control within 1.4 mV of the closed loop
       at every corner. The plates' common mode, a tail of the loop and the detector's offset
       were run and ruled out.
     - ``doc/failures.md``; the model and selfcal at every corner in the sign-off; model tests
       of the quadratic null.
   * - Q8
     - The detmix block benches ran the old 12-cycle OC timing.
     - moderate
     - They follow the 88-cycle sequence and drive the LO port at the auxmix output's levels;
       ``loop.sp`` and ``detmix_hold.sp`` are removed, because selfcal and the hold bench do their
       jobs. The model's own detmix run takes its OC and TRK edges from the sequencer's phase
       lengths (OC ends at 813.5 ns and TRK closes at 876 ns), a test holds them to the RTL's
       outputs in Icarus, and another holds the offset bench to the same edges.
       Hand runs go through ``signoff sim`` or the Makefile, which write the project's own init
       lines.
     - ``make block BENCH=... CORNER=tt`` for each remaining detmix bench.
