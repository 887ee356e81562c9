# Matched pairs are split in two units each, placed A B B A, and the input pair and the
# mirrors sit between shorted dummy fingers. Each row is centred on the axis, and the groups
# beside the centre one are balanced by width.
proc ota1_nmos {} {
    # SINKS AND TAIL, LEFT
    pair xmn nmos 30 4 1 ABBA {sa cmc vss} {sb cmc vss} vss
    device xmt_l nmos 30 2 1 tail vbn vss vss

    # INPUT PAIR
    pair xmi nmos 25 1 2 ABBA {fa gp tail} {fb gn tail} vss

    # TAIL AND CASCODES, RIGHT
    device xmt_r nmos 30 2 1 tail vbn vss vss
    pair xmnc nmos 12 1 1 ABBA {outn vbcn sa} {outp vbcn sb} ""

    # BIAS
    device xmnr nmos 2.4 1 1 vbn vbcn nr vss
    device xmnrb nmos 12 4 1 nr vbn vss vss
    device xmncb nmos 1 3 1 vbcn vbcn vss vss
    device xmnr3 nmos 6 2 1 vbcp vbn vss vss
}

proc ota1_pmos {} {
    # CASCODES AND BIAS, LEFT
    device xmpcb pmos 2 2 1 vbcp vbcp vdd vdd
    pair xmpc pmos 30 1 1 ABBA {outn vbcp fa} {outp vbcp fb} ""

    # LOADS
    pair xmp pmos 30 3 3 ABBA {fa ibias1 vdd} {fb ibias1 vdd} vdd

    # BIAS, RIGHT
    device xmpr1 pmos 18 3 1 vbn ibias1 vdd vdd
    device xmpb pmos 18 3 1 ibias1 ibias1 vdd vdd
    device xmpr2 pmos 18 3 1 vbcn ibias1 vdd vdd
}

# CMFB SWITCHES
# bank a is refreshed in p1, bank b in p2; the P side stands left of the axis and the N side
# is its mirror image
proc ota1_cmfb {} {
    foreach side {p n} output {outp outn} {
        set banks [expr {$side eq "p" ? {a b} : {b a}}]
        foreach bank $banks {
            lassign [expr {$bank eq "a" ? {p1 p2 p2b p1b} : {p2 p1 p1b p2b}}] refresh hold holdb refreshb
            set x x$bank$side
            set y y$bank$side
            set group [list \
                [list xs${bank}_vbn_$side nmos 1 0.5 1 $y $refresh vbn vss] \
                [list xs${bank}_ref_n_$side nmos 1 0.5 1 $x $refresh vref vss] \
                [list xs${bank}_ref_p_$side pmos 2 0.5 1 $x $refreshb vref vdd] \
                [list xs${bank}_out_p_$side pmos 2 0.5 1 $x $holdb $output vdd] \
                [list xs${bank}_out_n_$side nmos 1 0.5 1 $x $hold $output vss] \
                [list xs${bank}_cmc_$side nmos 1 0.5 1 $y $hold cmc vss]]
            if {$side eq "n"} { set group [lreverse $group] }
            foreach entry $group { device {*}$entry }
        }
    }
}

# name w top bottom, left to right
set ota1_capacitors {
    xcc1 25 outp vss
    xcsp 8.5 outp cmc
    xcap 8.5 xap yap
    xcbp 8.5 xbp ybp
    xcbn 8.5 xbn ybn
    xcan 8.5 xan yan
    xcsn 8.5 outn cmc
    xcc2 25 outn vss
}
