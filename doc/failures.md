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

## Sequencer missed clock edges in d_cosim
With a 1 ns maximum time step, the d_cosim sequencer counted 45 cycles of CAL instead of 56 in a
bench with no fast analog nodes. The adc_bridge sees the clock only at analog time points, so some
edges were lost. Every bench that runs `wake_seq` sets a maximum time step of 25 ps, at which the
counts match Icarus alone.

## ngspice crashed on .ic beside d_cosim
ngspice 45 stops with a segmentation fault when a deck with a d_cosim instance has an `.ic` or
`.nodeset` card. The selfcal bench starts its transient with `uic` instead, so every node starts at
0 V, which is also the power-down state that the bench asks for with the hold plates discharged.
