# ARRAY
set unit_pitch 5.0
set unit_size 3
set array_columns 20
set array_rows 16

# MIM TOP NETS
# Row pairs (r, 15 - r) are sampling (S) or integrating (I) rows. Row r takes the P net on the
# left unless its swap bit is set. A top plate couples to the bottom plates of the rows above
# and below, and the charge of those couplings adds to Ci, Cs or Cd when both plates are on one
# side (P or N) and subtracts when they are on opposite sides (the couplings of an OTA input count
# only towards the outputs). The order and the swaps set how
# much each group gets, so that the wiring of every group adds the same fraction of its own
# capacitance and the ratios hold (the layout note gives the figures).
set row_kind {S I I S I I S I}
set row_swap {0 0 0 0 1 0 1 0}
set bottom_order {outp outn bp dpa dpb bnr bng dna dnb}
array set mirror {topp topn topn topp gn gp gp gn bp bnr dpa dna dpb dnb}
array set bottom_of {gn outp gp outn}

# Active units sit in 16 rows of 20. Each half row (10 units) shares one top plate on a
# TopMetal2 strip, which leaves the array sideways to a TopMetal1 bus. A unit and its point
# reflection through the centre always belong to the same group, and a unit's mirror image
# about the vertical axis belongs to the opposite half (P and N), so every top-plate group
# has its centroid at the centre. The odd groups (17, 13 and the 15-unit DAC halves) are
# split in one pair and miss the centre by a fraction of a unit.
# The bottom plates of Ci leave sideways under their half rows, the others downwards on
# metal4 tracks under each column.
proc assign_array {} {
    global row_kind row_swap top_net bottom_net array_rows array_columns mirror bottom_of
    set half_columns [expr {$array_columns / 2}]
    for {set r 0} {$r < $array_rows / 2} {incr r} {
        set kind [lindex $row_kind $r]
        set p [expr {$kind eq "S" ? "topp" : "gn"}]
        set n $mirror($p)
        if {[lindex $row_swap $r]} { lassign [list $n $p] p n }
        set partner [expr {$array_rows - 1 - $r}]
        set top_net($r,L) $p
        set top_net($r,R) $n
        set top_net($partner,L) $n
        set top_net($partner,R) $p
    }

    # every active unit: Ci rows take their output, sampling rows are dealt below
    for {set r 0} {$r < $array_rows} {incr r} {
        for {set c 0} {$c < $array_columns} {incr c} {
            set side [expr {$c < $half_columns ? "L" : "R"}]
            set net $top_net($r,$side)
            if {[info exists bottom_of($net)]} { set bottom_net($r,$c) $bottom_of($net) }
        }
    }

    # topp units on the left, each paired with its point reflection on the right
    set pairs {}
    for {set r 0} {$r < $array_rows} {incr r} {
        if {$top_net($r,L) ne "topp"} continue
        for {set c 0} {$c < $half_columns} {incr c} {
            lappend pairs [list $r $c [expr {$array_rows - 1 - $r}] [expr {$array_columns - 1 - $c}]]
        }
    }
    set k 0
    set input_pair 0
    foreach pair $pairs {
        lassign $pair r1 c1 r2 c2
        if {$k % 2 == 0} {
            set p1 bp
            set p2 bp
            # Cs1 N splits 17 units on vref and 13 on vss
            set n1 [expr {$input_pair % 2 ? "bng" : "bnr"}]
            set n2 $n1
            if {$input_pair == 13} { lassign {bnr bng} n1 n2 }
            incr input_pair
        } else {
            set p1 [expr {($k / 2) % 2 ? "dpb" : "dpa"}]
            set p2 $p1
            if {$k == [llength $pairs] - 1} { lassign {dpa dpb} p1 p2 }
            set n1 $mirror($p1)
            set n2 $mirror($p2)
        }
        set bottom_net($r1,$c1) $p1
        set bottom_net($r2,$c2) $p2
        set bottom_net($r1,[expr {$array_columns - 1 - $c1}]) $n1
        set bottom_net($r2,[expr {$array_columns - 1 - $c2}]) $n2
        incr k
    }
}

# Centre of unit (i, j) of the full grid, dummies included (i 0..21, j 0..17).
proc unit_x {i} { return [expr {$::array_x + $i * $::unit_pitch}] }
proc unit_y {j} { return [expr {$::array_y + $j * $::unit_pitch}] }

proc place_array {x y} {
    global array_x array_y unit_pitch unit_size array_columns array_rows
    set array_x [expr {$x + 2.1}]
    set array_y [expr {$y + 2.1}]
    for {set j 0} {$j <= $array_rows + 1} {incr j} {
        for {set i 0} {$i <= $array_columns + 1} {incr i} {
            set name "xcu_${i}_$j"
            box [um [unit_x $i]] [um [unit_y $j]] [um [unit_x $i]] [um [unit_y $j]]
            magic::gencell sg13g2::cap_cmim $name w $unit_size l $unit_size
            select top cell
            expand
            place $name [expr {[unit_x $i] - 2.1}] [expr {[unit_y $j] - 2.1}]
        }
    }
    return [list [expr {[unit_x [expr {$array_columns + 1}]] + 2.1}] [expr {[unit_y [expr {$array_rows + 1}]] + 2.1}]]
}

proc wire_array {bus_nets} {
    global array_columns array_rows top_net bottom_net bottom_order bottom_of mirror
    set last_i [expr {$array_columns + 1}]
    set last_j [expr {$array_rows + 1}]
    set half_columns [expr {$array_columns / 2}]
    set bottom_edge [expr {[unit_y 0] - 2.1}]

    # DUMMY RING
    # Both plates of every dummy go to vss through one TopMetal1 ring over the top plates
    # and one metal5 ring that fills the gaps between the bottom plates.
    foreach {i1 j1 i2 j2} [list 0 0 $last_i 0 0 $last_j $last_i $last_j 0 0 0 $last_j $last_i 0 $last_i $last_j] {
        rect metal6 [expr {[unit_x $i1] - 1.3}] [expr {[unit_y $j1] - 1.3}] [expr {[unit_x $i2] + 1.3}] [expr {[unit_y $j2] + 1.3}]
        rect metal5 [expr {[unit_x $i1] - 2.1}] [expr {[unit_y $j1] - 2.1}] [expr {[unit_x $i2] + 2.1}] [expr {[unit_y $j2] + 2.1}]
    }
    foreach i [list 0 [expr {$last_i - 1}]] {
        via 5 [expr {[unit_x $i] + 2.5}] [unit_y 0]
        via 5 [expr {[unit_x $i] + 2.5}] [unit_y $last_j]
    }
    set x [expr {[unit_x 0] + 2.5}]
    via 4 $x [unit_y 0]
    vertical metal4 $x [expr {$bottom_edge - 1.2}] [expr {[unit_y 0] + 0.2}] 0.2
    set y [stair $x [expr {$bottom_edge - 1.0}] 4 2 -1]
    drop vss $x $y

    # TOP PLATES
    # Buses stand left of the array for left half rows and right of it for right half rows.
    # The right side takes the mirror order, so that P and N each have the bus next to the
    # dummy ring once: a top plate's parasitic to vss that differs between P and N showed
    # up as 3.3 mV of offset.
    set k 0
    foreach net $bus_nets {
        set bus_x($net,L) [expr {[unit_x 0] - 5.0 - 4.0 * $k}]
        set bus_x($mirror($net),R) [expr {[unit_x $last_i] + 5.0 + 4.0 * $k}]
        set bus_top($net) $bottom_edge
        incr k
    }
    for {set r 0} {$r < $array_rows} {incr r} {
        set y [unit_y [expr {$r + 1}]]
        foreach side {L R} {
            set net $top_net($r,$side)
            if {$side eq "L"} {
                set first 1
                set last $half_columns
                set x1 [expr {$bus_x($net,L) - 1.0}]
                set x2 [expr {[unit_x $last] + 1.3}]
            } else {
                set first [expr {$half_columns + 1}]
                set last $array_columns
                set x1 [expr {[unit_x $first] - 1.3}]
                set x2 [expr {$bus_x($net,R) + 1.0}]
            }
            rect metal7 $x1 [expr {$y - 1.3}] $x2 [expr {$y + 1.3}]
            for {set i $first} {$i <= $last} {incr i} { via 6 [unit_x $i] $y }
            via 6 $bus_x($net,$side) $y
            set bus_top($net) [expr {max($bus_top($net), $y + 1.0)}]
        }
    }
    set y_stack [expr {$bottom_edge - 2.0}]
    foreach net $bus_nets {
        foreach side {L R} {
            vertical metal6 $bus_x($net,$side) [expr {$y_stack - 0.75}] $bus_top($net) 2.0
            set y [stair $bus_x($net,$side) $y_stack 6 2 -1]
            drop $net $bus_x($net,$side) $y
        }
    }

    # BOTTOM PLATES OF CI
    # Each Ci half row joins its bottom plates on a metal3 strip under the row, which ends
    # on a metal2 bus beside the array. Vertical tracks here would run beside each other
    # over the full height of every column and couple outp to outn.
    foreach net {outp outn} k {0 1} other {outn outp} {
        set ci_bus($net,L) [expr {[unit_x 0] - 3.0 - 0.6 * $k}]
        set ci_bus($other,R) [expr {[unit_x $last_i] + 3.0 + 0.6 * $k}]
        set ci_top($net) $bottom_edge
    }
    for {set r 0} {$r < $array_rows} {incr r} {
        set y [unit_y [expr {$r + 1}]]
        foreach side {L R} {
            set net $top_net($r,$side)
            if {![info exists bottom_of($net)]} continue
            set net $bottom_of($net)
            if {$side eq "L"} {
                set first 1
                set last $half_columns
            } else {
                set first [expr {$half_columns + 1}]
                set last $array_columns
            }
            for {set i $first} {$i <= $last} {incr i} {
                set x [expr {[unit_x $i] + 1.5}]
                via 4 $x [expr {$y + 0.3}]
                vertical metal4 $x [expr {$y - 0.5}] [expr {$y + 0.5}] 0.2
                via 3 $x [expr {$y - 0.3}]
            }
            set x1 [expr {$side eq "L" ? $ci_bus($net,L) : [unit_x $first] + 1.5}]
            set x2 [expr {$side eq "L" ? [unit_x $last] + 1.5 : $ci_bus($net,R)}]
            horizontal metal3 [expr {$y - 0.3}] [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] 0.3
            via 2 $ci_bus($net,$side) [expr {$y - 0.3}]
            set ci_top($net) [expr {max($ci_top($net), $y - 0.3)}]
        }
    }
    foreach net {outp outn} {
        foreach side {L R} { drop $net $ci_bus($net,$side) $ci_top($net) }
    }

    # BOTTOM PLATES OF CS AND CD
    # metal4 tracks under each column, at most six, left of the Ci contacts
    for {set c 0} {$c < $array_columns} {incr c} {
        set i [expr {$c + 1}]
        set present {}
        foreach net $bottom_order {
            if {$net in {outp outn}} continue
            for {set r 0} {$r < $array_rows} {incr r} {
                if {[info exists bottom_net($r,$c)] && $bottom_net($r,$c) eq $net} { lappend present $net; break }
            }
        }
        if {[llength $present] > 6} { error "column $c needs [llength $present] bottom tracks" }
        set slot 0
        foreach net $present {
            set x [expr {[unit_x $i] - 1.75 + 0.5 * $slot}]
            set highest $bottom_edge
            for {set r 0} {$r < $array_rows} {incr r} {
                if {$bottom_net($r,$c) ne $net} continue
                set y [unit_y [expr {$r + 1}]]
                via 4 $x $y
                set highest [expr {max($highest, $y)}]
            }
            vertical metal4 $x [expr {$bottom_edge - 1.2}] [expr {$highest + 0.2}] 0.2
            set y [stair $x [expr {$bottom_edge - 1.0}] 4 2 -1]
            drop $net $x $y
            incr slot
        }
    }
}

# count of units per bottom net, for the log
proc array_census {} {
    global bottom_net
    array set count {}
    foreach key [array names bottom_net] { incr count($bottom_net($key)) }
    set text {}
    foreach net [lsort [array names count]] { lappend text "$net=$count($net)" }
    return [join $text " "]
}
