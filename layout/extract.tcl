crashbackups stop
drc off
gds readonly true
# CELL=name in the environment chooses the cell. Magic writes its .ext files in the working
# directory, so this runs from a folder of the cell's own under build/pex.
set cell $env(CELL)
gds read ../../gds/$cell.gds
load $cell
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
# Parallel fingers are merged here and split back into gates by lean.tcl. Junctions are
# distributed (-d): each device takes the share of its node's diffusion that its width
# gives it, where Magic would otherwise write the whole node on one device and 0 on the rest.
ext2spice merge aggressive
ext2spice cthresh 0.1
ext2spice -d -o $cell.merged.spice
puts "$cell: extracted"
quit -noprompt
