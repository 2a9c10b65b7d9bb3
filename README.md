# daeweavercal

daeweavercal is a self-calibrating Weaver image-reject downconverter macro for the sub-GHz radio of
a wireless microcontroller, on SKY130 1.8 V devices. It converts a 900 MHz input to a 15 MHz IF
through a 100 MHz first IF and needs no external image filter. An analog loop calibrates the I/Q
phase of the second LO at every wake-up and holds the result on capacitors, after *A Self-Calibrating
900-MHz CMOS Image-Reject Receiver* (Montemayor and Razavi, sections 2.1 and 3).

```
             LO1 I/Q 1 GHz                        LO2 I/Q 115 MHz
                |                                   |          |
RF --+--> rfmix I --+--C--> ifmix I --+         vdelay I    vdelay Q <-- VC+ / VC- (held)
     |              |                 +-- shared load --> IF --> 10 kohm || 2 pF
     +--> rfmix Q --|--+--C--> ifmix Q+
                    |  +--> auxmix B (RF-Q x LO2-I) --+
                    +-----> auxmix A (RF-I x LO2-Q) --+--> Vaux --> detmix LO port
IF --> low-pass --> detmix --> track switches --> CH+ / CH- = VC+ / VC-
IREF --> bias mirrors          CLK, EN --> wake_seq --> ENRX ENCAL OC TRK RSTH CALREQ READY
```

During a wake-up the host applies a calibration tone at the image frequency (1100.2 MHz). The
auxiliary mixers make a 14.8 MHz reference (Vaux) in phase with the image residual that a phase error
leaves at the IF, and orthogonal to the part that a gain error leaves. The detection mixer multiplies
the IF by Vaux and integrates the result onto the hold capacitors, which steer the delay cells in
the two LO2 paths in opposite directions until the residual's phase term is zero. The sequencer then
opens the track switches, powers the calibration paths down and raises READY.

## Results

The figures below are ngspice runs on transistors, with the detection mixer drawn and extracted
(capacitance only) and the other blocks as schematics with estimated wire loads, or the model's
figures, which it computes from block runs through the same netlists at the same corner. Every
figure comes from one run, **E**: the whole `.ci/run` on a clean clone of commit 67e9163, which took
59 minutes on eight cores. Its two sign-off runs ended with these verdict lines:

```
SIGNOFF OPEN daeweavercal (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt
SIGNOFF PASS detmix: 6 passed; not applicable: lef, rebuilt, goals
```

The macro is open only on the project's own 0.35 deg offset target (`signoff/pending`), and its
locked rows and goal are all met, with the three planted faults of its configuration caught. Only
`SIGNOFF PASS` is signed off. The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
res and cap high), ss_hot (ss, 1.62 V, 105 C, res and cap high) and ff_cold (ff, 1.98 V, -40 C, res
and cap low).

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench | source | run |
|---|---|---|---|---|---|---|---|---|
| held rejection after a full wake-up | >= 42 dB | 52.6 dB | 51.1 dB | 51.8 dB | 53.3 dB | selfcal | extracted detmix | E |
| calibrated rejection at the model-calibrated control | >= 42 dB | 52.7 dB | 52.0 dB | 51.7 dB | 54.1 dB | irr | extracted detmix | E |
| rejection before calibration (calibration run, plates at the common mode) | | 29.1 dB | 29.0 dB | 29.0 dB | 28.9 dB | irr | extracted detmix | E |
| conversion gain | >= 6 dB | 15.0 dB | 18.2 dB | 14.9 dB | 15.2 dB | irr | extracted detmix | E |
| I/Q first-IF amplitude ratio, iq_gain_err = 0.005 | 1.005 +- 0.0005 (own) | 1.0048 | 1.0049 | 1.0048 | 1.0047 | irr | extracted detmix | E |
| I/Q correction range at 115 MHz | >= 6 deg | 11.2 deg | 10.4 deg | 9.0 deg | 8.7 deg | delay | extracted detmix | E |
| residual phase after offset cancellation, \|mean\| + 3 sigma of 30 samples | <= 0.8 deg | 0.447 deg | | | | offset | extracted detmix | E |
| receive-mode power | <= 11 mW | 8.90 mW | | | | power | extracted detmix | E |
| power-down current | <= 2 uA | 0.011 uA | | | | sleep | extracted detmix | E |
| auxmix CMFB phase margin (DC loop gain) | >= 45 deg | 68.2 deg (31.7 dB) | 66.6 deg (33.1 dB) | 72.3 deg (31.0 dB) | 65.4 deg (31.9 dB) | stab_aux | schematic | E |
| detmix CMFB phase margin (DC loop gain) | >= 45 deg | 70.1 deg (65) | 70.4 deg (23) | 71.0 deg (30) | 69.6 deg (66) | stab_det | extracted detmix | E |
| detmix offset-loop phase margin (DC loop gain) | >= 45 deg | 62.4 deg (892) | 55.8 deg (1067) | 60.1 deg (474) | 62.5 deg (1512) | stab_det | extracted detmix | E |
| detmix reset-buffer phase margin (DC loop gain) | >= 45 deg | 115.7 deg (27) | 89.7 deg (28) | 110.9 deg (23) | 109.3 deg (31) | stab_det | extracted detmix | E |
| control ripple peak before TRK opens, at 53 deg/V | <= 0.10 deg (own) | 0.014 deg | 0.017 deg | 0.007 deg | 0.036 deg | selfcal | extracted detmix | E |
| model: wake-up, EN to held control within 0.1 deg of final | <= 3 us | 2.75 us | 2.75 us | 2.75 us | 2.75 us | model | model | E |
| model: calibration loop phase margin (DC loop gain) | >= 45 deg | 73.0 deg (1125) | 55.7 deg (3005) | 72.1 deg (651) | 74.9 deg (1540) | model | model | E |
| model: loop time constant, settling from TRK closing | | 214 ns, 0.80 us | 105 ns, 0.39 us | 243 ns, 0.91 us | 207 ns, 0.78 us | model | model | E |
| model: calibrated rejection | >= 42 dB at tt (stretch) | 53.4 dB | 53.3 dB | 51.7 dB | 54.3 dB | model | model | E |
| model agreement with irr at tt, \|model - irr\| | <= 2 dB (goal) | 0.7 dB | | | | model, irr | extracted detmix | E |
| model: rejection with 3 sigma offset and noise | | 44.1 dB | 44.6 dB | 43.5 dB | 44.4 dB | model | model | E |
| model: k_if, image residual per degree | >= 1.85 mV/deg at tt (own) | 1.95 mV/deg | 2.81 mV/deg | 1.95 mV/deg | 2.00 mV/deg | model | model | E |
| model: rejection after a 1 ms hold at 105 C | >= 40 dB | 43.0 dB | 42.7 dB (ss, 1.62 V, 105 C) | 42.7 dB | 42.7 dB | model | model | E |
| model: hold leakage at 105 C, differential \|mean\| + 3 sigma of 10 seeds, and largest plate | | 7.2 pA, 45.8 pA | 7.4 pA, 47.0 pA | 7.4 pA, 47.0 pA | 3.8 pA, 24.8 pA | model | model | E |
| sequencer bench failures | 0 | 0 | | | | seq | logic | E |
| outputs unknown after reset | 0 | 0 | | | | seq | logic | E |
| worst slack, slow / fast Liberty, 5 % derate | >= 0 ns | 0.949 ns / 0.163 ns | | | | flow | logic | E |
| routing, antenna and electrical violations | 0 | 0 | | | | flow | logic | E |

Every row of the specification that these runs print is met at every locked corner, and the
stretch row (48 dB at typical) is met by irr at 52.7 dB and by the model at 53.4 dB. The model's
hold run at ss_cold is the same condition as ss_hot (ss, 1.62 V, 105 C, res and cap high), so it
shares ss_hot's block runs and prints the same figures. The sequence holds OC for 20
clock cycles instead of the plan's 12 (88 cycles), because the drawn offset loop rings near 1.4 MHz
and needs about 0.56 us to settle, so READY rises 2.75 us after EN at the latest and the loop has
0.84 to 1.36 us of CAL to spare at the locked corners. The run at ff, 1.98 V, 105 C, which the hold
row adds, shows the loop's weak spot: the conversion gain there falls near 10 dB (k_if 1.10 mV per
degree), tau grows to 557 ns, and the model's wake-up becomes 3.14 us, past the 3 us of the
specification. The wake-up row is judged at the four locked corners only, but the corner is inside
the operating range, and it stands in `signoff/pending` under `corners`.

### Model against the transistors

irr holds the plates at the model-calibrated control: the detector's null, less the loop's static
error, moved by the peak chopping ripple and 6.8 MHz beat toward the larger error, because TRK opens
at a random phase of both. The closed-loop wake-up finds its own control, and the three agree:

| corner | closed-loop held control | model-calibrated control | closed-loop rejection | irr at the model's control | model rejection |
|---|---|---|---|---|---|
| tt | 125 mV | 127.0 mV | 52.6 dB | 52.7 dB | 53.4 dB |
| ss_cold | 83 mV | 90.2 mV | 51.1 dB | 52.0 dB | 53.3 dB |
| ss_hot | 104 mV | 107.2 mV | 51.8 dB | 51.7 dB | 51.7 dB |
| ff_cold | 160 mV | 162.0 mV | 53.3 dB | 54.1 dB | 54.3 dB |

Every figure of this table is run E's (selfcal, irr and model at each corner). The model
places the control within 2 to 7 mV of where the closed loop holds it, and its rejection lies within
0.7 dB of irr at typical (the goal is 2 dB) and within 2.2 dB of the closed loop at every corner.
At ss_cold the closed loop holds 7 mV below the model and about 1 dB lower in rejection, and the
cause has not been looked into.

### The model

`python3 -m model` is the sign-off bench `model`. At the corner that signoff asks for it simulates
these blocks through the corner's models and the signed-off netlists:

- detmix alone, its LO port driven at the auxmix output's levels and impedance and its input at the
  ifmix load's. Two 2 mV tones a quarter period apart give the plates' slope per volt of in-phase
  input (K) and the detector's own skew (psi). The same run gives the peak chopping ripple per volt
  and the 6.8 MHz beat per volt of a 215.2 MHz input.
- detmix in a small-signal run with TRK closed, its LO static and the offset servo held where OC
  left it. This gives the transfer from the input pair's gates to the plates, the group delay of
  the IF port and the input low-pass at 14.8 MHz (T_d), and the plates' noise from `.noise`.
- the whole macro in calibration mode with the image tone and the plates held open at 0 and 0.2 V,
  and again at 0 V with the LO2 error raised by 1 deg. The residual at the IF and the auxiliary
  reference at the detmix LO port are fitted with the run's own products.
- the wanted tone in receive mode at the held control, which gives the gain and k_if.
- at 105 C, the extracted hold deck on ten fixed mismatch seeds, and the LO2 quadrature at the held
  and at the drooped plates.

Each block run is one ngspice process on one thread, and the runs follow one another. Every bench,
corner and mismatch sample simulates its own decks, so irr makes its own detector and calibration
runs beside the model's.

The 1 deg step shows the direction in which a pure phase error moves the residual. Along it the
residual splits into a phase part t and a gain part d, both linear in the control, so that
theta = 2t/A and delta = 2d/A for a wanted amplitude A, and IRR = 4/(theta² + delta²). The detector
puts out K(t cos phi - d sin phi), where phi is the angle between that direction and the auxiliary
reference after psi, and its zero is the loop's null. The loop gain is
L(jw) = w_int S(jw) exp(-jw T_d), with w_int = -K d(t cos phi - d sin phi)/dVC and S the measured
tracking transfer scaled to 1/(jw) where it integrates. A0 and the output pole p0 come from its low
end, tau = 1/(p0 (1 + A0)), and the margin from its unity crossing. The held control is the null
times A0/(1 + A0), moved by the peak ripple and beat toward the larger error, which is what irr
holds. The corner-plus-mismatch rejection adds the offset bench's |mean| + 3 sigma (0.447 deg, a
design input) and 3 sigma of the noise. The wake-up is READY (2.75 us, from the phase lengths in
`rtl/wake_seq.sv`) when the loop settles within 0.1 deg of the null inside CAL, and later when it
does not. The hold figure lets both plates leak for 1 ms, with the differential |mean| + 3 sigma and
the largest single-plate leakage, and takes the phase and the I/Q amplitude change at the drooped
plates into the rejection. The noise figure is an estimate from `.noise` with the LO static, which
puts the input pair's flicker noise at baseband, so it reads high.

### Mismatch

`make wakeup-mismatch` runs the closed-loop wake-up at typical on eight fixed mismatch seeds of the
whole macro, every block as its schematic (`runs/wakeup_mismatch.csv`). On a clean clone of 57e51ef the
held rejection spreads from 31.9 to 54.1 dB (median 43.1 dB, three seeds under the 42 dB row),
against 52.7 dB without mismatch in the same run, where the design before the longer OC phase and
the faster rfmix bias held 24.7 to 47.3 dB. The loop corrects random phase mismatch but not random
gain mismatch, and seed 1 carries about 2.3 % of I/Q gain mismatch from the tail mirrors, which
limits it to about 39 dB however well the phase is held. This stands in `signoff/pending`.

### Crossed corners

`make crossed` ran each block's shortest bench at ss, 1.62 V, -40 C with res and cap low; ff,
1.62 V, 105 C; and ff, 1.98 V, -40 C with res and cap high, with the drawn detmix
(`runs/crossed.csv`, on a clean clone of 57e51ef). Every locked row that those benches print is met
there, and so are the project's own targets: the main path gives 11.7 dB at ff, 1.62 V, 105 C (11 dB
target) and the bias mirrors 9.62 uA at ss, 1.62 V, -40 C (9 uA). Both had missed before the bias
sink and the rfmix pair and tail were mended (`doc/failures.md`). On the detmix schematic the
tracking CMFB shows no loop gain at ff, 1.62 V, 105 C (DC gain 0.75, `make crossed` on a clean clone
of ada8660 with the schematic), where the drawn cell keeps 1235 (`runs/crossed.csv`); the cause of
the difference is not found yet.

### Detection mixer layout

![detmix layout](doc/detmix_layout.png)

The detection mixer's core and its hold capacitors are drawn by one Magic Tcl script on the kit's
device generators (`layout/detmix.tcl`, built by `make layout`). The NMOS row and the resistors sit
below a routing channel, and the PMOS row and the MIM arrays above it. The input pair (ABBAABBA),
the quad (ABCDDCBA) and the folding sources and cascodes (ABBA) are common-centroid with dummies,
and the common-mode devices are mirrored. CH+ and CH- and C1 and C2 are 2 x 4 common-centroid MIM
arrays inside rings of shorted dummies. A VSS shield runs between every two channel tracks, because
switch drives beside one side of the chopped nodes put 0.28 deg of offset into the first drawing,
and VCP and VCN run side by side between two of them, because a hold net beside a node that floats
in hold picked up 50 pA more than its twin. `signoff run signoff/detmix.toml` (kind analog), as
run E ran it, gave SIGNOFF PASS:

| item | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 150 devices and 13 ports matched |
| area | 91,353 um2 (625.4 x 145.9 um) |
| extracted wiring capacitance | 5850 fF |
| differential hold leakage, \|mean\| + 3 sigma of 30 samples at ff, 1.98 V, 105 C | 4.26 pA (limit 27.2 pA) |
| larger plate's leakage, 30 samples at ff, 1.98 V, 105 C | 3.8 to 35.8 pA (limit 314 pA) |
| planted fault: one CH plate unconnected | caught by LVS |

The differential limit is 0.46 deg of droop in 1 ms at the largest delay slope (53 deg/V) on the
low-cap 3.14 pF plate, and the per-side limit is 0.1 V of common-mode droop in 1 ms. Every bench of
`signoff/daeweavercal.toml` simulates this extracted detmix (capacitance only).

### Bench details

The top cell's `iq_gain_err` moves the I-path rfmix load lengths up and the Q-path ones down by
1.25 times half of it each and widens the bleeds with the loads, so that the first-IF amplitude
ratio is 1 + iq_gain_err at every corner, which irr prints. The detmix control reference is 8/13 of VDD. The delay bench holds the plates at the pairs
that detmix can reach about it (0.22 V differential at 1.62 V, where the track switches keep 0.15 V
of overdrive only above 0.885 V, and 0.34 V at 1.8 and 1.98 V). `make track-ron` records the track
switches' on-resistance over the control range at ss_cold in `runs/track_ss_cold.csv`.

## Getting started

The project needs the tools of this machine: ngspice 45 with d_cosim and Icarus Verilog (ivlng),
Icarus Verilog 13, Magic, Netgen and KLayout for the drawn detmix, OpenROAD-flow-scripts with Yosys
and OpenROAD for the sequencer's flow, Python 3 with NumPy, pytest and matplotlib, GNU make, patch,
the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that the project needs. Only
the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that every
failure is on the pending list.

```
make wakeup     # one closed-loop wake-up on transistors at typical, recorded in runs/wakeup.csv
make test       # the measurement, model and logic tests
```

`make signoff` runs the whole sign-off of the macro (57 minutes on eight cores in run E),
`signoff run signoff/detmix.toml` that of the drawn detmix (after `make layout`), and
`make bench BENCH=model CORNER=ss_cold` runs one sign-off bench at one corner. `make flow` puts the
sequencer through the stock flow into `build/flow`. Block benches used while designing are in
`benches/blocks/` and run through `signoff sim` at any locked corner with
`make block BENCH=track_ron CORNER=ss_cold`. `make crossed`, `make wakeup-mismatch`,
`make track-ron` and `make curves` record the longer runs in `runs/`, and
`python3 doc/plots.py build/signoff/daeweavercal` redraws the datasheet's curves from a sign-off run.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top cell `daeweavercal` |
| rtl/ | the wake-up sequencer in SystemVerilog |
| tb/ | the sequencer's self-checking testbench, its reference model and the reset test |
| flow/ | the sequencer's stock OpenROAD flow configuration, constraints and script |
| benches/ | sign-off decks and command benches, shared stimulus, block benches, curve sweeps |
| measure/ | tone fit and other measurement code |
| model/ | the model of the calibration loop, wake-up and hold, and the irr bench |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| layout/ | the Magic script that draws detmix, and the script that plots it |
| doc/ | the datasheet and its curves, the design review table and the design failures met |
| runs/ | recorded figures of the main job, the mismatch wake-ups, the crossed corners and the sweeps |
