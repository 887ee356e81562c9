# Matched pairs are split in two units each, placed A B B A, and the input pair and the
# mirrors sit between shorted dummy fingers. Fingers are few and wide because Magic
# extracts every finger as a device of its own.
proc ota1_devices {} {
    # BIAS
    device xmpb pmos 18 3 1 ibias1 ibias1 vdd vdd
    device xmpr1 pmos 18 3 1 vbn ibias1 vdd vdd
    device xmpr2 pmos 18 3 1 vbcn ibias1 vdd vdd
    device xmpcb pmos 2 2 1 vbcp vbcp vdd vdd

    # FOLDED CASCODE, PMOS
    pair xmp pmos 30 3 3 ABBA {fa ibias1 vdd} {fb ibias1 vdd} vdd
    pair xmpc pmos 30 1 1 ABBA {outn vbcp fa} {outp vbcp fb} ""

    # INPUT PAIR AND TAIL
    pair xmi nmos 25 1 2 ABBA {fa gp tail} {fb gn tail} vss
    device xmt nmos 30 2 2 tail vbn vss vss

    # FOLDED CASCODE, NMOS
    pair xmnc nmos 12 1 1 ABBA {outn vbcn sa} {outp vbcn sb} ""
    pair xmn nmos 30 4 1 ABBA {sa cmc vss} {sb cmc vss} vss

    # BIAS, NMOS
    device xmnr nmos 2.4 1 1 vbn vbcn nr vss
    device xmnrb nmos 12 4 1 nr vbn vss vss
    device xmncb nmos 1 3 1 vbcn vbcn vss vss
    device xmnr3 nmos 6 2 1 vbcp vbn vss vss

    # CMFB SWITCHES
    # bank a is refreshed in p1, bank b in p2
    foreach {bank refresh hold holdb refreshb} {a p1 p2 p2b p1b b p2 p1 p1b p2b} {
        foreach side {p n} output {outp outn} {
            set x x$bank$side
            set y y$bank$side
            device xs${bank}_ref_n_$side nmos 1 0.5 1 $x $refresh vref vss
            device xs${bank}_ref_p_$side pmos 2 0.5 1 $x $refreshb vref vdd
            device xs${bank}_out_n_$side nmos 1 0.5 1 $x $hold $output vss
            device xs${bank}_out_p_$side pmos 2 0.5 1 $x $holdb $output vdd
            device xs${bank}_vbn_$side nmos 1 0.5 1 $y $refresh vbn vss
            device xs${bank}_cmc_$side nmos 1 0.5 1 $y $hold cmc vss
        }
    }
}

# name w top bottom
set ota1_capacitors {
    xcc1 25 outp vss
    xcc2 25 outn vss
    xcsp 8.5 outp cmc
    xcsn 8.5 outn cmc
    xcap 8.5 xap yap
    xcan 8.5 xan yan
    xcbp 8.5 xbp ybp
    xcbn 8.5 xbn ybn
}
