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
       synchronizer, and the sequence is 80 cycles (2.50 us).
     - ``rtl/wake_seq.sv``. The self-checking seq bench that drops EN in every phase with CLK
       stopped is not built yet (pending ``seq_bench``).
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
     - irr at every corner. The model's wakeup and loop_pm rows are not built yet.
   * - R4
     - The 0.8 deg offset row beside 0.53 deg of corner terms gives 38.5 dB.
     - serious
     - Offset design target of 0.35 deg (|mean| + 3 sigma). The row stays at 0.8 deg.
     - offset bench (residual_phase row, 30 samples).
   * - R5
     - 40 pA of differential leakage on 2 pF droops 0.8 deg in 1 ms.
     - serious
     - CH >= 3 pF per side at the low-cap corner, leakage <= 40 pA at ff, 1.98 V, 105 C.
     - CH is 3.3 pF per side at nominal in ``cells/detmix.spice``. The hold_irr row needs the
       extracted hold bench and the model, not built yet.
   * - R6
     - An NMOS track switch is off at the ss_cold control, a PMOS one is 1.5 Mohm.
     - serious
     - Control common mode near 1.1 V, transmission-gate track switches, R_on times CH below
       tau/20.
     - ``cells/detmix.spice`` and the selfcal run. The model's switch term at ss_cold is not
       built yet.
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
     - selfcal at tt. The model's ripple term at every corner is not built yet.
   * - R9
     - The image run's fit basis held 215 and 130 MHz instead of 215.2 and 129.8 MHz.
     - moderate
     - Each run fits with its own spur frequencies.
     - ``tests/test_tonefit.py`` (a 1 mV residual beside a 200 mV product, with the right and the
       wrong basis).
