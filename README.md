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
figures, which it computes from block runs through the same netlists at the same corner. Rows marked
J come from run **J**: the whole `.ci/run` on a clean clone of commit 6a29ff0, which took 42.2
minutes (2529 s) on eight cores with the machine to itself and passed (174 tests). It ended with
these verdict lines:

```
SIGNOFF OPEN daeweavercal (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt
SIGNOFF PASS detmix: 6 passed; not applicable: lef, rebuilt, goals
```

Rows marked H are still run H's (the same on commit 4ffe43c, before the fourth round of I/Q gain
matching) and were not copied over from run J. After run J only the iq_gain_sigma row's out-of-reach
records (`runs/iq_gain_attempts`), the pending list's text and the documents changed, and the whole
`.ci/run` was not repeated on them.

The macro is open only on the project's own I/Q gain error row (`iq_gain_sigma`, 0.139 % against
0.10 %, after four recorded attempts), and every locked row and the agreement goal are met, with
the three planted faults of its configuration caught. In run J that row named its attempts as text
instead of record files, which signoff could not read, so the row stood open on that error beside
its figure. Only `SIGNOFF PASS` is signed off. The locked corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 105 C, res and cap high) and
ff_cold (ff, 1.98 V, -40 C, res and cap low). The hold and wake-up rows add tt and ff_cold at
105 C.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench | source | run |
|---|---|---|---|---|---|---|---|---|
| held rejection after a full wake-up | >= 42 dB | 54.0 dB | 53.6 dB | 52.2 dB | 54.0 dB | selfcal | extracted detmix | J |
| held rejection after a full wake-up, 8 mismatch seeds at tt, worst and median | >= 42 dB | 49.4 dB, 52.8 dB | | | | selfcal | extracted detmix | J |
| calibrated rejection at the model-calibrated control | >= 42 dB | 53.3 dB | 53.6 dB | 51.7 dB | 52.6 dB | irr | extracted detmix | J |
| rejection before calibration (calibration run, plates at the common mode) | | 28.8 dB | 28.8 dB | 28.8 dB | 28.7 dB | irr | extracted detmix | J |
| conversion gain | >= 6 dB | 17.4 dB | 16.1 dB | 17.0 dB | 17.2 dB | irr | extracted detmix | J |
| I/Q first-IF amplitude ratio, iq_gain_err = 0.005 | 1.005 +- 0.0005 (own) | 1.0050 | 1.0047 | 1.0048 | 1.0053 | irr | extracted detmix | H |
| random I/Q gain error at the IF, sigma of 30 seeds | <= 0.10 % (own) | 0.139 % | | | | iq_gain | extracted detmix | J |
| I/Q correction range at 115 MHz | >= 6 deg | 11.1 deg | 9.8 deg | 8.9 deg | 9.2 deg | delay | extracted detmix | J |
| residual phase after offset cancellation, \|mean\| + 3 sigma of 30 samples | <= 0.8 deg, 0.35 deg (own) | 0.333 deg | | | | offset | extracted detmix | H |
| receive-mode power | <= 11 mW | 9.54 mW | | | | power | extracted detmix | J |
| power-down current | <= 2 uA | 0.013 uA | | | | sleep | extracted detmix | H |
| auxmix CMFB phase margin (DC loop gain) | >= 45 deg | 68.2 deg (31.7 dB) | 66.6 deg (33.1 dB) | 72.3 deg (31.0 dB) | 65.4 deg (31.9 dB) | stab_aux | schematic | H |
| detmix CMFB phase margin (DC loop gain) | >= 45 deg | 70.1 deg (65) | 70.4 deg (23) | 71.0 deg (30) | 69.6 deg (66) | stab_det | extracted detmix | H |
| detmix offset-loop phase margin (DC loop gain) | >= 45 deg | 62.4 deg (892) | 55.8 deg (1067) | 60.1 deg (474) | 62.5 deg (1512) | stab_det | extracted detmix | H |
| detmix reset-buffer phase margin (DC loop gain) | >= 45 deg | 115.7 deg (27) | 89.7 deg (28) | 110.9 deg (23) | 109.3 deg (31) | stab_det | extracted detmix | H |
| control ripple peak before TRK opens, at the largest slope | <= 0.10 deg (own) | 0.020 deg | 0.018 deg | 0.009 deg | 0.050 deg | selfcal | extracted detmix | H |
| model: wake-up, EN to held control within 0.1 deg of final | <= 3 us | 2.75 us | 2.75 us | 2.75 us | 2.75 us | model | model | H |
| model: wake-up at 105 C | <= 3 us | 2.75 us | (ss_hot) | | 2.75 us | model | model | H |
| model: calibration loop phase margin (DC loop gain) | >= 45 deg | 68.9 deg (1439) | 62.4 deg (2241) | 68.5 deg (802) | 72.1 deg (1853) | model | model | J |
| model: loop time constant, settling from TRK closing | | 167 ns, 0.63 us | 140 ns, 0.53 us | 198 ns, 0.75 us | 172 ns, 0.65 us | model | model | J |
| model: loop time constant and settling at 105 C | | 197 ns, 0.74 us | (ss_hot) | | 234 ns, 0.89 us | model | model | J |
| model: calibrated rejection | >= 42 dB at tt (stretch) | 53.1 dB | 53.0 dB | 52.5 dB | 53.2 dB | model | model | J |
| model agreement with irr at tt, \|model - irr\| | <= 2 dB (goal) | 0.16 dB | | | | model, irr | extracted detmix | J |
| model: rejection with the offset in volts and 3 sigma of noise | | 46.0 dB | 45.0 dB | 45.2 dB | 46.2 dB | model | model | J |
| model: k_if, image residual per degree | >= 1.85 mV/deg at tt (own) | 2.58 mV/deg | 2.25 mV/deg | 2.46 mV/deg | 2.51 mV/deg | model | model | J |
| model: rejection after a 1 ms hold at 105 C | >= 40 dB | 44.8 dB | (ss_hot) | 43.9 dB | 45.5 dB | model | model | J |
| model: hold leakage at 105 C, differential \|mean\| + 3 sigma of 10 seeds, and largest plate | | 10.2 pA, 104 pA | (ss_hot) | 10.2 pA, 102 pA | 5.1 pA, 42 pA | model | model | H |
| sequencer bench failures | 0 | 0 | | | | seq | logic | H |
| outputs unknown after reset | 0 | 0 | | | | seq | logic | H |
| worst slack, slow / fast Liberty, 5 % derate | >= 0 ns | 0.949 ns / 0.163 ns | | | | flow | logic | H |
| routing, antenna and electrical violations | 0 | 0 | | | | flow | logic | H |

Every locked row that these runs print is met at every locked corner and at 105 C, and the stretch
row (48 dB at typical) is met by irr at 53.5 dB and by the model at 55.1 dB. The hold columns for
ss_cold name ss_hot, because ss, 1.62 V at 105 C is that corner itself. The model's 105 C columns
sit under the process corner whose supply and resistor corner they keep (tt at 1.8 V, ff_cold at
1.98 V with res and cap low). The sequence holds OC for 20 clock cycles, so READY rises 2.75 us after
EN at the latest, and the loop settles with 0.83 to 1.19 us of the 1.75 us CAL phase to spare at
every condition that the rows judge. The least spare is fast and hot, where tau is 242 ns, within
the plan's 300 ns since the longer ifmix pairs raised the gain there to 17.2 dB.

The model refers the offset bench's |mean| + 3 sigma to each corner in volts at the detector input
(0.447 deg, the larger of the two recorded runs, times the bench's 1.85 mV per degree, 0.83 mV), so
the offset counts 0.31 to 0.38 deg across the conditions above. Run H's own offset figure is
0.333 deg, the same as run F's (the whole `.ci/run` on a clean clone of commit ac0d509, before the
second round of I/Q gain matching), because detmix did not change.

### Model against the transistors

irr holds the plates at the model-calibrated control: the detector's null, less the loop's static
error, moved by the peak chopping ripple and 6.8 MHz beat toward the larger error, because TRK opens
at a random phase of both. The closed-loop wake-up finds its own control, and the three agree:

| corner | closed-loop held control | model-calibrated control | closed-loop rejection | irr at the model's control | model rejection |
|---|---|---|---|---|---|
| tt | 130.1 mV | 129.7 mV | 54.0 dB | 53.3 dB | 53.1 dB |
| ss_cold | 91.3 mV | 93.9 mV | 53.6 dB | 53.6 dB | 53.0 dB |
| ss_hot | 107.4 mV | 109.7 mV | 52.2 dB | 51.7 dB | 52.5 dB |
| ff_cold | 162.4 mV | 162.3 mV | 54.0 dB | 52.6 dB | 53.2 dB |

Every figure of this table is run J's (selfcal, irr and model at each corner). The model takes t
and d as quadratics through three calibration runs, and places the control within 0.1 to 2.6 mV of
where the closed loop holds it (0.1 to 4.4 mV in run H with lines through two runs), and its
rejection lies within 0.16 dB of irr at typical (the goal is 2 dB) and within 1.0 dB of the closed
loop at every corner. `doc/failures.md` gives the cause of the earlier gap at ss_cold.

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
- the whole macro in calibration mode with the image tone and the plates held open at 0, 0.1 and
  0.2 V, and again at 0 V with the LO2 error raised by 1 deg. The residual at the IF and the auxiliary
  reference at the detmix LO port are fitted with the run's own products.
- the wanted tone in receive mode at the held control, which gives the gain and k_if.
- at 105 C, the extracted hold deck on ten fixed mismatch seeds, and the LO2 quadrature at the held
  and at the drooped plates.

Each block run is one ngspice process on one thread, and the runs follow one another. Every bench,
corner and mismatch sample simulates its own decks, so irr makes its own detector and calibration
runs beside the model's.

The 1 deg step shows the direction in which a pure phase error moves the residual. Along it the
residual splits into a phase part t and a gain part d, both quadratics in the control through the
three runs, because the delay cells' phase bends over the control (`doc/failures.md`), so that
theta = 2t/A and delta = 2d/A for a wanted amplitude A, and IRR = 4/(theta² + delta²). The detector
puts out K(t cos phi - d sin phi), where phi is the angle between that direction and the auxiliary
reference after psi, and its zero is the loop's null. The loop gain is
L(jw) = w_int S(jw) exp(-jw T_d), with w_int = -K d(t cos phi - d sin phi)/dVC and S the measured
tracking transfer scaled to 1/(jw) where it integrates. A0 and the output pole p0 come from its low
end, tau = 1/(p0 (1 + A0)), and the margin from its unity crossing. The held control is the null
times A0/(1 + A0), moved by the peak ripple and beat toward the larger error, which is what irr
holds. The corner-plus-mismatch rejection adds the offset bench's |mean| + 3 sigma, a design input
of 0.83 mV at the detector input divided by the corner's own k_if, and 3 sigma of the noise. The wake-up is READY (2.75 us, from the phase lengths in
`rtl/wake_seq.sv`) when the loop settles within 0.1 deg of the null inside CAL, and later when it
does not. The hold figure lets both plates leak for 1 ms, with the differential |mean| + 3 sigma and
the largest single-plate leakage, and takes the phase and the I/Q amplitude change at the drooped
plates into the rejection. The noise figure is an estimate from `.noise` with the LO static, which
puts the input pair's flicker noise at baseband, so it reads high.

### Mismatch

The loop corrects random I/Q phase mismatch but not random I/Q gain mismatch, so the held rejection
under mismatch is set by the gain error that the main path carries. The sign-off runs the whole
wake-up at typical on eight fixed mismatch seeds with the drawn detmix (`selfcal_mismatch`), and the
short bench `iq_gain` prints the I/Q gain error at the IF of each of 30 seeds, from the 15 MHz tone
of the I path alone against that of the Q path alone, with the plates at the control common mode.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| held rejection after the wake-up (dB), run J | 56.6 | 49.4 | 55.7 | 53.1 | 52.6 | 51.4 | 57.2 | 51.1 |
| random I/Q gain error at the IF, iq_gain (%), run J | -0.10 | 0.32 | -0.06 | -0.01 | 0.07 | 0.12 | -0.07 | 0.28 |
| phase part at the held control (deg), run H | 0.032 | 0.075 | 0.200 | 0.204 | 0.107 | 0.140 | 0.133 | 0.141 |
| gain part at the held control (%), run H | 0.00 | -0.21 | -0.13 | -0.36 | -0.43 | -0.53 | -0.28 | -0.36 |
| gain share of the residual, run H | 0.00 | 0.72 | 0.12 | 0.51 | 0.84 | 0.83 | 0.60 | 0.68 |

The first two lines are run J's (`runs/wakeup_mismatch.csv`, `runs/iq_gain.csv`), from 49.4 to
57.2 dB with a median of 52.8 dB, where run H held 51.5 to 68.0 dB and run F 42.8 to 78.8 dB. The
per-seed draws changed with the fourth round's devices, so a seed is not the same sample across
runs. The last three lines are still run H's and belong to run H's seeds (51.5 to 68.0 dB, iq_gain
-0.48 to 0.19 %); `make mismatch-split` was not run on run J. That split comes from commit 4ffe43c
with run H's wake-ups (`runs/mismatch_split.csv`): the model's calibration runs at each seed gave
the residual's phase part t and gain part d as lines in the control, taken at the wake-up's own
held control, and the rejection that they give lies within
2.3 dB of the wake-up's on the three seeds under 55 dB and within 4.2 dB on the others. The gain
part carries half or more of the residual on every seed under 55 dB. It is not the iq_gain figure
plus the bench's 0.5 % one for one, because the delay cells' swing also trims the gain with the
control, which the split takes at the held control and iq_gain at zero.

The third release held 31.9 to 54.1 dB on the same seeds, because its rfmix tails came from two
bias mirrors into two small references, and seed 1 carried 4.5 % of gain error. The fourth release
matched the two paths in three steps, each measured by `iq_gain` over the same 30 seeds:

- one shared rfmix tail reference, degenerated bleed and string mirrors, ifmix tails of 300/1.5 um
  and delay-cell signal pairs at four times their area took the sigma from 2.38 % to 0.603 % (run F)
- the delay cells' second slow pair now takes the first stage's swing through capacitors, so the
  first pair's offset no longer shapes the LO2 edges, and the delay cells' output loads, the ifmix
  tails (600/3 um from a 40 uA IBIF) and the ifmix input pairs (24/0.3 um) have 4 to 12 times their
  area, which gave 0.321 % (`signoff sim signoff/daeweavercal.toml iq_gain --corner tt --samples
  30`, commit b2a6f09)
- the two rfmix cells share their gate-bias and PMOS reference nodes, and the rfmix tail is 912/2 um
  with 0.15 V of res_high_po degeneration and the quad 40 um wide, which gave 0.205 % (the same
  command, commit 2830381), with rfmix alone at 0.059 % (`rfpair`)

The project's 0.10 % is still missed, and the row stands in `signoff/pending` with these three
attempts. What is left is spread over the ifmix tails, the ifmix quads and the delay cells' bias
mirrors at 0.04 to 0.08 % each (`doc/failures.md`). Halving each again needs ifmix tail gates of
several times their area, which IBIF charges at wake-up, or tail degeneration that the 0.06 to 0.08 V
of tail margin at ss_cold and at ff, 1.62 V, 105 C does not leave. The gain calibration planned for
the next release corrects this error in the loop instead.

### Crossed corners

`make crossed` runs each block's shortest bench at ss, 1.62 V, -40 C with res and cap low; ff,
1.62 V, 105 C; and ff, 1.98 V, -40 C with res and cap high. `runs/crossed.csv` still holds the third
release's run (a clean clone of 57e51ef), where every locked row that those benches print was met.
It was not run again on the fourth release's rfmix, bias, ifmix and vdelay. Their own block
bench `mainbias` covers the gain over the whole range instead: from 14.78 dB at ss, 1.98 V, -40 C
to 17.69 dB at tt, 105 C, a spread of 2.9 dB over the four locked corners, tt and ff_cold at 105 C,
ff, 1.62 V, 105 C and ss, 1.98 V, -40 C (schematic, commit 4ffe43c), where the third release spread
9.3 dB from 9.1 to 18.4 dB. The detmix schematic now carries the drawn finger widths, which
explains the tracking CMFB that the schematic lost at ff, 1.62 V, 105 C (`doc/failures.md`).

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
run H ran it, gave SIGNOFF PASS:

| item | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 150 devices and 13 ports matched |
| area | 91,353 um2 (625.4 x 145.9 um) |
| extracted wiring capacitance | 5850 fF |
| differential hold leakage, \|mean\| + 3 sigma of 30 samples at ff, 1.98 V, 105 C | 4.80 pA (limit 27.2 pA) |
| larger plate's leakage, 30 samples at ff, 1.98 V, 105 C | 4.3 to 41.9 pA (limit 314 pA) |
| planted fault: one CH plate unconnected | caught by LVS |

The differential limit is 0.46 deg of droop in 1 ms at the largest delay slope (53 deg/V) on the
low-cap 3.14 pF plate, and the per-side limit is 0.1 V of common-mode droop in 1 ms. Every bench of
both configurations simulates this extracted detmix (capacitance only) in the project's own form
(`extracted` key): `make layout` flattens the drawing, extracts it with Magic and merges each
transistor's fingers into one instance with the multiplier m (`layout/merge_fingers.py`), which
evaluates 111 transistors where Magic's netlist has 247 and keeps all 5850 fF of wiring. A wake-up
then takes about 13 minutes on one thread instead of 31 to 34, with the same figures
(`doc/failures.md`). The schematic carries the drawn finger widths, because the kit bins each
finger width apart.

### Bench details

The top cell's `iq_gain_err` moves the I-path rfmix load lengths up and the Q-path ones down by
1.33 times half of it each and widens the bleeds by 0.6 of the load change, so that the first-IF
amplitude ratio is 1 + iq_gain_err at every corner, which irr prints. The bias cell feeds both rfmix
tails from one output (IBRF, 80 uA at tt) and the ifmix tails from IBIF (40 uA at tt). Both
currents come from two weak-inversion stages on res_high_po driven from
IREF, so they rise with temperature and with a low sheet resistance and hold gm times the load
nearly flat, and every other output is a plain mirror of IREF. The detmix control reference is 8/13
of VDD. The delay bench holds the plates at the pairs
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

`make signoff` runs the whole sign-off of the macro (about 40 minutes on eight cores, run H's
`.ci/run` in all), `signoff run signoff/detmix.toml` that of the drawn detmix (after `make layout`),
and `make bench BENCH=model CORNER=ss_cold` runs one sign-off bench at one corner. `make flow` puts
the sequencer through the stock flow into `build/flow`. Block benches used while designing are in
`benches/blocks/` and run through `signoff sim` at any locked corner with
`make block BENCH=mainbias CORNER=ss_cold`. `make wakeup-mismatch` runs the sign-off's eight mismatch
wake-ups, `make mismatch-split` splits each seed's held residual into its phase and gain parts from
the model's calibration runs at that seed, and `make crossed`, `make track-ron` and `make curves`
record the other longer runs in `runs/`. `python3 doc/plots.py build/signoff/daeweavercal` redraws
the datasheet's curves from a sign-off run. Every bench, corner and mismatch sample simulates its
own decks, and hand runs of ngspice go through `signoff sim` or the Makefile, which write the
project's own init lines, so no file in HOME bears on a result.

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
| layout/ | the Magic script that draws detmix, its extraction and finger merge, and the script that plots it |
| doc/ | the datasheet and its curves, the design review table and the design failures met |
| runs/ | recorded figures of the main job, the mismatch wake-ups and their phase and gain split, the iq_gain samples, the crossed corners and the sweeps |
