set here [file dirname [info script]]
source $here/wiring.tcl
source $here/capacitors.tcl
source $here/switches.tcl
source $here/ota1.tcl

set ports {vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb}
# Each net of the differential pairs below lies between two quiet nets, and both nets
# of a pair span the same length of channel. Top plates are the most sensitive: 0.5 fF
# more from p2 on one of them gave 2 mV of offset.
set channel_order {vss topp topn vref gn ibias1 gp vbcn fa nr fb vbcp sa tail sb cmc
                   outp vdd outn vbn vin p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb
                   yap yan ybp ybn bp bnr bng dpa dpb dna dnb xap xan xbp xbn}
set pairs {topp topn gn gp fa fb sa sb outp outn yap yan ybp ybn dpa dna dpb dnb
           xap xan xbp xbn bit bitb}

load integrator1 -silent

# DEVICE ROW
switch_devices
ota1_devices
lassign [place_row 0 0 2.0] row_end row_top

# CHANNEL
set channel_base [expr {$row_top + 2.5}]
set channel_top [channel_tracks $channel_base $channel_order]

# The lower net of a pair rises as high as the other, so that the switch gates beside
# both couple equally.
foreach {p n} $pairs { set reach($p) [expr {max($track_y($p), $track_y($n))}]; set reach($n) $reach($p) }

# CAPACITORS
# The capacitors stand left of the device row, so that no metal2 drop from them runs
# over a metal4 rise: a top-plate drop above a p2d gate rise coupled 0.13 fF.
set cap_base [expr {$channel_top + 9.0}]
set array_left -135.0
assign_array
place_array $array_left $cap_base
set x [expr {$array_left - 20.0}]
foreach {name size plate_top plate_bottom} $ota1_capacitors {
    set x [expr {$x - $size - 1.2}]
    cap $name $size $size $x $cap_base
    set x [expr {$x - 4.0}]
}

# WIRING
wire_row
wire_array {topp topn gn gp}
foreach {name size plate_top plate_bottom} $ota1_capacitors {
    wire_cap $name $plate_top $plate_bottom
}

# p1db and p2db reach no device; they keep a short labelled track.
foreach net {p1db p2db} { touch $net 0.0 }
foreach {p n} $pairs {
    foreach x [concat $track_span($p) $track_span($n)] { touch $p $x; touch $n $x }
}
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
