# Capacitance-only extraction of integrator1 with parallel fingers merged, for the lean
# netlist that the benches simulate. Run through `make layout` from build/pex, where
# Magic leaves its .ext files.

crashbackups stop
drc off
gds readonly true
gds read ../gds/integrator1.gds
load integrator1
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice cthresh 0.1
ext2spice -o integrator1.merged.spice
puts "integrator1: extracted"
quit -noprompt
