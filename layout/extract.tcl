crashbackups stop
drc off
gds readonly true
# Magic writes its .ext files in the working directory, so this runs from build/pex/CELL.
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
# Parallel fingers are merged here and split back into gates by lean.tcl.
ext2spice merge aggressive
ext2spice cthresh 0.1
ext2spice -o $cell.merged.spice
puts "$cell: extracted"
quit -noprompt
