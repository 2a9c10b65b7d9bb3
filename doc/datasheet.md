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

Every figure below comes from run **E**, the whole `.ci/run` on a clean clone of commit 67e9163,
whose sign-off of the macro ended `SIGNOFF OPEN` (open only on the project's own 0.35 deg offset
target) and whose sign-off of the drawn detmix ended `SIGNOFF PASS`. Transistor runs take every
block's schematic with estimated wire loads, except detmix, which is drawn and extracted
(capacitance only). The model computes its figures from block runs at the same corner through the
same netlists.

| parameter | limit | tt | ss_cold | ss_hot | ff_cold | source | run |
|---|---|---|---|---|---|---|---|
| held rejection after a full wake-up | >= 42 dB | 52.6 dB | 51.1 dB | 51.8 dB | 53.3 dB | extracted detmix | E |
| calibrated rejection, plates at the model-calibrated control | >= 42 dB (48 dB stretch at tt) | 52.7 dB | 52.0 dB | 51.7 dB | 54.1 dB | extracted detmix | E |
| rejection before calibration | | 29.1 dB | 29.0 dB | 29.0 dB | 28.9 dB | extracted detmix | E |
| conversion gain into the IF load | >= 6 dB | 15.0 dB | 18.2 dB | 14.9 dB | 15.2 dB | extracted detmix | E |
| I/Q first-IF amplitude ratio (bench's 0.5 % error) | 1.005 +- 0.0005 | 1.0048 | 1.0049 | 1.0048 | 1.0047 | extracted detmix | E |
| I/Q correction range at 115 MHz | >= 6 deg | 11.2 deg | 10.4 deg | 9.0 deg | 8.7 deg | extracted detmix | E |
| residual phase after offset cancellation, \|mean\| + 3 sigma of 30 samples | <= 0.8 deg (0.35 deg own) | 0.447 deg | | | | extracted detmix | E |
| receive-mode power | <= 11 mW | 8.90 mW | | | | extracted detmix | E |
| power-down current | <= 2 uA | 0.011 uA | | | | extracted detmix | E |
| auxmix CMFB phase margin | >= 45 deg | 68.2 deg | 66.6 deg | 72.3 deg | 65.4 deg | schematic | E |
| detmix CMFB phase margin | >= 45 deg | 70.1 deg | 70.4 deg | 71.0 deg | 69.6 deg | extracted detmix | E |
| detmix offset-loop phase margin | >= 45 deg | 62.4 deg | 55.8 deg | 60.1 deg | 62.5 deg | extracted detmix | E |
| detmix reset-buffer phase margin | >= 45 deg | 115.7 deg | 89.7 deg | 110.9 deg | 109.3 deg | extracted detmix | E |
| control ripple peak before TRK opens | <= 0.10 deg (own) | 0.014 deg | 0.017 deg | 0.007 deg | 0.036 deg | extracted detmix | E |
| wake-up, EN to held control within 0.1 deg of final | <= 3 us | 2.75 us | 2.75 us | 2.75 us | 2.75 us | model | E |
| calibration loop phase margin (DC loop gain) | >= 45 deg | 73.0 deg (1125) | 55.7 deg (3005) | 72.1 deg (651) | 74.9 deg (1540) | model | E |
| loop time constant, settling from TRK closing | | 214 ns, 0.80 us | 105 ns, 0.39 us | 243 ns, 0.91 us | 207 ns, 0.78 us | model | E |
| calibrated rejection | >= 42 dB at tt (stretch) | 53.4 dB | 53.3 dB | 51.7 dB | 54.3 dB | model | E |
| model agreement with irr at tt, \|model - irr\| | <= 2 dB (goal) | 0.7 dB | | | | model and extracted detmix | E |
| rejection with 3 sigma offset and noise | | 44.1 dB | 44.6 dB | 43.5 dB | 44.4 dB | model | E |
| k_if, image residual per degree | >= 1.85 mV/deg at tt (own) | 1.95 mV/deg | 2.81 mV/deg | 1.95 mV/deg | 2.00 mV/deg | model | E |
| rejection after a 1 ms hold at 105 C | >= 40 dB | 43.0 dB | 42.7 dB (ss, 1.62 V, 105 C) | 42.7 dB | 42.7 dB | model | E |
| hold leakage at 105 C, differential \|mean\| + 3 sigma of 10 seeds, and largest plate | | 7.2 pA, 45.8 pA | 7.4 pA, 47.0 pA | 7.4 pA, 47.0 pA | 3.8 pA, 24.8 pA | model | E |
| sequencer bench failures | 0 | 0 | | | | logic | E |
| outputs unknown after reset | 0 | 0 | | | | logic | E |
| worst slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.949 ns, 0.163 ns | | | | logic | E |
| flow violations | 0 | 0 | | | | logic | E |

The model's hold run at ss_cold is the same condition as ss_hot (ss, 1.62 V, 105 C) and prints
the same figures. The model's wake-up is READY's latest time, 2.75 us, at every locked corner, with 0.84 to
1.36 us of CAL to spare. At ff, 1.98 V, 105 C, which the hold row adds, the conversion gain falls
near 10 dB, tau grows to 557 ns and the model's wake-up is 3.14 us. That corner is inside the
operating range but outside the locked corners of the wake-up row, and it is an open item.

The model places the held control within 2 to 7 mV of where the closed-loop wake-up holds it (125,
83, 104 and 160 mV against 127.0, 90.2, 107.2 and 162.0 mV), and its rejection lies within
0.7 dB of irr at typical. Its noise figure (0.05 to 0.08 deg rms, 0.10 deg at ff, 1.98 V, 105 C) is
an estimate from `.noise` with the detector's LO static, which reads high.

### Drawn detection mixer

`signoff run signoff/detmix.toml` (run E) gave SIGNOFF PASS: no DRC violation under the KLayout deck
and Magic's full rules, an LVS match of 150 devices and 13 ports, 91,353 um2 (625.4 x 145.9 um) and
5850 fF of extracted wiring. At ff, 1.98 V, 105 C over 30 mismatch samples the hold plates leak
4.26 pA differentially (|mean| + 3 sigma, limit 27.2 pA) and at most 35.8 pA on one plate (limit
314 pA).

## Curves

Every curve below is drawn by `doc/plots.py` and says so in its own corner.

![control through a wake-up](wakeup_control.png)

Differential control through one closed-loop wake-up at each locked corner (selfcal, run E). TRK
closes at 0.98 us, after BIAS and OC, and opens at 2.73 us. The loop settles within about 0.6 us at
every corner. At ss_cold, where the loop's margin is least (55.7 deg in the model), the control
overshoots to about 95 mV before it settles at 83 mV.

![IF spectrum before and after calibration](if_spectrum.png)

IF tones at typical with the 1100.2 MHz image at the input, each fitted at its known frequency
(run E). Before calibration (the model's calibration run with both plates at the common mode) the
image leaves 7.92 mV at 14.8 MHz, 29.1 dB under the 224.7 mV wanted tone. Held at the
model-calibrated control (irr's image run) it leaves 0.519 mV, 52.7 dB under. The tone near
215 MHz is the sum product, far outside the IF band.

![droop over a 1 ms hold](hold_droop.png)

Plate droop over a 1 ms hold at 105 C and the worst phase error that it leaves, at each process
corner (model, run E, leakage from the extracted hold deck on ten mismatch seeds). The differential
droop stays under 1.9 mV (at most 0.08 deg) and the common mode falls 7 to 12 mV. The worst phase
error starts at 0.71 to 0.77 deg, because it carries the 3 sigma detection offset and noise, and the
rejection at the end of the hold is 42.7 to 43.0 dB against the 40 dB row.

![rejection against phase error](irr_vs_phase.png)

Rejection at typical with the plates held at eight controls, against the I/Q phase error at the IF
mixer quad gates, beside 4/(theta² + delta²) for the bench's 0.48 % first-IF gain ratio
(`make curves`, `runs/irr_sweep.csv`, every block as its schematic). The null lies about 0.2 deg
from quadrature at the quad gates, because the rest of the path adds its own phase error, which is
why the model calibrates against the image residual itself.

![delay correction against control](delay_vs_control.png)

I/Q phase correction of the delay pair at 115 MHz against the held control at each corner, over
the reach that detmix can hold (`make curves`, `runs/delay_sweep.csv`, detmix extracted).

![residual phase over mismatch seeds](residual_phase.png)

Residual phase after offset cancellation on the extracted detmix over 30 mismatch samples at
typical (`signoff sim signoff/daeweavercal.toml offset --corner tt --samples 30`), with
|mean| + 3 sigma of 0.447 deg (run E).

![mismatch wake-ups](mismatch_wakeups.png)

Held rejection of the closed-loop wake-up at typical on eight mismatch seeds of the whole macro
(`make wakeup-mismatch`, `runs/wakeup_mismatch.csv`, every block as its schematic).

![detmix layout](detmix_layout.png)

The drawn detection mixer (`layout/detmix.tcl`, `make layout`).

## Not run

- No silicon, and no run with an inductive package or supply.
- The mismatch wake-ups take every block as its schematic, and no mismatch wake-up was run on the
  drawn detmix.
- Noise is an estimate from `.noise` with the detector's LO static, which reads high. No transient
  noise was run.
- The crossed corners ran each block's shortest bench, not the closed-loop wake-up.
- Only detmix is drawn. The other blocks are schematics with estimated wire loads.
- The sequencer's routed netlist was not simulated at gate level, and the flow's GDS had no
  separate DRC or LVS.
