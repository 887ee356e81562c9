# FLOORPLAN
# From the bottom up: the CMFB switches rise to channel C, which the OTA's capacitors drop to;
# the PMOS row rises to channel O, which the NMOS row drops to; the integrator's switches rise
# to channel S, which the array drops to. Everything is mirrored about x = 0, with the P side
# on the left. The block script sets, for its own cell:
#   switches nmos pmos cmfb   procs that list the devices of each row
#   ota_capacitors            name w top bottom of the OTA's capacitors, left to right
#   slots(S) slots(O) slots(C) the track order of each channel, bottom up
#   spines                    net x of each metal5 spine
#   pairs                     the differential pairs of nets
#   ports labels              the ports, and the inner nets with their flattened names
proc draw_integrator {cell} {
    global slots spines pairs ports labels ota_capacitors
    load $cell -silent

    # CMFB ROW AND CHANNEL C
    $::cmfb
    lassign [place_row cmfb 0.0 1.5] left right top
    set widest $right
    set top [channel C [expr {$top + 2.5}] $slots(C)]

    # OTA CAPACITORS
    set cap_base [expr {$top + 9.0}]
    set width 0.0
    foreach {name size plate_top plate_bottom} $ota_capacitors { set width [expr {$width + $size + 1.2 + 3.0}] }
    set x [expr {-($width - 3.0) / 2.0}]
    set top $cap_base
    foreach {name size plate_top plate_bottom} $ota_capacitors {
        set x [expr {[cap $name $size $size $x $cap_base] + 3.0}]
        set top [expr {max($top, [lindex [bounds $name] 3])}]
    }
    set widest [expr {max($widest, $x - 3.0)}]

    # PMOS ROW AND CHANNEL O
    $::pmos
    lassign [place_row pmos [expr {$top + 3.0}] 2.0] left right top
    set widest [expr {max($widest, $right)}]
    set top [channel O [expr {$top + 2.5}] $slots(O)]
    $::nmos
    lassign [place_row nmos [expr {$top + 2.5}] 1.5] left right top
    set widest [expr {max($widest, $right)}]

    # SWITCH ROW AND CHANNEL S
    $::switches
    lassign [place_row switches [expr {$top + 3.0}] 1.5] left right top
    set widest [expr {max($widest, $right)}]
    set top [channel S [expr {$top + 2.5}] $slots(S)]

    # ARRAY
    assign_array
    place_array [expr {$top + 9.0}]
    if {[info exists ::dac_columns]} { place_dac }

    # WIRING
    use_channel C
    balance $pairs
    # Every phase riser of the CMFB row runs up to the higher track of p1 and p2, because a
    # riser runs beside the drain of its switch and the y nodes have NMOS switches alone: the
    # order of the two tracks then leaves the same charge from either phase.
    balance {p1 p2 p1b p2b}
    wire_row cmfb up
    foreach {name size plate_top plate_bottom} $ota_capacitors { wire_cap $name $plate_top $plate_bottom }
    use_channel O
    balance $pairs
    wire_row pmos up
    wire_row nmos down
    use_channel S
    balance $pairs
    wire_row switches up
    wire_array
    if {[info exists ::dac_columns]} { wire_dac }
    foreach {net x} $spines { spine $net $x }

    # A port that reaches no device keeps a short labelled track.
    foreach net $ports {
        if {[catch {first_channel $net}]} {
            foreach name {S O C} {
                if {[info exists ::track_y($name,$net)]} { use_channel $name; touch $net 0.0; break }
            }
        }
    }
    foreach name {S O C} {
        use_channel $name
        equal_spans $pairs
        symmetric_spans $pairs
    }
    draw_tracks

    set index 1
    foreach net $ports {
        use_channel [first_channel $net]
        port_on_track $net $index
        incr index
    }

    # Inner nets carry the flattened names of the schematic, so that benches can probe them
    # in the extracted netlist.
    foreach {net name} $labels {
        use_channel [first_channel $net]
        label_track $net $name
    }

    puts "$cell: array [array_census]"
    puts "$cell: rows reach x = +-$widest um"
    select top cell
    lassign [box values] left bottom right top
    puts "$cell: bounding box [expr {$right - $left}] x [expr {$top - $bottom}] um"
    file mkdir build/gds
    gds write build/gds/$cell.gds
}

proc first_channel {net} {
    foreach name {S O C} {
        if {[info exists ::track_span($name,$net)]} { return $name }
    }
    error "net $net has no track"
}
