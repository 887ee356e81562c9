# CMFB SWITCHES
# Both OTAs use the same switches. Bank a is refreshed in p1, bank b in p2; the P side stands
# left of the axis and the N side is its mirror image.
proc cmfb_switches {} {
    foreach side {p n} output {outp outn} {
        set banks [expr {$side eq "p" ? {a b} : {b a}}]
        foreach bank $banks {
            lassign [expr {$bank eq "a" ? {p1 p2 p2b p1b} : {p2 p1 p1b p2b}}] refresh hold holdb refreshb
            set x x$bank$side
            set y y$bank$side
            set group [list \
                [list xs${bank}_vbn_$side nmos 0.45 0.45 1 $y $refresh vbn vss] \
                [list xs${bank}_ref_n_$side nmos 1 0.5 1 $x $refresh vref vss] \
                [list xs${bank}_ref_p_$side pmos 2 0.5 1 $x $refreshb vref vdd] \
                [list xs${bank}_out_p_$side pmos 2 0.5 1 $x $holdb $output vdd] \
                [list xs${bank}_out_n_$side nmos 1 0.5 1 $x $hold $output vss] \
                [list xs${bank}_cmc_$side nmos 0.45 0.45 1 $y $hold cmc vss]]
            if {$side eq "n"} { set group [lreverse $group] }
            foreach entry $group { device {*}$entry }
        }

        # START CLAMP, ON THE AXIS
        if {$side eq "p"} { device xmcl nmos 2 1 1 cmc cmc vbn vss }
    }
}
