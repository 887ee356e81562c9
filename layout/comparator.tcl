set here [file dirname [info script]]
source $here/wiring.tcl

set ports {vdd vss vddd inp inn p1c p1r bit bitb bitl}

# CHANNEL ORDER
# Net and its distance from the track below, from the lower row up. Each net of the
# StrongARM has neighbours of the same kind as its partner's (the order reads the same from
# the middle of each group outward with p and n exchanged), and the wires that cross the
# track of one cross its partner's at mirrored places: a clock track between xp and xn gave
# 0.5 fF more from p1c to xp and moved the threshold by 9 mV. The latch outputs lie nearest
# the upper row.
set channel_order {
    tail 0 inp 1.0 xp 1.0 vddd 1.0 xn 1.0 inn 1.0 vss 1.0 p1c 1.0 vdd 1.0
    p1r 1.0 bit 1.0 bitb 1.0 bita 1.0 bitba 1.0 bitbb 1.0 bitl 1.0
    set 1.0 om 1.0 on 1.0 reset 1.0
}

# metal4 from (x, y) down to the track of net, or down to reach_down($net) if that is lower
array set reach_down {}

proc fall {net x y} {
    set bottom [track $net]
    set end $bottom
    if {[info exists ::reach_down($net)]} { set end [expr {min($bottom, $::reach_down($net))}] }
    vertical metal4 $x [expr {$end - 0.2}] [expr {$y + 0.2}] 0.2
    via 3 $x $bottom
    touch $net $x
    return $end
}

proc join_track {net x y direction} {
    if {$direction > 0} { rise $net $x $y } else { fall $net $x $y }
}

# Extent in y of the metal4 wire from (x, y) to the track of net
proc wire_extent {net y direction} {
    set end [track $net]
    if {$direction > 0 && [info exists ::reach($::channel,$net)]} { set end [expr {max($end, $::reach($::channel,$net))}] }
    if {$direction < 0 && [info exists ::reach_down($net)]} { set end [expr {min($end, $::reach_down($net))}] }
    return [list [expr {min($y, $end) - 0.2}] [expr {max($y, $end) + 0.2}]]
}

# Every device reaches the channel by its drain, its gate and its guard ring only, upward
# from the lower row (direction 1) and downward from the upper row, which is flipped
# (direction -1). A source on the bulk net is tied to the ring on metal1. The gate jogs on
# metal3 beyond the strips and meets the channel beside the source, since a gate of 0.4 um
# lies too close to both strips for three metal4 wires side by side, and a gate wire beside
# the drain's coupled the two.
#
# On a strip of 0.5 um the kit's generator draws metal2 below the minimum area and 0.19 um
# from the gate pad, so small devices are generated without it (see generate). Their drain
# rises from a metal2 pad beside the strip, and their ring from the source side.
proc device_geometry {name direction} {
    lassign $::device($name) type w
    lassign [bounds $name] left bottom right top
    lassign [terminal $name D] drain_x strip_y
    lassign [terminal $name S] source_x
    lassign [terminal $name G] gate_x gate_y
    set ring [expr {$type eq "pmos" ? 0.77 : 0.42}]
    set small [expr {$w < 1}]
    # side is 1 where the source lies right of the drain, -1 on a mirrored device
    set side [expr {$source_x > $drain_x ? 1 : -1}]
    set edge [expr {$strip_y + $direction * $w / 2.0}]
    set ring_x [expr {$side > 0 ? $left + $ring : $right - $ring}]
    set tie_x [expr {$side > 0 ? $right - $ring : $left + $ring}]
    return [dict create ring $ring small $small strip_y $strip_y drain_x $drain_x \
        source_x $source_x gate_x $gate_x gate_y $gate_y side $side edge $edge tie_x $tie_x \
        outer [expr {$direction > 0 ? $top : $bottom}] \
        drain_wire_x [expr {$small ? $drain_x - $side * 0.15 : $drain_x}] \
        gate_wire_x [expr {$source_x + $side * ($small ? 1.1 : 0.7)}] \
        jog [expr {$edge + $direction * ($small ? 0.6 : 1.0)}] \
        ring_wire_x [expr {$small ? $tie_x : $ring_x}]]
}

# The metal4 wires of a device as {net x y}, each from (x, y) to the channel
proc device_wires {name drain gate source bulk direction} {
    set geometry [device_geometry $name $direction]
    dict with geometry {}
    set strip_end [expr {$edge + $direction * 0.3}]
    set wires [list [list $drain $drain_wire_x [expr {$small ? $strip_y + $direction * 0.6 : $strip_end}]]]
    if {$source ne $bulk} { lappend wires [list $source $source_x $strip_end] }
    lappend wires [list $gate $gate_wire_x $jog]
    lappend wires [list $bulk $ring_wire_x [expr {$outer + $direction * 0.9}]]
    return $wires
}

proc wire_device {name drain gate source bulk direction} {
    set geometry [device_geometry $name $direction]
    dict with geometry {}
    set start [expr {$edge - $direction * 0.3}]
    if {$small} {
        rect via1 [expr {$drain_x - 0.1}] [expr {$strip_y - 0.1}] [expr {$drain_x + 0.1}] [expr {$strip_y + 0.1}]
        rect metal2 [expr {$drain_x - $side * 0.4}] [expr {$strip_y - 0.16}] [expr {$drain_x + $side * 0.1}] [expr {$strip_y + 0.16}]
        stair $drain_wire_x $strip_y 2 4 $direction
    } else {
        stair $drain_x $start 2 4 $direction
    }
    if {$source eq $bulk} {
        rect metal1 [expr {$source_x - $side * 0.1}] [expr {$strip_y - 0.15}] [expr {$tie_x + $side * 0.1}] [expr {$strip_y + 0.15}]
    } else {
        stair $source_x $start 2 4 $direction
    }

    rect metal2 [expr {$gate_x - 0.2}] $gate_y [expr {$gate_x + 0.2}] [expr {$jog + $direction * 0.15}]
    set far [expr {2 * $strip_y - $gate_y}]
    rect metal2 [expr {$gate_x - 0.2}] $far [expr {$gate_x + 0.2}] [expr {$far - $direction * 0.45}]
    via 2 $gate_x $jog
    horizontal metal3 $jog [expr {$gate_x - $side * 0.15}] [expr {$gate_wire_x + $side * 0.15}] 0.3
    via 3 $gate_wire_x $jog

    set y [expr {$outer - $direction * ($ring + 0.6)}]
    via 1 $ring_wire_x $y
    vertical metal2 $ring_wire_x [expr {$y - $direction * 0.2}] [expr {$outer + $direction * 0.5}] 0.2
    stair $ring_wire_x [expr {$outer + $direction * 0.3}] 2 4 $direction

    foreach wire [device_wires $name $drain $gate $source $bulk $direction] {
        join_track {*}$wire $direction
    }
}

# A MOS as from mos, but a small one without metal2 on its strips
proc generate {name type w l x y} {
    if {$w >= 1} { return [mos $name $type $w $l 1 $x $y] }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 1 viasrc 0 viadrn 0
    select top cell
    expand
    place $name $x $y
    set ::device($name) [list $type $w $l 1]
    return [lindex [bounds $name] 2]
}

# Places a row as place_row does, through generate. Returns the right end and the top.
proc place_devices {entries y gap} {
    set x 0.0
    set top $y
    foreach entry $entries {
        lassign $entry name type w l
        if {$name eq "space"} { set x [expr {$x + $type}]; continue }
        set x [expr {[generate $name $type $w $l $x $y] + $gap}]
        set top [expr {max($top, [lindex [bounds $name] 3])}]
    }
    return [list $x $top]
}

# Flips a device in place: sideways mirrors it about a vertical axis, upsidedown about a
# horizontal one.
proc flip {name how} {
    lassign [bounds $name] left bottom
    select cell $name
    $how
    select clear
    place $name $left $bottom
}

# Metal4 wires of other nets closer than 0.45 um in x where they overlap in y
proc clashes {rows} {
    set wires {}
    foreach {entries direction} $rows {
        foreach entry $entries {
            lassign $entry name type w l nf drain gate source bulk
            foreach wire [device_wires $name $drain $gate $source $bulk $direction] {
                lassign $wire net x y
                lappend wires [list $net $x {*}[wire_extent $net $y $direction]]
            }
        }
    }
    set found {}
    foreach first $wires {
        lassign $first net x low high
        foreach second $wires {
            lassign $second other x2 low2 high2
            if {$net < $other && abs($x - $x2) < 0.45 && $low < $high2 && $low2 < $high} {
                lappend found "$net at $x and $other at $x2"
            }
        }
    }
    return $found
}

load comparator -silent

# LOWER ROW
# The input pair, its tail and the precharge of its drains stand in the lower row, and the
# rest of the comparator in the upper row, both mirrored about the axis of the pair: the om
# side and the SR gates that set drives stand left of it, the on side and the gates of reset
# right of it. The SR latch is symmetric but for its set input (p1r) and the down shifter,
# which stand at the far left. The tail is split in two halves outside the pair, and each
# input device in two units placed A B B A between shorted dummies.
device xm10 pmos 0.5 0.4 1 xp p1c vdd vdd
device xm1_left nmos 2 0.45 1 tail p1c vss vss
pair xm_in nmos 2 1 1 ABBA {xp inp tail} {xn inn tail} vss
device xm1_right nmos 2 0.45 1 tail p1c vss vss
device xm11 pmos 0.5 0.4 1 xn p1c vdd vdd

lassign [place_devices $row 0 1.0] lower_end lower_top
set lower $row

# Every device right of the axis is mirrored, so that each row reads the same from the axis
# outward on both sides.
set right 0
foreach entry $lower {
    set name [lindex $entry 0]
    if {$name eq "xm_in_b2"} { set right 1 }
    if {$right} { flip $name sideways }
}

# CHANNEL
set channel_top [expr {$lower_top + 1.6}]
use_channel comparator
foreach {net gap} $channel_order {
    set channel_top [expr {$channel_top + $gap}]
    set track_y(comparator,$net) $channel_top
}
# Of each pair, the wires to the nearer track run on as far as those to the other.
set reach(comparator,inp) [track inn]
set reach(comparator,xp) [track xn]
set reach_down(xn) [track xp]
set reach_down(on) [track om]

# UPPER ROW
# The row is flipped so that its devices face the channel.
set row {}
device xm26 nmos 0.5 0.45 1 bitl bitb vss vss
device xm27 pmos 1 0.4 1 bitl bitb vddd vddd
device xm22 nmos 1 0.45 1 bitb p1r vss vss
device xm23 pmos 6 0.4 1 bitba p1r vdd vdd
device xm21 nmos 1 0.45 1 bitb bit vss vss
device xm25 pmos 6 0.4 1 bitb bit bitbb vdd
device xm24 pmos 6 0.4 1 bitbb set bitba vdd
device xm20 nmos 1 0.45 1 bitb set vss vss
device xm12 nmos 1 0.45 1 set om vss vss
device xm13 pmos 0.5 0.4 1 set om vdd vdd
device xm8 pmos 1 0.4 1 om p1c vdd vdd
device xm6 pmos 1 0.4 1 om on vdd vdd
device xm4 nmos 2 0.45 1 om on xp vss
device xm5 nmos 2 0.45 1 on om xn vss
device xm7 pmos 1 0.4 1 on om vdd vdd
device xm9 pmos 1 0.4 1 on p1c vdd vdd
device xm15 pmos 0.5 0.4 1 reset on vdd vdd
device xm14 nmos 1 0.45 1 reset on vss vss
device xm16 nmos 1 0.45 1 bit reset vss vss
device xm18 pmos 4 0.4 1 bita reset vdd vdd
device xm19 pmos 4 0.4 1 bit bitb bita vdd
device xm17 nmos 1 0.45 1 bit bitb vss vss

set base [expr {$channel_top + 1.6}]
lassign [place_devices $row $base 1.0] upper_end upper_top
set upper {}
set right 0
foreach entry $row {
    set name [lindex $entry 0]
    if {$name eq "space"} continue
    lappend upper $entry
    set upper_left($name) [lindex [bounds $name] 0]
    flip $name upsidedown
    if {$name eq "xm5"} { set right 1 }
    if {$right} { flip $name sideways }
}
set upper_axis [expr {([lindex [bounds xm4] 2] + [lindex [bounds xm5] 0]) / 2.0}]

# ALIGNMENT
# The lower row is spread until every metal4 wire keeps 0.45 um from those of other nets.
proc arrange {gap} {
    set x 0.0
    foreach entry $::lower {
        set name [lindex $entry 0]
        place $name $x 0
        set x [expr {[lindex [bounds $name] 2] + $gap}]
    }
    set axis [expr {([lindex [bounds xm_in_b1] 2] + [lindex [bounds xm_in_b2] 0]) / 2.0}]
    set ::shift [expr {$axis - $::upper_axis}]
    foreach entry $::upper {
        set name [lindex $entry 0]
        place $name [expr {$::upper_left($name) + $::shift}] $::base
    }
    return [expr {$x - $gap}]
}

foreach gap {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0 3.4 3.8} {
    set lower_end [arrange $gap]
    set clashes [clashes [list $lower 1 $upper -1]]
    if {$clashes eq ""} break
}
if {$clashes ne ""} { error "comparator: metal4 wires meet: [lindex $clashes 0]" }
set block_left [expr {min(0.0, $shift)}]
set block_right [expr {max($lower_end, $upper_end - 1.0 + $shift)}]

# WIRING
foreach entry $lower {
    lassign $entry name type w l nf drain gate source bulk
    wire_device $name $drain $gate $source $bulk 1
}
foreach entry $upper {
    lassign $entry name type w l nf drain gate source bulk
    wire_device $name $drain $gate $source $bulk -1
}
foreach net {vss vdd vddd} { touch $net $block_left; touch $net $block_right }
# The A units of the pair stand outside the B units, so xp and inp reach further out than
# xn and inn. Both nets of each pair span the whole of both.
foreach {p n} {xp xn inp inn} {
    foreach x [concat $track_span(comparator,$p) $track_span(comparator,$n)] { touch $p $x; touch $n $x }
}
draw_tracks

set index 1
foreach net $ports {
    port_on_track $net $index
    incr index
}
foreach net {om on xp xn tail set reset bita bitba bitbb} { label_track $net $net }

puts [format "comparator: %.1f x %.1f um, lower row spread by %.1f um" [expr {$block_right - $block_left}] $upper_top $gap]
select top cell
file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
