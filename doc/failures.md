# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## RF mixer tail in triode
The first rfmix bias left the tail device at Vds 0.09 V against a Vdsat of 0.13 V, and the tail
carried 1.06 mA instead of 1.2 mA. The input-pair replica in the bias string runs at a lower current
density than the pair itself, so the tail voltage came out lower than intended. The replica's source
resistor went from l = 20 um to l = 36 um, which sets the tail Vds near 0.20 V.

## RF mixer tail ratio moves with corner
The rfmix tail current is 1.27 mA at ss, 1.62 V, -40 C against 1.16 mA at tt. The reference diode is
one 2 um finger while the tail uses 7.85 um fingers, and the kit's narrow-width threshold term follows
the finger width. The ratio was trimmed at tt only. Corners are not closed yet.

## Sequencer ran twice as fast in d_cosim
The first closed-loop wake-up raised READY at 1.29 us instead of 2.54 us, and a d_cosim probe
without the macro counted 45 CAL cycles instead of 56. The adc_bridge on CLK had separate low and
high thresholds, and between them it outputs X. Whenever an analog time point fell inside the clock
edge, the sequencer saw 0 to X to 1, which Verilog counts as two rising edges, so the count depended
on the time step. The bridge now has one threshold at half the supply, and OC, TRK and READY then
rise on the cycles that Icarus alone gives.

## ngspice crashed on .ic beside d_cosim
ngspice 45 stops with a segmentation fault when a deck with a d_cosim instance has an `.ic` or
`.nodeset` card. The selfcal bench starts its transient with `uic` instead, so every node starts at
0 V, which is also the power-down state that the bench asks for with the hold plates discharged.

## Top-cell nets aliased the LO2 pins
The first sleep run drew 3.3 mA. The top cell named the delayed LO2 nets `lo2ip` and so on, and
SPICE names are case-insensitive, so they were the LO2IP to LO2QN pins themselves. The vdelay
outputs drove the 50 ohm LO2 sources. The nets are now `quadip` to `quadqn`, and every cell was
checked for a net that differs from a port only in case (detmix had `trk` beside `TRK`, now `trk_on`).

## Delay cell control pair out of headroom
The PMOS diodes in the vdelay control path sat at 0.57 to 0.77 V because the PMOS threshold is about
1.0 V. The control pair went into triode and one tail fell to 0.13 V at 0.2 V of control. The diodes
now take their gate 0.6 V below their drain (60 kohm and a 10 uA sink whose current is returned
before the tail mirrors), and the control pair uses low-threshold devices.

## Delay range lopsided
Blending the fast and slow paths through one output pole compresses one direction, so each cell
gives -7.6 and +5.6 deg at 0.4 V of control. A tail bias favouring the slow path made it worse. The
I/Q difference is odd in the control and comes out symmetric, so the cell was kept.

## Auxiliary output glitches at commutation
Four notches per LO2 period put several zero crossings on each Vaux edge. A 50 fF capacitor across
AUXP-AUXN and the Miller capacitors of the CMFB remove them, at the cost of 31 deg of lag at
14.8 MHz, which counts in the skew phi.

## Auxiliary CMFB margin 39 deg
The level-shift resistor of the CMFB added a pole. A 100 fF bypass across it and 100 fF Miller
capacitors from each output to the load gate give 68 deg. Without the Miller capacitors the loop is
unstable.

## Detection mixer bias slow to start
The reference stayed near 0 V for about 100 ns after EN because a 10 uA diode drove the large gates
of the folding sources. The references now have their own short-channel diode and shorter NMOS
mirrors.

## Input bias reference crept for 300 ns
The detmix input bias resistors shared the 1.1 V reference and loaded it with the 1 pF coupling
capacitors. The input gates now have their own copy of the reference, and RSTH precharges them so
that the IF common-mode step at wake-up cannot pull them below 0 V.

## Folded-cascode output resistance too low
With the PMOS folding source at only 0.2 V of Vds, R_out was 3 Mohm and G_det times R_out was under
1000. The folding point was raised and the devices lengthened (8.2 Mohm, 1590).

## Detection CMFB out of range under mismatch
In one mismatch sample the output common mode reached 1.27 V and the residual drifted. The whole
NMOS load is now under CMFB control, with a long-channel CMFB pair.

## Offset loop too slow against the chopped ripple
One of ten mismatch samples gave no positive current change for the in-phase tone. A shorter
degeneration resistor gives the sense pair more gm.

## Block bench title lines
`make block` puts the model file ahead of the bench, so the bench's title line became a netlist
line. Block benches start their first line with `*`.

## Detection mixer out of headroom at ss_hot
At ss, 1.62 V, 105 C the PMOS cascodes of the detmix folded cascode left saturation, and the DC
loop gain of the offset loop fell to 1.1 and that of the CMFB to about 3.5 in stab_det. The control
reference was 10 uA into one res_high_po, so it sat at 1.20 V there, above what the folded cascode
could reach. The cascode bias came from a narrow diode in strong inversion, and the quad's output
conductance loaded the folding node. The reference is now 8/13 of VDD from thirteen equal
res_high_po units, switched by ENCAL. The folding devices and cascodes are twice as wide, the
cascode gate comes from a matched diode 25 kohm below VDD, the quad is 0.5 um long and the CMFB
pairs are low-threshold. The offset loop keeps a DC gain of 271 at ss_hot and the closed loop holds
53.3 dB there.

## Reset buffer fought the common-mode loop
The hold reset buffer drove the detector outputs yp and yn, which the CMFB also regulates, so its
own DC loop gain was only 6 to 8, and at ss_cold its weak switches left 3 deg of margin at 730 MHz.
The outputs are now shorted to each other during RSTH and their common mode is left to the CMFB.
The buffer uses a low-threshold PMOS mirror with longer outputs, and every analog switch has a
low-threshold PMOS half.

## Track switches short of overdrive at ss_cold
A plain transmission gate cannot give 0.15 V of overdrive near the control common mode at ss,
1.62 V, -40 C, because the NMOS and PMOS thresholds add to about 1.77 V. R_on was 27 to 36 kohm at
0.9 to 1.0 V. The PMOS half is now a pfet_01v8_lvt (w = 18 um, l = 0.35 um), which gives at most
1.38 kohm from 0.90 to 1.40 V (`make track-ron`). Below 0.885 V neither half keeps 0.15 V of
overdrive, so the held control at ss_cold is limited to that range, and the delay bench uses it.

## Control ripple of 8.6 mV
The 6.8 MHz beat and the 14.8 MHz chopping reached the plates almost unfiltered. A three-pole
input ladder cut the detector gain by 40 %, because the 1.5 pF coupling capacitor divides with any
shunt capacitor, and attenuating the LO at the quad cost gain without helping. A 77 kohm resistor
between each output and its track switch, with the 0.5 pF output capacitor, adds a second loop pole
near 4.5 MHz, and the ripple block bench falls from 8.57 mV to at most 2.6 mV peak to peak.

## Hold leakage from a low-threshold NMOS
The first track and reset switches used nfet_01v8_lvt. In hold their far side floated near 0.14 V
and the plate leaked 85 pA through them, 301 pA per side in the first cell. The NMOS halves are
standard nfet_01v8 again, which leaves 12 to 14 pA per side at ff, 1.98 V, 105 C.

## Offset sampled from the chopped ripple
S1-S2 open at a random phase of the LO on the chopped input-pair offset, and samples sat near
0.4 deg either way. The sense resistors XRS1 and XRS2 went from 52 um to 200 um, which moves the
C1 pole from about 6 MHz to 1.6 MHz, and |mean| + 3 sigma came down to 0.255 deg.

## Offset window read the charge sharing
The 77 kohm output resistors share charge with the plates for about 35 ns after TRK closes, which
read as residual. The offset bench now opens its window 200 ns into TRK.

## Detection mixer driven at the wrong LO levels
The offset and stability benches drove the LO port at 1.0 and 1.4 V through 1 kohm, while the
auxmix output sits near VDD - 0.59 V with about 1 V of swing per side, 15 ns edges and 10 kohm of
output impedance. Both benches now drive it at those levels (`make block BENCH=detmix_lodrive`).

## Input low-pass slower than its comment
The detmix input network behaves like a pole near 16 MHz (-20 deg at 14.8 MHz), not the 55 MHz
that its first comment gave, because the gate capacitance adds to the 50 fF MIM. It is counted in
the skew phi, which the phase block bench reads at 15 to 23 deg.

## Delay cell tails in triode at the 8/13 VDD reference
With the control common mode at 0.99 V at 1.62 V, the vdelay control tails sat 9 mV (ss_cold) and
37 mV (ss_hot) below Vdsat at the plate extremes, and the slow-path tail XMTS 48 mV and 124 mV.
At full steering the cut-off side's tail hangs one degeneration drop below the conducting source,
and the tails ran at the density of the IB diode. The tails now run at a quarter of that density
from a diode of their own, XRDEG went to 21 kohm so the slope does not rise, and XR1C went to
0.5 kohm. The least margin is 26 mV (XMTS at ss_hot) and the slope fell at every locked corner.

## Bias mirrors short at ss, -40 C
At ss, 1.62 V, -40 C the PMOS reference diode of the bias block needed about 1.47 V, which left the
NMOS sink 0.155 V against a Vdsat of 0.20 V, so every IB output gave 8.49 uA against 10 uA. A wider
diode, mirrors and sink gave 9.56 uA, but the rfmix then compressed and the I/Q gain ratio fell to
1.0029 at ss_cold. The diode and mirrors are now w = 16 um, l = 2 um (W/L 8 at the same area) and
the sink w = 8 um, l = 4 um, which leaves the sink 0.17 V above Vdsat and gives 9.62 uA there. The
rfmix tail now has 2 um fingers like its reference, so the narrow-width term cancels, and the bleeds
carry 70 % of the pair current and widen with 0.45 of the trim, which keeps the switching quad at
0.34 V or more at ss_cold and ss_hot and the gain ratio at 1.0047 to 1.0049. Attempts on the way:
the bias fix alone (ratio 1.0038 at ss_cold, quad Vds 0.21 V), with the 2 um tail fingers only
(1.0036 at ss_hot), bleeds at 0.67 and 0.53 of the trim (1.0041 and 1.0044 at ss_hot), and a
PMOS-only widening (9.44 uA).

## Main path gain at ff, 1.62 V, 105 C
The main path gave 10.8 dB at the crossed corner ff, 1.62 V, 105 C against the 11 dB design target
for the least-gain corner, because the rfmix pair's gm falls hot. The rfmix input pair is now
w = 12 um (3.2 mS at 105 C), which gives 11.6 dB there. A 14 um pair gave 1.9 dB more and was left
out because it widens the spread over the corners.

## Two sims of one bench share a folder
`signoff sim` refuses a second run of the same configuration and bench while the first holds its
folder. Concurrent design runs use their own configuration (with its own name) or `--out`.

## Short PMOS stopped ngspice
A pfet_01v8 of W = 1 um and L = 0.25 um stops ngspice with a fatal model error (no model bin). The
detmix CMFB and reset-buffer devices use L = 0.2 um.

## Calibration lost under whole-macro mismatch (open)
Eight fixed mismatch seeds of the whole macro at typical held 24.7 to 47.3 dB after a full wake-up,
against 52.3 dB without mismatch. Probe runs of the selfcal deck (not kept in the repository) found
two causes.
- The rfmix gate bias charged from about 10 uA into some 3 pF and was still rising at 1.2 us, so the
  first IF, and with it Vaux, came up 0.57 to 0.97 us after EN, in or after OC. The offset loop then
  cancelled a seed-dependent offset with the LO port static, 5.7 mV input-referred on seed 2. The
  rfmix string now carries 75 uA and its mirrors start without a pass device, so the first IF is up
  0.28 us after EN at every corner, and OC lasts until 0.81 us.
- Seed 1 carries 2.3 % of I/Q gain mismatch, 1.5 % of it already at the rfmix outputs from the tail
  mirrors of rfmix and bias, which the phase loop cannot correct. The rfmix reference and bleed
  mirrors now have four times their area, which took the simulated tail ratio's sigma from 8.1 % to
  4.8 % over 80 operating-point seeds.
`make wakeup-mismatch` now holds 31.9 to 54.1 dB over the same eight seeds (median 43.1 dB), and
three seeds stay under 42 dB. The remaining loss is gain mismatch, which the loop cannot correct,
so the entry stays open in `signoff/pending`.

## Hold plates charged by a floating neighbour
The first extracted hold bench gave 20.6 pA on VCP and 75 pA on VCN. The VCN track ran beside vcmf,
which floats with vcmb in hold and drifts about 0.18 V in 20 us, and about 5 fF of coupling put some
47 pA more on VCN. The hold nets now run side by side over one span between two VSS shields, which
gives 13.3 and 12.3 pA nominal.

## Layout traps in Magic
- The first extraction lost CH and C1-C2 because the array loop drew only the dummies.
- Under `-dnull`, `box position` needs a window, and `box values` is used instead.
- The generator's unused gate pads fail met1.6 (minimum area), so both pad rows are strapped.
- res_high_po_0p35 segments of 0.5 um fail P+poly.1a, and 1 um passes.
- A MIM plate needs 1.34 um from unrelated m3 (capm.11), so the plates are 2 um apart.
- The generator draws MIM capacitors up to 30 um, so CH is four 21 x 21 um units, which LVS merges by
  area.

## Extracted netlist renumbers the loop-breaking resistors
stab_det opened each loop with `alter r.xdut.xrocp.rbody` and its siblings, but the extracted
netlist renumbers every device (X0, X1 and on) and draws the resistors as the kit's fixed-width
cells, so the alter found nothing on the drawn detmix. The nets at both ends of each resistor are
labelled and keep their names, so `benches/stab_det.py` now finds each resistor between its nets in
the netlist that signoff supplies and aims the deck's alter lines at it.

## Gain trim taken back at ss, 105 C
With `iq_gain_err` = 0.005 the I/Q first-IF amplitude ratio was 1.0047 to 1.0050 at tt, ss_cold
and ff_cold but 1.0038 at ss_hot, although the load resistance ratio was the same at every corner.
A longer load lowers the rfmix quad's Vds, which at ss, 1.62 V, 105 C took back a quarter of the
gain change. The trim now widens the bleed sources with the load (0.95 times its fraction), so the
load's DC drop stays put, and the ratio is 1.0047 to 1.0050 at every locked corner (wanted run of
irr at each corner with the trim alone).

## Offset residual tripled by the drawing
With detmix drawn, the offset bench read |mean| + 3 sigma of 1.01 deg against 0.255 deg on the
schematic. Runs of the extracted devices without their wiring capacitance gave 0.31 deg, so the
wiring was the cause, in four ways.
- The channel packed every net on adjacent m4 tracks, so switch drives ran beside one side of the
  chopped and held nodes (fp beside sns_b and rst, 15 to 17 fF on one side only) and gave 0.28 deg
  of offset without mismatch. A VSS shield now runs between every two tracks.
- The offset loop rings near 1.4 MHz (second pole RS1 C1 at 1.6 MHz, 50 deg margin) and had 16 %
  overshoot left when S1-S2 opened after 312 ns, so the residual followed the correction held on
  C1. OC is now 20 clock cycles (0.56 us with S1-S2 closed), and the sense resistors are 100 um,
  which puts the RS1 C1 pole at 3.2 MHz and the loop margin at 56 deg or more. S1-S2 now sit at C1
  and are the smallest devices, so nothing shares charge with C1 once they open.
- Drawn as 24 fingers of 5 um, the folding sources had half the output resistance of the
  schematic's 12 fingers of 10 um. They are drawn as the schematic has them.
- The input low-pass took about 200 fF of gate wiring beside its 50 fF MIM, so the drawn cell lagged
  31 deg against 20 deg and lost a third of its gain, which the residual is referred through. The
  MIM is gone and the series resistor is 12 um.
The input short is also drawn as two halves facing opposite ways, because its gate lines coupled
1.3 and 2.2 fF more onto one input. The extracted residual is now 0.32 deg. Each change was run
with the offset bench's 30 samples, whose draws move with every netlist change, so single steps read
noisily: shields 1.01 deg (mean from 0.21 to -0.09 deg), S1-S2 at C1 0.74, folding fingers 0.89, four times C1 0.94 (taken
back), longer OC with the split input short 0.58, sense resistors halved 0.58, input low-pass 0.32.

## CMFB margin lost to the shields
The shields between tracks added capacitance to the CMFB's high-impedance nets, and the detmix
common-mode margin fell from 57 deg (schematic) to 30 deg at tt on the extracted cell. The caps on
vnl, vnlg and cmd alone accounted for it. The mirror into the load gates now carries three times
the sensed current (XMCMM and XMVNL w = 3 um), and its loop-breaking resistor sits first in the
resistor row beside the loads, which gives 70 deg or more at every corner.

## Image residual cancelled as offset
With OC lengthened to 20 cycles, Vaux switches through most of OC, and the closed-loop wake-up at tt
fell from 52.0 to 43.2 dB with the held control at 101 mV instead of 128 mV (detmix schematic, the
same with the drawn cell). The input short of 0.5 um halves left part of the IF across the gates,
and with Vaux switching the offset loop demodulated the image residual and cancelled it as offset,
so CAL stopped short of the true null. With 5 um halves the same run holds 52.4 dB at 126 mV.

## Hand-run ngspice drew other mismatch
Decks run by hand with ngspice, outside `signoff sim`, started without the kit's HSPICE
compatibility mode (`set ngbehavior=hsa`), which signoff writes into its own start-up file. The same
offset deck then read +0.41 deg where signoff read -0.21 deg, because the mismatch draws differ. A
hand run now uses the same start-up lines, and its log must say "Compatibility modes selected: hs a".

## Bleed fault too small to starve the quad
The planted rfmix fault first widened the bleeds from 80 um to 110 um, which is the pair's whole
current on paper. The rfmix block bench still gave 8.5 dB against 9.4 dB, and the model's
calibration runs saw the image residual fall by only 8 %. The conversion gain is set by the pair's
transconductance and the load, and the quad needs only the signal current, which it still got
because the bleeds' drain voltage rose and their current fell. At twice the width (160 um) the
bleeds take the whole pair current and the gain falls to -55 dB, which is the fault's patch now.

## Model's calibration runs at the receive step
The model's first calibration-mode runs used the irr bench's 25 ps step over 0.4 us and took
6.5 minutes each, which would have put the model at about 30 CPU-minutes a corner. The runs now
take the wake-up bench's 100 ps step over 0.2 us. The residual and auxiliary phasors moved by
about 1 % between fit windows from 0.06 us to 0.4 us, which moves the held control by well under
0.1 deg.

## Noise estimate from a static LO
The model's control noise comes from `.noise` on detmix with its LO port held static, since ngspice
has no periodic noise analysis. In that state the input pair's flicker noise reaches the plates at
baseband, where in the chopped detector it sits at 14.8 MHz and above, so the estimate is
pessimistic. Its 3 sigma (0.21 deg at tt, `signoff sim signoff/daeweavercal.toml model` on commit
6af4cbf) is counted in the corner-plus-mismatch rejection and in the hold figure as it is.

## Wake-up past 3 us at ff, 1.98 V, 105 C (mended)
The model's run at ff, 1.98 V, 105 C, which the hold row adds to the fast corner, gives a wake-up
of 3.14 us (`signoff sim signoff/daeweavercal.toml model --corner ff_cold` on commit 6af4cbf). The
conversion gain there is near 10 dB (k_if 1.10 mV per degree against 2.00 at ff, -40 C), so the
loop's time constant grows to 557 ns and it needs 2.14 us to settle within 0.1 deg, longer than the
1.75 us CAL phase. The plan's rule of at least 11 dB at the least-gain corner was checked at the
locked corners only, and the wake-up row is judged there. Not mended yet: the rfmix gain at high
supply and temperature, or a longer CAL phase inside the 0.25 us left of the 3 us, are the next
things to try.

The tail bias that tracks the load resistor (below) brought the wake-up there to 2.75 us with tau at
365 ns, and the longer ifmix input pairs of the second round of I/Q gain matching raised the gain
there to 17.2 dB, which gives tau 242 ns, within the plan's 300 ns, and the same 2.75 us (model in
.ci/run on a clean clone of commit 4ffe43c).

## Sign-off past CI's time with every core shared many times over
The first whole sign-off of the third release ran past CI's two hours: the closed-loop wake-up at
typical had not finished after 90 minutes. The model and irr ran their five block runs side by side
inside each job, the hold ran four at once, and both configurations took all eight cores from
signoff, so up to about fifty ngspice runs shared eight cores and the wake-ups, which are the
longest single runs (31 minutes alone), were starved to the end. Each job now runs its block runs
one after another, irr and the model took identical runs from one another through a run store
(removed again once the runs were made cheaper, because benches share no results), and the drawn detmix's
sign-off takes two cores beside the macro's eight. The whole `.ci/run` then took 59 minutes on a
clean clone of commit 67e9163, with every figure unchanged. The specification's 30 minutes is still
missed, which `signoff/pending` records under `ci_time`.

## Wake-up run four times over its budget
With the drawn detmix a closed-loop wake-up took 31 to 34 minutes on one thread, against the plan's
15, so twelve wake-ups (four corners and eight mismatch seeds) could not fit CI's time. We profiled
the first 0.4 us of the tt wake-up (`benches/selfcal.sp` cut to 0.4 us, `signoff sim` at tt on
commit a9aadb1, with three to five other ngspice runs on the eight cores):

| netlist and solver | time points | iterations | device evaluation | total |
|---|---|---|---|---|
| Magic's extraction (247 transistors, one a finger), Sparse 1.3 | 19,614 | 61,817 | 120 s | 181 s |
| fingers merged (111 transistors), Sparse 1.3 | 19,588 | 61,753 | 71 s | 115 s |
| fingers merged, KLU | 19,588 | 61,753 | 58 s | 89 s |
| fingers merged, KLU, tanh-shaped LO edges | 7,824 | 29,322 | 23 s | 35 s |

Magic writes each finger as a transistor of its own, and the drawing carries shorted dummies. The
layout build now merges the fingers that share all four nets, model, length and finger width into
one finger with the multiplier m (and the kit's mult, which its mismatch model divides by), drops
the transistors and capacitors whose every terminal is on one net, and keeps every wiring
capacitance of the extraction (`layout/merge_fingers.py`, signed off through the detmix `extracted`
key). A first cut wrote each group as one device with nf fingers and the summed width. That moved
the detmix offset-loop common-mode gain at ss_cold from 23.0 to 16.5, under the project's 20,
because the kit scales its threshold shift by the width of one instance, so nf devices with the
summed width behave as wider transistors than the drawn fingers. With m the gain is 22.988 as on
Magic's own netlist, and the margins agree within 0.1 deg (stab_det at ss_cold on both). The wake-up and the
model's transient runs use KLU (`.noise` keeps Sparse). The whole tt wake-up then took 13.0 minutes
with six other runs beside it, and held 52.584 dB at 124.61 mV with 0.2652 mV of ripple peak,
against 52.59 dB, 124.55 mV and 0.2611 mV before (`signoff sim` of `benches/selfcal.sp` at tt on
commit a9aadb1, pulse LOs).

About 40 of the 49 time points per nanosecond follow the LO1 pulse corners, after each of which
ngspice cuts its step to a tenth of the edge. LO edges shaped as a tanh with the ramp's 10-90 % time
have no corners, and cut the time points 2.5 times, but the truncation-error control then passed
too coarse a step over each edge: the tt wake-up held 45.7 dB with 5.7 mV of control ripple at the
usual trtol of 7, 49.7 dB at trtol 3, and 53.0 dB with 0.26 mV at trtol 1, where the run took
longer (17.3 minutes) than with pulse LOs. The benches keep their pulse LOs.

## Schematic and drawn detmix disagree on the tracking CMFB (found)
At ff, 1.62 V, 105 C (a crossed corner) stab_det on the detmix schematic found no unity-gain
crossing in the tracking common-mode loop (DC gain 0.75, outputs 109 mV above the reference), while
the extracted cell gave a DC gain of 1235 there. Widening the mirror (XMCMM 3.5, 4 and 4.5 um) or the
loads (9.9 um) restored the schematic, but each cut the offset-cancellation common-mode gain of the
drawn cell at ss_cold below the project's 20, so they were taken back.
The cause of the thousandfold difference at ff, 1.62 V, 105 C is a netlist that differs, which puts
the schematic on the wrong side of a narrow bias point. The folding-source reference XMPD was w=16 in
two 8 um fingers in the schematic and four 4 um fingers in the drawing. LVS merges parallel devices
and matched them, but the kit bins the two finger widths apart, so from the same 10 uA the folding
source carried 70.8 uA in the schematic against 60.9 uA drawn, and with OC high the outputs sat at
1.071 V against 0.928 V about the 0.998 V reference. In tracking, C1 and C2 float in the operating
point, so junction leakage sets the sense-pair gates (0.66 V in the schematic, 0.27 V drawn at
105 C), the sense pair lets go and the output common mode rises 40 to 60 mV. The schematic landed
109 mV above the reference, where the CMFB pair is out of range (DC gain 0.75), and the drawn cell
8 mV below it (1235). The schematic with XMPD in four fingers alone gave 1026 and an operating point
within 10 mV of the drawn cell's. Supply sweeps from 1.60 to 1.66 V were smooth on both. Runs:
`signoff sim benches/crossed/crossed.toml stab_det --corner ff_hot_1v62`, with and without
`--schematic`, and with `--at vdd=` and `--at temp=`, on commit b730662. The schematic now carries
the drawn finger widths of XMPD, XMBPC, XMPR, XMBNCS, XMQ1 to XMQ4, XMTRPP and XMTRNP (LVS matches).
The stability bench then still left C1 and C2 to leakage in its tracking case. It now holds the
sense-pair gates at the offset case's operating point once OC ends, as the model's small-signal run
does. The tracking common-mode loop then keeps 72 to 75 deg at DC gains of 2059 to 3808 at the
four locked corners (`signoff sim signoff/daeweavercal.toml stab_det --corner
tt,ff_cold,ss_cold,ss_hot`, drawn detmix), against 72 to 78 deg at 563 to 2323 with floating
plates, and at ff, 1.62 V, 105 C 72.9 deg at 2138 drawn and 83.2 deg at 2079 on the schematic
(`signoff sim benches/crossed/crossed.toml stab_det --corner ff_hot_1v62`, with and without
`--schematic`), on commit f17024d.

## Closed loop holds 7 mV under the model at ss_cold (found)
At ss_cold the wake-up held its control 7 mV under the model's calibrated control, and 4.4 mV
(96.4 against 100.9 mV) after the second round of I/Q gain matching, with the closed loop's
rejection 2.1 dB above the model's (.ci/run on a clean clone of commit 4ffe43c). The cause is the
bend of the delay cells' phase over the control. The model took t and d as lines through its runs
at 0 and 0.2 V, and the phase at 0.1 V lies 0.23 deg beyond that line at ss_cold (`signoff sim
signoff/daeweavercal.toml delay --corner ss_cold --at vc_high=0.05 --at vc_low=-0.05`, against
0.1/-0.1), which puts the line's null about 5 mV high. At tt, ss_hot and ff_cold the bend at the
held control is 0.05 to 0.12 deg.

The model now adds a calibration run at 0.1 V and takes t and d as quadratics through the three
runs. Its control is then 134.7, 96.4, 111.3 and 169.9 mV at tt, ss_cold, ss_hot and ff_cold,
against 135.3, 96.4, 110.2 and 171.3 mV held by the closed loop (`signoff sim
signoff/daeweavercal.toml model --corner tt,ss_cold,ss_hot,ff_cold` on commit 3a4cb37, closed
loop from run H and, at ss_cold, a selfcal run on commit cb8c92f that held 96.45 mV again). The other candidates were run and ruled out:

- The plates' common mode. Moving it from 8/13 VDD to the closed loop's 0.949 V at ss_cold moves
  the I/Q phase at zero control by less than 0.004 deg (delay bench with `--at vc_cm=0.949`).
- A tail after the loop's overshoot. The ss_cold wake-up's control is within 1 mV of 96 mV from
  1.6 us on, and its trend over the last 320 ns before TRK opens is 1.5 mV/us, mostly the 6.8 MHz
  beat.
- The detector's own offset. The offset bench's nominal residual is 0.10 to 0.13 deg at the four
  corners (`signoff sim signoff/daeweavercal.toml offset --samples 0`), and the model's detmix run
  gives 0.13 to 0.145 mV at its input. Put into the null, that offset moved the model's control
  1.6 to 2.2 mV up and away from the closed loop at every corner, so the model keeps it out of the
  null and counts it through the offset bench's |mean| + 3 sigma, as before. Why the closed loop
  does not show the block run's offset was not followed further.

## Gain spread of 9 dB over the operating range
The main path gave 18.4 dB at ss, 1.62 V, -40 C and 9.1 dB at ff, 1.62 V, 105 C with every tail a
fixed mirror of IREF, because both stages are gm times a poly load and gm falls with mobility while
the load falls at the low resistor corner. The loop's time constant followed, and the wake-up at
ff, 1.98 V, 105 C took 3.18 us. The bias cell now makes the rfmix and ifmix tail currents from two
weak-inversion stages, each a degenerated device on res_high_po driven from a diode, with a copy of
IREF and (VDD - Vsg)/R subtracted ahead of the output diode, so the tails rise with temperature and
with a low sheet resistance. Every stage is fed from IREF, so the cell is still not self-biased.
On the way:

- One moderate-inversion stage gave only 1.37 times of current spread and left 5.9 dB of gain
  spread.
- With the 12 um input pair, more tail current at ff, 1.62 V, 105 C lowered the gain, because the
  pair was velocity-saturated and the quad squeezed. The pair is 24 um and the load 1.14 kohm.
- The shared rfmix reference at 20 uA settled in 0.40 to 0.55 us after EN, so IBRF runs at 80 uA.
- At ff, 1.62 V, 105 C the ifmix stage is held by its own headroom (923 uA gave 11.2 dB against
  12.5 dB at 657 uA), which caps the least-gain point near 12.4 dB.

The spread is now 3.66 dB, from 12.36 dB at ff, 1.62 V, 105 C to 16.01 dB at ss_hot (`signoff sim
benches/blocks/blocks.toml mainbias --schematic` at the locked corners and at 105 C, on
commit 35ecab3), and the model at ff, 1.98 V, 105 C gives 13.4 dB, tau 382 ns and a 2.75 us
wake-up (`signoff sim signoff/daeweavercal.toml model --corner ff_cold --at temp=105`, commit
b7e974a).

## rfmix I/Q gain mismatch of 1.7 % sigma
The two rfmix tails came from two bias mirror outputs into two small stacked references, and the
bleed PMOS reference (2 um², 4 mV of threshold sigma) set the quad current, so the two first-IF
paths differed by 1.70 % sigma (`rfpair --samples 30` at tt). Both rfmix now share one IB and one
reference chain 1 um long, the loads are 34 um wide, the bleed mirror is degenerated by 0.4 V and the
gate-bias string mirror by 0.15 V (1.70, 1.31, 0.415, 0.371, then 0.313 %). Lengthening the string
mirror instead slowed the tail settling at ss_cold to 0.41 us and was taken back. 0.313 % is still
three times the 0.10 % that the mismatch budget allows the whole path, and the tail alone carries
about 0.2 % (I/Q). Reaching the budget needs about 25 times the tail area or tail degeneration,
which cost bias settling or tail headroom at ss_cold.

## rfmix I/Q gain mismatch of 0.119 % sigma
The I and Q cells were given shared VLO, VRF, PBLE and PSTR nodes, and the tail and its references
were degenerated by 0.2 V of res_high_po, which gave 0.119 % sigma (`signoff sim
benches/blocks/blocks.toml rfpair --corner tt --samples 30 --schematic`, commit f221d09). The tail
share fell from 0.18 % to 0.06 % rms, but the input pair rose from 0.05 % to 0.11 % rms (mismatch on
one group at a time, seeds 1 to 10). The pair's common-mode threshold moves its own Vds, and the
gain follows the Vds by 0.012 % per mV. Without degeneration the tail current followed the same
shift the other way and cancelled most of it. The pair's offset also costs gain as its square (3.5
mV between the two devices took 0.03 % from one cell). The degeneration also raised VLO by 0.2 V,
and once the pair was longer, XMstr went into triode at ss, 1.62 V, 105 C. The pair went to 40/0.25
um, the string now drives VRF with VLO 60 mV below it, and the string mirror is degenerated by 50 mV
only, because both cells share its nodes.

## rfmix I/Q gain mismatch of 0.075 % sigma
With the 40/0.25 um pair, a 644/1.41 um tail and 0.15 V of degeneration, the pair fell to 0.02 %
rms, and the switching quad became the largest group at 0.06 % rms (`rfpair --samples 30` at tt,
0.0752 %, commit 20b1302). The quad's common-mode threshold sets the pair's drain voltage, and the
gain moved by 0.022 % per mV of it with the 10 um low-threshold quad. A wider quad lowers both the
sensitivity and the threshold spread, so the quad went to 20 um and the level shift from 60 mV to 30
mV, which gives the pair more Vds.

## rfmix I/Q gain mismatch of 0.064 % sigma
The 20 um quad gave 0.0638 % (`rfpair --samples 30` at tt, commit 4f4dc4a). The estimated shares
were the tail 0.04 %, the loads 0.034 %, the quad 0.033 % and the tail degeneration 0.021 %. The
tail is now 912/2 um with a 9600 um² degeneration resistor and the quad 40 um, with the level shift
back at 60 mV for the quad's headroom at ff, 1.62 V, 105 C, which gives 0.0594 % (`rfpair --samples
30` at tt, commit 17d058a). Loads of twice the area were tried and dropped, because they cost 0.5 dB
of gain and moved the trim, so that iq_gain_err = 0.005 gave a ratio of 0.43 % at tt. The tail gates
now settle in 0.85 us after EN at ss_cold instead of 0.33 us (rfwake), still ahead of the ifmix tail
gates at 1.1 us.

## Gain trim short at ss_hot with the wider quad
With the 40 um quad, iq_gain_err = 0.005 gave a first-IF ratio of 0.455 % at ss_hot against 0.487 %
before (`signoff sim benches/blocks/blocks.toml rfpair --corner ss_hot --at iq_gain_err=0.005
--schematic`, commit fc41acb), and 0.468 to 0.526 % at the other locked corners. The quad's drain
capacitance on the outputs and its smaller Vds at ss_hot take a larger part of a load length change.
The loads now move by 1.04 of the trim and the bleeds by 0.6 of it instead of 0.45, which gives
0.507 % at tt, 0.471 % at ss_cold, 0.472 % at ss_hot and 0.532 % at ff_cold. A wider bleed factor
cut ff_cold but also ss_cold, and the ss_hot figure moves only with the load.

## One rfmix load drew the same value on two seeds (checked)
In op-only copies of the iq_gain and selfcal decks on the third release's rfmix, the Q-path load
xrfq.xrln drew 1364.37 ohm on seeds 1 and 2 while every other resistor varied. On the present rfmix
the op of the rfpair deck at tt gives all four load bodies different values on seeds 1 and 2
(xrfq.xrln 1129.11 and 1128.56 ohm, `signoff sim benches/blocks/blocks.toml rfpair --corner tt
--samples 2 --schematic`, commit 2830381, with the transient replaced by an op). The third release's
case was not reproduced, because its rfmix is gone.

## I/Q gain error in the delay cells' signal pairs
Switching mismatch off one group of devices at a time (`benches/blocks/iqpath.sp` at tt, seeds 1 to
4, schematic) showed the delay cells giving about 0.7 % rms of I/Q gain error at the IF, most of it
from their signal pairs, and the ifmix tails 0.43 %. The error does not come through the LO
amplitude, whose gain per volt of swing is only 0.03: four times the area in the vdelay bias chain
halved the amplitude mismatch and left the error. It comes through the quad-gate common mode
(10 mV moves the gain by -0.11 %) and the LO edge shape that the pair offsets set. The ifmix tails
are now 300/1.5 um and the vdelay signal pairs have four times their area, which brought ifmix and
vdelay together from 1.41 % to 0.45 % sigma (iqpath, seeds 1 to 8). On the way:

- The ifmix tail at L = 1.5 against its 0.5 um reference lost 10 % of its current, so the reference
  and its sink moved to L = 1.5 too.
- The vdelay bias chain at L = 2 left the slow-path tail source 1 mV out of saturation at ss_hot
  at the control's extreme, so XMTS, XMTF, N7 and N8 are 25 % wider.
- The larger vdelay pairs loaded the slow node and raised the delay slope from 18 to 29 deg/V. A
  wider degeneration cut the ss_cold margin of XMC7 to 16 mV, so the slow-path capacitor XC1 went
  from 5.1 to 4.3 um instead (17.9 deg/V).

## iq_gain fit moved with the window
The first iq_gain deck started LO1 and the RF tone with the transient and took 140 s a sample, and
its 15 MHz fit moved by 0.2 % with the window's position, because the delay cells' LO2 coupling was
still settling. LO1 and the tone now start at 250 ns, and the fit runs from 300 to 500 ns, where the
figure moves by about 0.01 % with the window.

## I/Q gain error in the delay cells' first slow stage
We split the I/Q gain error of the IF path by device group: runs of the iqpath deck at tt, seeds
1 to 10, in which only one group kept its mismatch and every other device had it scaled away
through the kit's `mult` instance parameter, which enters the kit's mismatch terms and nothing
else (commit 10efcb6). The whole path gave 0.40 % rms. The first slow pair XM1/XM2 alone gave
0.31 %, the delay cells' output loads 0.088 %, the ifmix tails 0.148 %, the delay cells' bias
mirrors 0.094 % and the ifmix input pairs 0.066 %. The first slow stage amplifies its pair's offset
to some 10 mV at SP/SN, and that DC reached the second pair's gates beside the slow path's small
swing, where it moved the LO2 edges that the ifmix quads turn into gain.

- The second slow pair now takes the first stage's swing through 0.4 pF and its bias from the
  stage's own common mode through 100 kohm. XM1/XM2 then gave 0.009 %, the bench's nominal
  figure. The lighter slow node cut the delay slope from 17.9 to 14.8 deg/V, and XC1 went from
  4.3 to 4.65 um to restore 18.0 deg/V (vdelay at tt).
- The output loads are 4.23/10.12 um at the same 875 ohm (0.088 to 0.024 %). At 1.41 um wide half of
  each load was contact head, whose mismatch the kit scales with the width alone.
- The ifmix tails are 600/3 um at the same current density (0.148 to 0.080 %), fed from a 40 uA
  IBIF in place of 10 uA. IBIF still settles more slowly than before, within 0.5 mV 1.31 us after
  EN at ss_cold against 1.08 us (rfwake). The input pairs are 24/0.3 um (0.077 to 0.022 %). The
  longer pairs also raised the gain at ff, 1.62 V, 105 C from 12.6 to 14.2 dB (mainbias), which
  narrows the gain spread to 2.5 dB.

The whole IF path went from 0.40 to 0.155 % rms over the same seeds (iqpath, commit b2a6f09). What is
left there is spread over the ifmix tails (0.079 %), the quads (0.059 %), the delay-cell bias
mirrors (0.055 % NMOS, 0.039 % PMOS) and smaller groups. The delay range at ff_cold is 8.76 deg
(`signoff sim signoff/daeweavercal.toml delay --corner ff_cold`, commit b2a6f09).

## Group splits that kept mismatch on commented devices
The group splits above were made with a scratch deck editor that appends `mult=1e12` to each
device outside the group, which in this kit scales only the mismatch terms. On a line that ends in
an inline comment (`;` or `$`) the appended text fell inside the comment, so those devices kept
their mismatch in every group. The shares quoted for the delay cells' loads and bias mirrors and
for the ifmix tails were therefore too low and their sum fell short of the whole. The fourth round
below placed the parameter ahead of the comment. Re-measured that way at commit e4819a5 (iqpath
at tt, seeds 1 to 10, rms), the delay cells gave 0.136 % (0.082 % from the common-mode load XRLC
alone, a 1.41/1.54 um resistor that is mostly contact head) and ifmix 0.113 % (tails 0.079 %, quads
0.059 %, input coupling 0.027 %, pairs 0.022 %).

## I/Q gain error of 0.205 % sigma
The fourth round of matching took iq_gain from 0.205 % to 0.138 % sigma over 30 seeds (`signoff sim
signoff/daeweavercal.toml iq_gain --corner tt --samples 30 --schematic`, commit 893e282), against
the project's 0.10 %. A first look at 10 seeds read 0.0995 %, which shows how far a 10-seed sigma
can stray.

- Delay cells, 0.136 to 0.035 % rms. The tail current moves both the LO2 swing and its common mode
  at the quads, and the gain follows it by 0.02 % per percent. The control tails and the
  level-shift sinks now mirror the IB diode directly at a quarter of the unit density, and the
  slow pair's tail mirrors NB, so the tail current passes one NMOS mirror and no PMOS mirror.
  XRLC is 8/14.29 um and XRLP/XRLN 6/14.87 um at the same values. A pair offset leaves a DC offset
  on the LO2, and the gain falls with its square, so the fast pair XM5/XM6 is 40 um. XC1 went to
  4.72 um to keep the slope near 18 deg/V. A common mode set by matched resistors was not tried,
  because the swing and common-mode terms partly cancel today.
- ifmix, 0.113 to 0.050 % rms. The gain moves by -0.93 % per mV of I-minus-Q tail threshold, so
  each tail is two 900/8 um halves. Their gates and the 880/8 um diode come to about 0.2 nF, which
  IBIF alone would charge too slowly, so a 240 uA copy of IBIF feeds the diode (receive power
  9.04 to 9.49 mW). IBIF now settles in 0.15 us at ss_cold against 1.33 us, and the tail gates within
  0.5 mV at 1.35 us against 1.40 us. A source follower on the tail gates lifted IB to 1.39 V at
  ss_cold and slowed IBRF, and was dropped. The gate resistors load the first-IF source, and the gain
  followed them by 0.017 % per percent, so they are 80 kohm. Most of the quad share comes from the
  held path in the one-path bench: its quads' offsets split its DC current unequally in the shared
  load, which moves the active path's gain with the square of the offset. Shorter and wider quads
  either left it or cost pair margin at ff, 1.62 V, 105 C.
- Bias cell, 0.035 to 0.019 % rms in the macro. IBDI and IBDQ now mirror a diode of their own at nine
  times PG's device area, degenerated by 80 mV. 0.013 % of what is left is the nominal error of the
  bench and shows with mismatch switched off. A 1 % change of IBDI alone moves the error by 0.031 %,
  and of both together by 0.003 %.
- rfmix, 0.059 to 0.063 % (rfpair, 30 seeds, within the sampling spread). The tail degeneration
  resistor has three times its area. A one-sigma estimate per device puts 0.036 % in the bleed
  PMOS, 0.029 % in the tail, 0.029 % in the loads and 0.024 % in the quad. Loads of twice the area
  cost 0.52 dB of gain at ss_hot, at 1.5 times the area the trim ratio fell to 0.413 % at ss_hot,
  a 60 um quad moved the error into the bleeds, and longer bleeds moved the quad current by 10 to
  22 % over the corners.

Every further halving now costs tail-gate settling at wake-up, gain at ss_hot or the trim window,
so the row stays pending with its four attempts.
