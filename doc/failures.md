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

## Detection mixer out of headroom at ss_hot (open)
At ss, 1.62 V, 105 C the PMOS cascodes of the detmix folded cascode leave saturation, and the DC
loop gain of the offset loop falls to 1.1 and that of the CMFB to about 3.5 in stab_det. The phase
margins there pass their rows but mean little. A wider-swing cascode bias is needed. It is listed
under corners in `signoff/pending`.

## Track switches short of overdrive at ss_cold (open)
A plain transmission gate cannot give 0.15 V of overdrive near the 1.1 V control common mode at ss,
1.62 V, -40 C, because the NMOS and PMOS thresholds add to about 1.77 V. R_on is 27 to 36 kohm at
0.9 to 1.0 V there, against about 1.4 kohm at typical. A bootstrapped switch or another control
common mode is needed. It is listed under corners in `signoff/pending`.

## Short PMOS stopped ngspice
A pfet_01v8 of W = 1 um and L = 0.25 um stops ngspice with a fatal model error (no model bin). The
detmix CMFB and reset-buffer devices use L = 0.2 um.
