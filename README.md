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

Every figure is from a transistor-level schematic simulation with ngspice on the kit's typical
models (tt, 1.8 V, 27 C) with estimated wire loads, and names the run that made it. Nothing has been
drawn or extracted yet. Other corners are run by `signoff run` but the blocks are not yet sized for
them, and the open rows are in `signoff/pending`.

RESULTS_TABLE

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
