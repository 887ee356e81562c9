units microns
drc off

# VIA AND METAL SIZES
array set via_size {1 0.3 2 0.2 3 0.2 4 0.2 5 0.8 6 1.9}
array set metal_width {1 0.2 2 0.2 3 0.2 4 0.2 5 0.8 6 2.0 7 2.0}
set track_pitch 1.0
set track_width 0.3

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# via between metal(level) and metal(level + 1)
proc via {level x y} {
    set half [expr {$::via_size($level) / 2.0}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Offset vias from metal(from) to metal(to) along y, starting at (x, y) and stepping in
# direction (+1 or -1). Stacked vias are not used: Magic replaces one contact by the other.
# Returns the centre of the last via.
proc stair {x y from to direction} {
    set step [expr {$from < $to ? 1 : -1}]
    set level $from
    set previous ""
    while {$level != $to} {
        set cut [expr {$step > 0 ? $level : $level - 1}]
        if {$previous ne ""} {
            lassign $previous last_cut last_y
            set y [expr {$last_y + $direction * ($::via_size($last_cut) / 2.0 + $::via_size($cut) / 2.0 + 0.4)}]
            set width [expr {max($::metal_width($level), $::via_size($last_cut), $::via_size($cut))}]
            set margin [expr {$level == 6 ? 0.35 : 0.1}]
            set y1 [expr {$last_y - $direction * ($::via_size($last_cut) / 2.0 + $margin)}]
            set y2 [expr {$y + $direction * ($::via_size($cut) / 2.0 + $margin)}]
            vertical metal$level $x $y1 $y2 $width
        }
        via $cut $x $y
        set previous [list $cut $y]
        set level [expr {$level + $step}]
    }
    return $y
}

# CHANNELS
# A channel is a band of metal3 tracks between a row above it, which drops to its tracks on
# metal2, and a row below it, which rises to them on metal4, so wires cross only where the
# layers differ. A slot holds one net, or a P net left of the axis and its N partner right of
# it at the same height. A track runs only between the points that touch it; nets that serve
# several channels join them on metal5 spines outside the rows.
array set track_y {}
array set track_span {}
array set reach {}
set channel ""

proc channel {name base slots} {
    set k 0
    foreach slot $slots {
        foreach net $slot { set ::track_y($name,$net) [expr {$base + $k * $::track_pitch}] }
        incr k
    }
    set ::channel $name
    return [expr {$base + $k * $::track_pitch}]
}

proc use_channel {name} { set ::channel $name }

proc track {net} {
    set key $::channel,$net
    if {![info exists ::track_y($key)]} { error "no track for net $net in channel $::channel" }
    return $::track_y($key)
}

proc touch {net x} {
    track $net
    set key $::channel,$net
    if {[info exists ::track_span($key)]} {
        lassign $::track_span($key) low high
        set ::track_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::track_span($key) [list $x $x]
    }
}

# metal4 from (x, y) up to the track of net, or up to its reach if that is higher
proc rise {net x y} {
    set top [track $net]
    set end $top
    if {[info exists ::reach($::channel,$net)]} { set end [expr {max($top, $::reach($::channel,$net))}] }
    vertical metal4 $x [expr {$y - 0.2}] [expr {$end + 0.2}] 0.2
    via 3 $x $top
    touch $net $x
}

# metal2 from (x, y) down to the track of net
proc drop {net x y} {
    set bottom [track $net]
    vertical metal2 $x [expr {$bottom - 0.2}] [expr {$y + 0.2}] 0.2
    via 2 $x $bottom
    touch $net $x
}

# Both nets of a pair span the same length of track, and the lower one rises as high as the
# other, so that the wires beside them couple to both alike.
proc balance {pairs} {
    foreach {p n} $pairs {
        set keys [list $::channel,$p $::channel,$n]
        if {![info exists ::track_y([lindex $keys 0])] || ![info exists ::track_y([lindex $keys 1])]} continue
        set high [expr {max($::track_y([lindex $keys 0]), $::track_y([lindex $keys 1]))}]
        set ::reach([lindex $keys 0]) $high
        set ::reach([lindex $keys 1]) $high
    }
}

# A pair that shares a slot gets mirrored spans instead.
proc equal_spans {pairs} {
    foreach {p n} $pairs {
        if {![info exists ::track_y($::channel,$p)] || ![info exists ::track_y($::channel,$n)]} continue
        set shared [expr {$::track_y($::channel,$p) == $::track_y($::channel,$n)}]
        foreach net [list $p $n] partner [list $n $p] {
            if {![info exists ::track_span($::channel,$net)]} continue
            foreach x $::track_span($::channel,$net) {
                touch $partner [expr {$shared ? -$x : $x}]
                if {!$shared} { touch $net $x }
            }
        }
    }
}

# Every other net spans the mirror image of its own span too, so that the wires of one side
# cross it where those of the other side do.
proc symmetric_spans {pairs} {
    foreach key [array names ::track_span "$::channel,*"] {
        set net [lindex [split $key ,] 1]
        if {$net in $pairs} continue
        lassign $::track_span($key) low high
        touch $net [expr {-$low}]
        touch $net [expr {-$high}]
    }
}

proc draw_tracks {} {
    array set used {}
    foreach key [lsort [array names ::track_span]] {
        lassign $::track_span($key) low high
        set y $::track_y($key)
        set slot [lindex [split $key ,] 0],$y
        if {[info exists used($slot)]} {
            foreach span $used($slot) {
                lassign $span a b
                if {$low < $b + 1.0 && $high > $a - 1.0} { error "tracks overlap in slot $slot at $key" }
            }
        }
        lappend used($slot) [list $low $high]
        horizontal metal3 $y [expr {$low - 0.25}] [expr {$high + 0.25}] $::track_width
    }
}

# label on the left end of the track of net in the current channel
proc label_track {net name} {
    lassign $::track_span($::channel,$net) low high
    set y [track $net]
    box [um [expr {$low - 0.25}]] [um [expr {$y - 0.15}]] [um [expr {$low + 0.25}]] [um [expr {$y + 0.15}]]
    label $name FreeSans 0.1 0 0 0 c metal3
}

proc port_on_track {net index} {
    label_track $net $net
    port make $index
}

# Metal5 at x joining the tracks of net in every channel that holds it. Each track steps
# up through a short metal4 stub, so x must be clear of the rises.
proc spine {net x} {
    set low ""
    set high ""
    set saved $::channel
    foreach key [array names ::track_y "*,$net"] {
        set ::channel [lindex [split $key ,] 0]
        set y $::track_y($key)
        touch $net $x
        via 3 $x $y
        vertical metal4 $x [expr {$y - 0.2}] [expr {$y + 0.8}] 0.3
        via 4 $x [expr {$y + 0.6}]
        if {$low eq "" || $y < $low} { set low $y }
        if {$high eq "" || $y > $high} { set high $y }
    }
    set ::channel $saved
    vertical metal5 $x [expr {$low + 0.4}] [expr {$high + 0.8}] 0.3
}

# DEVICES
proc place {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select clear
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

proc terminal {name label} {
    findlabel $name/$label
    lassign [box values] x y
    return [list $x $y]
}

# A MOS from the generator with its own guard ring.
# The lower-left corner of the guard ring lands on (x, y). Returns the right edge.
proc mos {name type w l nf x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 1
    select top cell
    expand
    place $name $x $y
    set ::device($name) [list $type $w $l $nf]
    return [lindex [bounds $name] 2]
}

# A device below its channel rises to it from its top on metal4; one above the channel drops
# to it from its bottom on metal2 (facing down). Every source and drain strip and every gate
# contact is wired, and the guard ring from the side given.
proc wire_mos {name drain gate source bulk facing {ring_side left}} {
    lassign $::device($name) type w l nf
    lassign [bounds $name] left bottom right top

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set label [expr {$i % 2 ? "S$i" : "D$i"}]
        if {$i < $nf || $nf == 1} {
            if {$nf == 1} { set label [expr {$i ? "S" : "D"}] }
            lassign [terminal $name $label] sx sy
            lappend strips $sx
        } else {
            lassign $strips a b
            lappend strips [expr {[lindex $strips end] + ($b - $a)}]
        }
    }
    set strip_top [expr {$sy + $w / 2.0}]
    set strip_bottom [expr {$sy - $w / 2.0}]
    set i 0
    foreach sx $strips {
        set net [expr {$i % 2 ? $source : $drain}]
        # A strip shorter than 0.75 um is widened outwards to the minimum metal2 area; the gate
        # pads lie 0.2 um from it on the inner side.
        if {$w < 0.75 && $nf == 1} {
            set outer [expr {$i ? $sx + 0.36 : $sx - 0.36}]
            rect metal2 $outer $strip_bottom $sx $strip_top
        }
        if {$facing eq "up"} {
            set y [stair $sx [expr {$strip_top - 0.2}] 2 4 1]
            rise $net $sx $y
        } else {
            # metal3 past the gate pads at the lower end, whose metal2 lies 0.2 um from the strip
            set y [expr {$strip_bottom + 0.2}]
            set below [expr {$bottom - 0.6}]
            via 2 $sx $y
            vertical metal3 $sx [expr {$below - 0.2}] [expr {$y + 0.2}] 0.2
            via 2 $sx $below
            drop $net $sx $below
        }
        incr i
    }

    for {set g 0} {$g < $nf} {incr g} {
        set label [expr {$nf == 1 ? "G" : "G$g"}]
        lassign [terminal $name $label] gx gy
        # The gate pads are too small to enclose a via2 or to meet the minimum area,
        # so both are extended away from the channel.
        rect metal2 [expr {$gx - 0.2}] $gy [expr {$gx + 0.2}] [expr {$gy + 0.45}]
        set gb [expr {2 * $sy - $gy}]
        rect metal2 [expr {$gx - 0.2}] [expr {$gb - 0.45}] [expr {$gx + 0.2}] $gb
        if {$facing eq "up"} {
            set y [stair $gx [expr {$gy + 0.1}] 2 4 1]
            rise $gate $gx $y
        } else {
            drop $gate $gx [expr {$gb - 0.1}]
        }
    }

    set ring [expr {$type eq "pmos" ? 0.77 : 0.42}]
    set rx [expr {$ring_side eq "left" ? $left + $ring : $right - $ring}]
    if {$facing eq "up"} {
        # The widened strips of a small short device reach the ring's side, so its contact
        # moves up to the corner of the ring, clear of them.
        set corner [expr {$w < 0.75 && $nf == 1 && $l < 1}]
        set ry [expr {$corner ? $top - $ring : $top - $ring - 0.6}]
        via 1 $rx $ry
        set y [expr {$top + 0.3}]
        vertical metal2 $rx [expr {$ry - 0.2}] [expr {$y + 0.2}] 0.2
        set y [stair $rx $y 2 4 1]
        rise $bulk $rx $y
    } else {
        # The ring's metal1 runs on below the device to its via1, clear of the strips.
        set ry [expr {$bottom - 0.45}]
        rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.2}] [expr {$rx + 0.15}] [expr {$bottom + $ring}]
        via 1 $rx $ry
        drop $bulk $rx $ry
    }
}

# CAPACITORS
proc cap {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select top cell
    expand
    place $name $x $y
    return [lindex [bounds $name] 2]
}

# The bottom plate leaves through a via4 in the plate margin, left of the centre, and the top
# plate goes up to TopMetal2 and back down below the plate, so that no TopMetal1 crosses the
# edge of the MIM. Both drop to the channel below.
proc wire_cap {name top_net bottom_net} {
    lassign [bounds $name] left bottom right top
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]

    set bx [expr {$cx - ($right - $left) / 4.0}]
    via 4 $bx [expr {$bottom + 0.3}]
    vertical metal4 $bx [expr {$bottom - 1.2}] [expr {$bottom + 0.5}] 0.2
    set y [stair $bx [expr {$bottom - 1.0}] 4 2 -1]
    drop $bottom_net $bx $y

    via 6 $cx $cy
    set y [expr {$bottom - 3.0}]
    vertical metal7 $cx [expr {$y - 1.05}] [expr {$cy + 1.05}] 2.0
    set y [stair $cx $y 7 2 -1]
    drop $top_net $cx $y
}

# ROWS
# A row lists its devices first, so that it can be centred on the axis before it is wired.
set row {}

# name type w l nf drain gate source bulk; w is the width of one finger
proc device {name type w l nf drain gate source bulk} {
    lappend ::row [list $name $type $w $l $nf $drain $gate $source $bulk]
}

# Interdigitated pair: units in the order of pattern (A and B), with a shorted dummy finger
# at both ends on the dummy net if one is given. A and B are lists {drain gate source}.
proc pair {prefix type w l nf pattern a b dummy} {
    set rail [expr {$type eq "pmos" ? "vdd" : "vss"}]
    if {$dummy ne ""} { device ${prefix}_dummy_left $type $w $l 1 $dummy $dummy $dummy $dummy }
    set count(A) 0
    set count(B) 0
    foreach unit [split $pattern ""] {
        incr count($unit)
        lassign [expr {$unit eq "A" ? $a : $b}] drain gate source
        device ${prefix}_[string tolower $unit]$count($unit) $type $w $l $nf $drain $gate $source $rail
    }
    if {$dummy ne ""} { device ${prefix}_dummy_right $type $w $l 1 $dummy $dummy $dummy $dummy }
}

# extra room in the row
proc space {width} {
    lappend ::row [list space $width]
}

# Places the listed devices as row name with its lower edge at y, centred on x = 0, and
# returns {left right top}.
proc place_row {name y gap} {
    set ::rows($name) $::row
    set ::row {}
    set x 0.0
    set placed {}
    foreach entry $::rows($name) {
        lassign $entry device type w l nf
        if {$device eq "space"} { set x [expr {$x + $type}]; continue }
        lappend placed $device $x
        set x [expr {[mos $device $type $w $l $nf $x $y] + $gap}]
    }
    set shift [expr {-($x - $gap) / 2.0}]
    set top $y
    foreach {device x} $placed {
        place $device [expr {$x + $shift}] $y
        set top [expr {max($top, [lindex [bounds $device] 3])}]
    }
    return [list $shift [expr {-$shift}] $top]
}

# A device right of the axis takes its drain and source on swapped strips and its ring contact
# on the right, so that it is the mirror image of its partner on the left: 0.1 fF more from p2
# to one side's top plate and OTA input than to the other's gave 0.3 mV of offset.
proc wire_row {name facing} {
    foreach entry $::rows($name) {
        lassign $entry device type w l nf drain gate source bulk
        if {$device eq "space"} continue
        lassign [bounds $device] left - right
        set side left
        if {$left + $right > 0} {
            lassign [list $source $drain] drain source
            set side right
        }
        wire_mos $device $drain $gate $source $bulk $facing $side
    }
}
