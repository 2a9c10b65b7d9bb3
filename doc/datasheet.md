# daeweavercal datasheet

daeweavercal is a Weaver image-reject downconverter macro for the sub-GHz receiver of a wireless
microcontroller, on the SKY130 1.8 V devices. It takes a 900 MHz input to a 15 MHz IF through a
100 MHz first IF and holds its image rejection without an external filter. At every wake-up an
analog loop calibrates the I/Q phase of the second LO and holds the result on two capacitors, after
*A Self-Calibrating 900-MHz CMOS Image-Reject Receiver* (Montemayor and Razavi, sections 2.1 and 3).

## Operation

The signal path is two RF mixers (rfmix, I and Q, 1 GHz LO), two IF mixers summed in current on one
load (ifmix, 115 MHz LO) and a delay cell in each LO2 path (vdelay). With a per-path amplitude a, an
I/Q phase error theta and a gain error delta leave an image of a(theta sin + delta cos) against a
wanted tone of 2a, so the rejection is 4/(theta² + delta²).

During a wake-up the host applies a tone at the image frequency (1100.2 MHz). The auxiliary mixers
(auxmix) multiply each first-IF path by the other path's LO2 and sum the products into a 14.8 MHz
reference in phase with the image's phase term. The detection mixer (detmix) multiplies the IF by
that reference and integrates the product onto the hold capacitors CH+ and CH-. Their difference is
the control of the two delay cells, which move in opposite directions, so the loop drives the phase
term to zero and leaves the gain term.

The sequencer (wake_seq) runs the wake-up from a 32 MHz clock:

| phase | cycles | action |
|---|---|---|
| SYNC | 2 | EN through a two-flop synchronizer |
| BIAS | 8 | every path biased, RSTH ties CH+ and CH- to the control common mode (8/13 of VDD) |
| OC | 20 | detmix input shorted, offset cancelled onto C1 and C2, which are then isolated |
| CAL | 56 | track switches closed, the loop integrates onto CH |
| HOLD | 2 | track switches open, calibration paths powered down, READY rises |

READY rises 88 cycles (2.75 us) after EN at the latest. EN low clears the sequencer at once without
a clock, and IREF and CLK may then stop. In receive mode only the main path, the delay cells and
the bias draw current, and the control stays on CH until the next wake-up.

## Ports

| port | direction | function |
|---|---|---|
| RFP, RFN | in | RF input and calibration tone, differential, 50 ohm source per leg |
| LO1IP, LO1IN, LO1QP, LO1QN | in | 1 GHz quadrature LO, AC-coupled inside |
| LO2IP, LO2IN, LO2QP, LO2QN | in | 115 MHz quadrature LO, AC-coupled inside |
| IFP, IFN | out | 15 MHz IF into 10 kohm differential and 2 pF per side |
| IREF | in | 10 uA bias current from the host, present while EN is high |
| CLK | in | 32 MHz sequencer clock, may stop while EN is low |
| RSTN | in | asynchronous reset, low active |
| EN | in | wake request |
| CALREQ | out | asks for the 1100.2 MHz calibration tone at RFP/RFN with the LNA muted |
| READY | out | the control is held and the receive path is ready |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| RF and calibration tone | 40 mV differential open-circuit amplitude through 50 ohm per leg |
| LO1 and LO2 | 0.8 V trapezoids through 50 ohm, 60 ps (LO1) and 200 ps (LO2) edges |
| LO2 quadrature error that the loop corrects | 4 deg at 115 MHz in every run below, correction range in the table |
| IF load | 10 kohm differential, 2 pF per side |

## Results

Every figure below comes from run **H**, the whole `.ci/run` on a clean clone of commit 4ffe43c,
which ended with a macro sign-off of `SIGNOFF OPEN` (open only on the project's own I/Q gain error
target) and a detmix sign-off of `SIGNOFF PASS`. Run I, the same on commit c160a3a, gave every figure
within 0.03 dB of run H's. Transistor runs take every block's schematic with
estimated wire loads, except detmix, which is drawn and extracted (capacitance only). The model
computes its figures from block runs at the same corner through the same netlists.

| parameter | limit | tt | ss_cold | ss_hot | ff_cold | source | run |
|---|---|---|---|---|---|---|---|
| held rejection after a full wake-up | >= 42 dB | 54.6 dB | 55.6 dB | 53.5 dB | 55.2 dB | extracted detmix | H |
| held rejection after a full wake-up, 8 mismatch seeds at tt, worst and median | >= 42 dB | 51.5 dB, 56.8 dB | | | | extracted detmix | H |
| calibrated rejection, plates at the model-calibrated control | >= 42 dB (48 dB stretch at tt) | 53.5 dB | 52.4 dB | 52.5 dB | 53.6 dB | extracted detmix | H |
| rejection before calibration | | 28.8 dB | 28.8 dB | 28.8 dB | 28.7 dB | extracted detmix | H |
| conversion gain into the IF load | >= 6 dB | 17.2 dB | 16.0 dB | 16.9 dB | 16.8 dB | extracted detmix | H |
| conversion gain at 105 C | | 17.6 dB | (ss_hot) | | 17.2 dB | model | H |
| I/Q first-IF amplitude ratio (bench's 0.5 % error) | 1.005 +- 0.0005 | 1.0050 | 1.0047 | 1.0048 | 1.0053 | extracted detmix | H |
| random I/Q gain error at the IF, sigma of 30 seeds | <= 0.10 % (own) | 0.205 % | | | | extracted detmix | H |
| I/Q correction range at 115 MHz | >= 6 deg | 10.9 deg | 9.7 deg | 9.1 deg | 8.8 deg | extracted detmix | H |
| residual phase after offset cancellation, \|mean\| + 3 sigma of 30 samples | <= 0.8 deg (0.35 deg own) | 0.333 deg | | | | extracted detmix | H |
| receive-mode power | <= 11 mW | 9.04 mW | | | | extracted detmix | H |
| power-down current | <= 2 uA | 0.013 uA | | | | extracted detmix | H |
| auxmix CMFB phase margin | >= 45 deg | 68.2 deg | 66.6 deg | 72.3 deg | 65.4 deg | schematic | H |
| detmix CMFB phase margin | >= 45 deg | 70.1 deg | 70.4 deg | 71.0 deg | 69.6 deg | extracted detmix | H |
| detmix offset-loop phase margin | >= 45 deg | 62.4 deg | 55.8 deg | 60.1 deg | 62.5 deg | extracted detmix | H |
| detmix reset-buffer phase margin | >= 45 deg | 115.7 deg | 89.7 deg | 110.9 deg | 109.3 deg | extracted detmix | H |
| control ripple peak before TRK opens | <= 0.10 deg (own) | 0.020 deg | 0.018 deg | 0.009 deg | 0.050 deg | extracted detmix | H |
| wake-up, EN to held control within 0.1 deg of final | <= 3 us | 2.75 us | 2.75 us | 2.75 us | 2.75 us | model | H |
| wake-up at 105 C | <= 3 us | 2.75 us | (ss_hot) | | 2.75 us | model | H |
| calibration loop phase margin (DC loop gain) | >= 45 deg | 69.7 deg (1374) | 63.6 deg (2117) | 68.8 deg (790) | 72.8 deg (1778) | model | H |
| loop time constant, settling from TRK closing | | 175 ns, 0.66 us | 149 ns, 0.56 us | 201 ns, 0.76 us | 180 ns, 0.68 us | model | H |
| loop time constant and settling at 105 C | | 204 ns, 0.77 us | (ss_hot) | | 242 ns, 0.92 us | model | H |
| calibrated rejection | >= 42 dB at tt (stretch) | 55.1 dB | 53.5 dB | 54.1 dB | 54.9 dB | model | H |
| model agreement with irr at tt, \|model - irr\| | <= 2 dB (goal) | 1.65 dB | | | | model and extracted detmix | H |
| rejection with the offset in volts and 3 sigma of noise | | 46.2 dB | 44.9 dB | 45.4 dB | 46.3 dB | model | H |
| k_if, image residual per degree | >= 1.85 mV/deg at tt (own) | 2.52 mV/deg | 2.20 mV/deg | 2.45 mV/deg | 2.42 mV/deg | model | H |
| rejection after a 1 ms hold at 105 C | >= 40 dB | 44.9 dB | (ss_hot) | 44.0 dB | 45.5 dB | model | H |
| hold leakage at 105 C, differential \|mean\| + 3 sigma of 10 seeds, and largest plate | | 10.2 pA, 104 pA | (ss_hot) | 10.2 pA, 102 pA | 5.1 pA, 42 pA | model | H |
| sequencer bench failures | 0 | 0 | | | | logic | H |
| outputs unknown after reset | 0 | 0 | | | | logic | H |
| worst slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.949 ns, 0.163 ns | | | | logic | H |
| flow violations | 0 | 0 | | | | logic | H |

The 105 C figures sit under the process corner whose supply and resistor corner they keep (tt at
1.8 V, ff_cold at 1.98 V with res and cap low), and ss, 1.62 V at 105 C is ss_hot itself. The
model's wake-up is READY's latest time, 2.75 us, at every condition, and the loop settles with 0.83
to 1.19 us of CAL to spare, the least at ff, 1.98 V, 105 C. The tail bias tracks the load resistor
and temperature, which holds the model's gain within 1.6 dB over these conditions. The offset
counts 0.31 to 0.38 deg in the model's figures, because it is a voltage at the detector input
(0.83 mV) divided by each corner's k_if.

The random I/Q gain error is the project's own target of 0.10 % sigma and is missed at 0.205 %,
after three recorded rounds of matching (2.38, 0.603, 0.321 and 0.205 %). The calibration loop does
not correct it, and the eight mismatch wake-ups still hold 51.5 dB or more.

The model places the held control within 0.1 to 4.4 mV of where the closed-loop wake-up holds it
(135, 96, 110 and 171 mV against 137, 101, 113 and 171 mV), and its rejection lies within 1.65 dB of
irr at typical. Its noise figure (0.05 to 0.07 deg rms) is an estimate from `.noise` with the
detector's LO static, which reads high.

### Drawn detection mixer

`signoff run signoff/detmix.toml` (run H) gave SIGNOFF PASS: no DRC violation under the KLayout deck
and Magic's full rules, an LVS match of 150 devices and 13 ports, 91,353 um2 (625.4 x 145.9 um) and
5850 fF of extracted wiring. At ff, 1.98 V, 105 C over 30 mismatch samples the hold plates leak
4.80 pA differentially (|mean| + 3 sigma, limit 27.2 pA) and at most 41.9 pA on one plate (limit
314 pA). Every bench simulates Magic's flat extraction with each transistor's fingers merged into
one instance with the multiplier m, which keeps the extraction's figures and takes a wake-up from 31
to about 13 minutes.

## Curves

Every curve below is drawn by `doc/plots.py` and says so in its own corner.

![control through a wake-up](wakeup_control.png)

Differential control through one closed-loop wake-up at each locked corner (selfcal, run H). TRK
closes at 0.98 us, after BIAS and OC, and opens at 2.73 us. The loop settles within about 0.6 us at
every corner, and at ss_cold the control overshoots to about 100 mV before it settles at 96 mV.

![IF spectrum before and after calibration](if_spectrum.png)

IF tones at typical with the 1100.2 MHz image at the input, each fitted at its known frequency
(run H). Before calibration (the calibration run with both plates at the common mode) the image
leaves 10.57 mV at 14.8 MHz, 28.8 dB under the 289.5 mV wanted tone. Held at the model-calibrated
control (irr's image run) it leaves 0.614 mV, 53.5 dB under. The tone near 215 MHz is the sum
product, far outside the IF band.

![droop over a 1 ms hold](hold_droop.png)

Plate droop over a 1 ms hold at 105 C and the worst phase error that it leaves, at the conditions
that the hold rows judge (model, run H, leakage from the extracted hold deck on ten mismatch
seeds). The differential droop stays under 2.7 mV (at most 0.11 deg) and the common mode falls 12 to
27 mV. The worst phase error starts at 0.52 to 0.58 deg, because it carries the 3 sigma detection
offset and noise, and the rejection at the end of the hold is 44.0 to 45.5 dB against the 40 dB
row.

![rejection against phase error](irr_vs_phase.png)

Rejection at typical with the plates held at eight controls, against the I/Q phase error at the IF
mixer quad gates, beside 4/(theta² + delta²) for the bench's 0.50 % first-IF gain ratio
(`make curves` on commit d1d8f04, before the second round of I/Q gain matching changed the delay
cells and the mixers, `runs/irr_sweep.csv`, every block as its schematic). The best
point, 52.0 dB, lies about 1 deg from quadrature at the quad gates, because the delay cells' swing
and the rest of the path add their own phase and gain error, which is why the model calibrates
against the image residual itself.

![delay correction against control](delay_vs_control.png)

I/Q phase correction of the delay pair at 115 MHz against the held control at each corner, over
the reach that detmix can hold (`make curves` on commit d1d8f04, before the second round of I/Q
gain matching, `runs/delay_sweep.csv`, detmix extracted). Run H's delay bench gives 8.8 to 10.9 deg
of range on the present cells.

![residual phase over mismatch seeds](residual_phase.png)

Residual phase after offset cancellation on the extracted detmix over 30 mismatch samples at
typical (the offset bench in run H), with |mean| + 3 sigma of 0.333 deg.

![mismatch wake-ups](mismatch_wakeups.png)

Held rejection of the closed-loop wake-up at typical on the sign-off's eight mismatch seeds of the
whole macro with the drawn detmix (run H, `runs/wakeup_mismatch.csv`), from 51.5 to 68.0 dB. The gain
part of the residual at the held control carries half or more of it on every seed under 55 dB
(`runs/mismatch_split.csv`).

![detmix layout](detmix_layout.png)

The drawn detection mixer (`layout/detmix.tcl`, `make layout`).

## Not run

- No silicon, and no run with an inductive package or supply.
- Mismatch is drawn at typical only: eight seeds of the whole wake-up, 30 of the offset bench and of
  iq_gain, and ten of the hold deck in the model.
- Noise is an estimate from `.noise` with the detector's LO static, which reads high. No transient
  noise was run.
- The crossed corners ran each block's shortest bench, not the closed-loop wake-up, and were not run
  again on the fourth release's rfmix, bias, ifmix and vdelay. The block bench mainbias gives the
  gain from 14.78 to 17.69 dB over the whole range instead (commit 4ffe43c).
- Only detmix is drawn. The other blocks are schematics with estimated wire loads.
- The sequencer's routed netlist was not simulated at gate level, and the flow's GDS had no
  separate DRC or LVS.
