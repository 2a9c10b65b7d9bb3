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

Every figure below comes from run **F**, the whole `.ci/run` on a clean clone of commit ac0d509.
Run G, the same on commit d1d8f04, whose pending list no longer held the two rows that run F found
met, gave the same figures within 0.01 dB, a macro sign-off of `SIGNOFF OPEN` (open only on the project's own
I/Q gain error target) and a detmix sign-off of `SIGNOFF PASS`. Transistor runs take every block's
schematic with estimated wire loads, except detmix, which is drawn and extracted (capacitance
only). The model computes its figures from block runs at the same corner through the same
netlists.

| parameter | limit | tt | ss_cold | ss_hot | ff_cold | source | run |
|---|---|---|---|---|---|---|---|
| held rejection after a full wake-up | >= 42 dB | 53.5 dB | 52.0 dB | 53.2 dB | 53.3 dB | extracted detmix | F |
| held rejection after a full wake-up, 8 mismatch seeds at tt, worst and median | >= 42 dB | 42.8 dB, 51.7 dB | | | | extracted detmix | F |
| calibrated rejection, plates at the model-calibrated control | >= 42 dB (48 dB stretch at tt) | 53.0 dB | 52.1 dB | 52.3 dB | 53.9 dB | extracted detmix | F |
| rejection before calibration | | 28.9 dB | 28.9 dB | 28.8 dB | 28.9 dB | extracted detmix | F |
| conversion gain into the IF load | >= 6 dB | 15.2 dB | 14.4 dB | 15.8 dB | 15.1 dB | extracted detmix | F |
| conversion gain at 105 C | | 15.9 dB | (ss_hot) | | 13.6 dB | model | F |
| I/Q first-IF amplitude ratio (bench's 0.5 % error) | 1.005 +- 0.0005 | 1.0050 | 1.0047 | 1.0048 | 1.0050 | extracted detmix | F |
| random I/Q gain error at the IF, sigma of 30 seeds | <= 0.10 % (own) | 0.603 % | | | | extracted detmix | F |
| I/Q correction range at 115 MHz | >= 6 deg | 10.8 deg | 9.5 deg | 9.0 deg | 8.9 deg | extracted detmix | F |
| residual phase after offset cancellation, \|mean\| + 3 sigma of 30 samples | <= 0.8 deg (0.35 deg own) | 0.333 deg | | | | extracted detmix | F |
| receive-mode power | <= 11 mW | 8.95 mW | | | | extracted detmix | F |
| power-down current | <= 2 uA | 0.013 uA | | | | extracted detmix | F |
| auxmix CMFB phase margin | >= 45 deg | 68.2 deg | 66.6 deg | 72.3 deg | 65.4 deg | schematic | F |
| detmix CMFB phase margin | >= 45 deg | 70.1 deg | 70.4 deg | 71.0 deg | 69.6 deg | extracted detmix | F |
| detmix offset-loop phase margin | >= 45 deg | 62.4 deg | 55.8 deg | 60.1 deg | 62.5 deg | extracted detmix | F |
| detmix reset-buffer phase margin | >= 45 deg | 115.7 deg | 89.7 deg | 110.9 deg | 109.3 deg | extracted detmix | F |
| control ripple peak before TRK opens | <= 0.10 deg (own) | 0.017 deg | 0.012 deg | 0.011 deg | 0.047 deg | extracted detmix | F |
| wake-up, EN to held control within 0.1 deg of final | <= 3 us | 2.75 us | 2.75 us | 2.75 us | 2.75 us | model | F |
| wake-up at 105 C | <= 3 us | 2.75 us | (ss_hot) | | 2.75 us | model | F |
| calibration loop phase margin (DC loop gain) | >= 45 deg | 73.5 deg (1089) | 67.6 deg (1726) | 70.4 deg (721) | 75.4 deg (1485) | model | F |
| loop time constant, settling from TRK closing | | 221 ns, 0.83 us | 182 ns, 0.68 us | 220 ns, 0.83 us | 215 ns, 0.80 us | model | F |
| loop time constant and settling at 105 C | | 246 ns, 0.93 us | (ss_hot) | | 365 ns, 1.40 us | model | F |
| calibrated rejection | >= 42 dB at tt (stretch) | 53.5 dB | 54.7 dB | 53.6 dB | 54.1 dB | model | F |
| model agreement with irr at tt, \|model - irr\| | <= 2 dB (goal) | 0.46 dB | | | | model and extracted detmix | F |
| rejection with the offset in volts and 3 sigma of noise | | 44.6 dB | 44.1 dB | 44.6 dB | 44.8 dB | model | F |
| k_if, image residual per degree | >= 1.85 mV/deg at tt (own) | 2.01 mV/deg | 1.83 mV/deg | 2.16 mV/deg | 1.98 mV/deg | model | F |
| rejection after a 1 ms hold at 105 C | >= 40 dB | 43.9 dB | (ss_hot) | 43.3 dB | 42.9 dB | model | F |
| hold leakage at 105 C, differential \|mean\| + 3 sigma of 10 seeds, and largest plate | | 10.4 pA, 104 pA | (ss_hot) | 10.2 pA, 102 pA | 5.1 pA, 42 pA | model | F |
| sequencer bench failures | 0 | 0 | | | | logic | F |
| outputs unknown after reset | 0 | 0 | | | | logic | F |
| worst slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.949 ns, 0.163 ns | | | | logic | F |
| flow violations | 0 | 0 | | | | logic | F |

The 105 C figures sit under the process corner whose supply and resistor corner they keep (tt at
1.8 V, ff_cold at 1.98 V with res and cap low), and ss, 1.62 V at 105 C is ss_hot itself. The
model's wake-up is READY's latest time, 2.75 us, at every condition, and the loop settles with 0.35
to 1.07 us of CAL to spare, the least at ff, 1.98 V, 105 C, where the gain is lowest. The tail bias
tracks the load resistor and temperature, which holds the gain within 2.4 dB over these
conditions. The offset counts 0.38 to 0.50 deg in the model's figures, because it is a voltage at
the detector input (0.83 mV) divided by each corner's k_if.

The model places the held control within 1 to 7 mV of where the closed-loop wake-up holds it (135,
96, 105 and 167 mV against 137, 103, 110 and 166 mV), and its rejection lies within 0.46 dB of irr
at typical. Its noise figure (0.06 to 0.08 deg rms) is an estimate from `.noise` with the
detector's LO static, which reads high.

### Drawn detection mixer

`signoff run signoff/detmix.toml` (run F) gave SIGNOFF PASS: no DRC violation under the KLayout deck
and Magic's full rules, an LVS match of 150 devices and 13 ports, 91,353 um2 (625.4 x 145.9 um) and
5850 fF of extracted wiring. At ff, 1.98 V, 105 C over 30 mismatch samples the hold plates leak
4.87 pA differentially (|mean| + 3 sigma, limit 27.2 pA) and at most 41.9 pA on one plate (limit
314 pA). Every bench simulates Magic's flat extraction with each transistor's fingers merged into
one instance with the multiplier m, which keeps the extraction's figures and takes a wake-up from 31
to about 13 minutes.

## Curves

Every curve below is drawn by `doc/plots.py` and says so in its own corner.

![control through a wake-up](wakeup_control.png)

Differential control through one closed-loop wake-up at each locked corner (selfcal, run F). TRK
closes at 0.98 us, after BIAS and OC, and opens at 2.73 us. The loop settles within about 0.6 us at
every corner, and at ss_cold the control overshoots to about 100 mV before it settles at 96 mV.

![IF spectrum before and after calibration](if_spectrum.png)

IF tones at typical with the 1100.2 MHz image at the input, each fitted at its known frequency
(run F). Before calibration (the calibration run with both plates at the common mode) the image
leaves 8.27 mV at 14.8 MHz, 28.9 dB under the 230.8 mV wanted tone. Held at the model-calibrated
control (irr's image run) it leaves 0.515 mV, 53.0 dB under. The tone near 215 MHz is the sum
product, far outside the IF band.

![droop over a 1 ms hold](hold_droop.png)

Plate droop over a 1 ms hold at 105 C and the worst phase error that it leaves, at the conditions
that the hold rows judge (model, run F, leakage from the extracted hold deck on ten mismatch
seeds). The differential droop stays under 2.8 mV (at most 0.11 deg) and the common mode falls 12 to
27 mV. The worst phase error starts at 0.60 to 0.74 deg, because it carries the 3 sigma detection
offset and noise, and the rejection at the end of the hold is 42.9 to 43.9 dB against the 40 dB
row.

![rejection against phase error](irr_vs_phase.png)

Rejection at typical with the plates held at eight controls, against the I/Q phase error at the IF
mixer quad gates, beside 4/(theta² + delta²) for the bench's 0.50 % first-IF gain ratio
(`make curves` on commit d1d8f04, `runs/irr_sweep.csv`, every block as its schematic). The best
point, 52.0 dB, lies about 1 deg from quadrature at the quad gates, because the delay cells' swing
and the rest of the path add their own phase and gain error, which is why the model calibrates
against the image residual itself.

![delay correction against control](delay_vs_control.png)

I/Q phase correction of the delay pair at 115 MHz against the held control at each corner, over
the reach that detmix can hold (`make curves` on commit d1d8f04, `runs/delay_sweep.csv`, detmix
extracted).

![residual phase over mismatch seeds](residual_phase.png)

Residual phase after offset cancellation on the extracted detmix over 30 mismatch samples at
typical (the offset bench in run F), with |mean| + 3 sigma of 0.333 deg.

![mismatch wake-ups](mismatch_wakeups.png)

Held rejection of the closed-loop wake-up at typical on the sign-off's eight mismatch seeds of the
whole macro with the drawn detmix (run F, `runs/wakeup_mismatch.csv`), from 42.8 to 78.8 dB. The gain
part of the residual at the held control carries most of it on every seed under 50 dB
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
  again on the fourth release's rfmix, bias, ifmix and vdelay.
- Only detmix is drawn. The other blocks are schematics with estimated wire loads.
- The sequencer's routed netlist was not simulated at gate level, and the flow's GDS had no
  separate DRC or LVS.
