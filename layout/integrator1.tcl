# Top level of integrator1: one row of devices, a metal3 channel above it, and the
# capacitors above the channel. Run through `make layout`.

set here [file dirname [info script]]
source $here/wiring.tcl
source $here/capacitors.tcl
source $here/switches.tcl
source $here/ota1.tcl

set ports {vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb}
# Quiet nets lie between the outputs, the OTA inputs and the folded nodes.
set channel_order {vss outp vref outn vdd gn ibias1 gp vbn fa vbcn fb vbcp tail nr sa cmc sb
                   vin p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb
                   topp topn bp bnr bng dpa dpb dna dnb xap xan yap yan xbp xbn ybp ybn}

load integrator1 -silent

# DEVICE ROW
switch_devices
ota1_devices
lassign [place_row 0 0 2.0] row_end row_top

# CHANNEL
set channel_base [expr {$row_top + 2.5}]
set channel_top [channel_tracks $channel_base $channel_order]

# CAPACITORS
set cap_base [expr {$channel_top + 9.0}]
assign_array
lassign [place_array 20.0 $cap_base] array_right array_top
set x [expr {$array_right + 24.0}]
foreach {name size plate_top plate_bottom} $ota1_capacitors {
    set x [expr {[cap $name $size $size $x $cap_base] + 4.0}]
}

# WIRING
wire_row
wire_array {topp topn gn gp}
foreach {name size plate_top plate_bottom} $ota1_capacitors {
    wire_cap $name $plate_top $plate_bottom
}

# p1db and p2db reach no device; they keep a short labelled track.
foreach net {p1db p2db} { touch $net 0.0 }
draw_tracks

set index 1
foreach net $ports {
    port_on_track $net $index
    incr index
}

# Inner nets carry the flattened names of the schematic, so that benches can probe them
# in the extracted netlist.
foreach net {gp gn topp topn bp bnr bng dpa dpb dna dnb} { label_track $net $net }
foreach net {vbn cmc} { label_track $net xota_$net }
foreach net {vbcn nr vbcp tail fa fb sa sb} { label_track $net xota_xcore_$net }
foreach net {xap xan yap yan xbp xbn ybp ybn} { label_track $net xota_xcmfb_$net }

puts "integrator1: array [array_census]"
select top cell
file mkdir build/gds
gds write build/gds/integrator1.gds
quit -noprompt
