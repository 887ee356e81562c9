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
