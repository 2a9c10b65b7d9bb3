# Capacitance-only flat extraction of the drawn detmix, in the form that the benches simulate
crashbackups stop
drc off
set folder $env(LAYOUT_DIR)
cd $folder
gds read detmix.gds
load detmix

# Extract one flat cell, so that junctions and coupling across the generators' cell boundaries
# come out as in a flat drawing.
flatten detmix_flat
load detmix_flat
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o detmix_flat.spice
quit -noprompt
