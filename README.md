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

Every figure is from a transistor-level schematic simulation in ngspice with estimated wire loads.
Nothing has been drawn or extracted yet. The blocks were sized at typical (tt, 1.8 V, 27 C), and
`signoff run` also runs them at the locked corners (ss_cold: ss, 1.62 V, -40 C; ss_hot: ss, 1.62 V,
105 C; ff_cold: ff, 1.98 V, -40 C), which are not closed yet.

The figures below come from one whole `signoff run signoff/daeweavercal.toml` on a clean clone
(its report is `build/signoff/daeweavercal/report.json`). `make wakeup` ran the same selfcal bench
alone and gave the same 55.2 dB, with READY at 2.54 us and the held control at 115 mV
(`runs/wakeup.csv`). Before calibration the bench's 4 deg LO2 error and 0.5 % gain error give about
29 dB by IRR = 4/(theta^2 + delta^2). That figure is computed, not simulated.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench | source |
|---|---|---|---|---|---|---|---|
| held rejection after a full wake-up (selfcal) | >= 42 dB | 55.2 dB | | | | selfcal | schematic |
| calibrated rejection at the model-calibrated control (irr) | >= 42 dB | 52.5 dB | 53.9 dB | 48.6 dB | 51.3 dB | irr | schematic |
| conversion gain | >= 6 dB | 14.7 dB | 17.2 dB | 14.2 dB | 14.2 dB | irr | schematic |
| I/Q correction range at 115 MHz | >= 6 deg | 16.2 deg | 20.7 deg | 21.3 deg | 11.7 deg | delay | schematic |
| residual phase after offset cancellation, \|mean\| + 3 sigma of 30 samples | <= 0.8 deg | 0.50 deg | | | | offset | schematic |
| receive-mode power | <= 11 mW | 8.47 mW | | | | power | schematic |
| power-down current | <= 2 uA | 0.0022 uA | | | | sleep | schematic |
| auxmix CMFB phase margin | >= 45 deg | 68.2 deg | 66.6 deg | 72.3 deg | 65.4 deg | stab_aux | schematic |
| detmix CMFB phase margin | >= 45 deg | 82.2 deg | 82.1 deg | 107.9 deg | 81.5 deg | stab_det | schematic |
| detmix offset-loop phase margin | >= 45 deg | 77.0 deg | 76.6 deg | 151.9 deg | 77.1 deg | stab_det | schematic |

The stretch row (48 dB at typical) is met by irr at 52.5 dB. The model rows (wake-up time, hold
rejection, loop margin and the model's agreement with the transistors) and the sequencer's bench,
reset test and flow are not built yet and stand in `signoff/pending`.

At ss_hot the detmix folded cascode runs out of headroom, so its offset and common-mode loops keep a
DC gain of only about 1 to 4. Their phase margins there pass the rows but say little, and no row
yet runs the closed loop at that corner. The track switches also have less than the planned 0.15 V
of overdrive at ss_cold. Both are listed under `corners` in `signoff/pending`.

Two bench details bear on these figures. The top cell's `iq_gain_err` lengthens the I-path rfmix
load resistors by half of it and shortens the Q-path ones by the other half, so the bench's 0.5 %
becomes about 0.45 % of resistance once the resistors' fixed contact heads are counted. The detmix
cell holds three 0 V sources that are plain wires in every simulation and serve as the stab_det
bench's loop-breaking points.

## Getting started

The project needs the tools of this machine: ngspice 45 with d_cosim and Icarus Verilog (ivlng),
Icarus Verilog 13, Python 3 with NumPy and pytest, GNU make, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off;
`SIGNOFF OPEN` means that every failure is on the pending list.

```
make wakeup     # one closed-loop wake-up on transistors at typical, recorded in runs/wakeup.csv
make test       # the measurement and model tests
```

`make signoff` runs the whole sign-off, and `make bench BENCH=delay CORNER=ss_cold` runs one
sign-off bench at one corner. Block benches used while designing are in `benches/blocks/` and run
with `make block BENCH=benches/blocks/detmix.sp`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top cell `daeweavercal` |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | sign-off decks and command benches, shared stimulus, block benches |
| measure/ | tone fit and other measurement code |
| model/ | the first part of the model (the calibrated control for the irr bench) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures met |
| runs/ | recorded figures of the main job |
