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

Every figure below is from ngspice on transistors, with the detection mixer drawn and extracted
(capacitance only) and the other blocks as schematics with estimated wire loads. They come from the
whole `signoff run signoff/daeweavercal.toml` that `.ci/run` made on a clean clone of commit 57e51ef
(its report is `build/signoff/daeweavercal/report.json`), whose spec and goals checks ended OPEN with
every failing item on the pending list. The locked corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 105 C, res and cap high) and ff_cold (ff,
1.98 V, -40 C, res and cap low).

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| held rejection after a full wake-up | >= 42 dB | 52.6 dB | 51.1 dB | 51.8 dB | 53.3 dB | selfcal |
| calibrated rejection at the model-calibrated control | >= 42 dB | 51.2 dB | 51.8 dB | 49.2 dB | 51.2 dB | irr |
| rejection before calibration (plates at the common mode) | | 28.9 dB | 28.9 dB | 29.0 dB | 28.9 dB | irr |
| conversion gain | >= 6 dB | 15.0 dB | 18.2 dB | 14.9 dB | 15.2 dB | irr |
| I/Q correction range at 115 MHz | >= 6 deg | 11.2 deg | 10.4 deg | 9.0 deg | 8.7 deg | delay |
| residual phase after offset cancellation, \|mean\| + 3 sigma of 30 samples | <= 0.8 deg | 0.447 deg | | | | offset |
| receive-mode power | <= 11 mW | 8.90 mW | | | | power |
| power-down current | <= 2 uA | 0.011 uA | | | | sleep |
| auxmix CMFB phase margin (DC loop gain) | >= 45 deg | 68.2 deg (31.7 dB) | 66.6 deg (33.1 dB) | 72.3 deg (31.0 dB) | 65.4 deg (31.9 dB) | stab_aux |
| detmix CMFB phase margin (DC loop gain) | >= 45 deg | 70.1 deg (65) | 70.4 deg (23) | 71.0 deg (30) | 69.6 deg (66) | stab_det |
| detmix offset-loop phase margin (DC loop gain) | >= 45 deg | 62.4 deg (892) | 55.8 deg (1067) | 60.1 deg (474) | 62.5 deg (1512) | stab_det |
| detmix reset-buffer phase margin (DC loop gain) | >= 45 deg | 115.7 deg (27) | 89.7 deg (28) | 110.9 deg (23) | 109.3 deg (31) | stab_det |
| control ripple peak before TRK opens, at 53 deg/V | <= 0.10 deg (own) | 0.014 deg | 0.017 deg | 0.007 deg | 0.036 deg | selfcal |
| I/Q first-IF amplitude ratio, iq_gain_err = 0.005 | 1.005 +- 0.0005 (own) | 1.0048 | 1.0049 | 1.0048 | 1.0047 | irr |

Every transistor row of the specification is met at every corner with the drawn detmix, and the
stretch row (48 dB at typical) is met by irr at 51.2 dB and by the wake-up at 52.6 dB. The closed
loop holds its control at 125, 83, 104 and 160 mV (tt, ss_cold, ss_hot, ff_cold) against the
model-calibrated 120, 86, 100 and 151 mV, and raises READY at 2.79 us from EN. `make wakeup` recorded
the same 52.6 dB at typical in `runs/wakeup.csv`. The offset bench's 0.447 deg misses the project's
own 0.35 deg design target, which stands in `signoff/pending`. The input short that keeps the image
residual out of the offset loop widened the spread from 0.325 deg (offset bench with the narrow short,
extracted, commit c0351e7), and its charge at opening is not
mended yet.

The sequence now holds OC for 20 clock cycles instead of 12 (88 cycles, 2.75 us), because the offset
loop rings near 1.4 MHz and needed about 0.56 us to settle on the drawn cell. That leaves 0.25 us of
the 3 us wake-up.

The model rows (wake-up time, hold rejection, loop margin and the model's agreement with the
transistors) and the sequencer's bench, reset test and flow are not built yet and stand in
`signoff/pending`.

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
`.ci/run` ran it on a clean clone of commit 57e51ef, gave SIGNOFF PASS:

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
Icarus Verilog 13, Magic, Netgen and KLayout for the drawn detmix, Python 3 with NumPy and pytest,
GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off;
`SIGNOFF OPEN` means that every failure is on the pending list.

```
make wakeup     # one closed-loop wake-up on transistors at typical, recorded in runs/wakeup.csv
make test       # the measurement and model tests
```

`make signoff` runs the whole sign-off of the macro, `signoff run signoff/detmix.toml` that of the
drawn detmix (after `make layout`), and `make bench BENCH=delay CORNER=ss_cold` runs one
sign-off bench at one corner. Block benches used while designing are in `benches/blocks/` and run
through `signoff sim` at any locked corner with `make block BENCH=track_ron CORNER=ss_cold`.
`make crossed`, `make wakeup-mismatch` and `make track-ron` record the longer runs in `runs/`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top cell `daeweavercal` |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | sign-off decks and command benches, shared stimulus, block benches |
| measure/ | tone fit and other measurement code |
| model/ | the first part of the model (the calibrated control for the irr bench) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic script that draws detmix, and the script that plots it |
| doc/ | the design review table, the design failures met and the layout plot |
| runs/ | recorded figures of the main job, the mismatch wake-ups, the crossed corners and the track switch sweep |
