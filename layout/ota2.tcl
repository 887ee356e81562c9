# OTA2 is drawn like OTA1, with its own sizes.
proc ota2_nmos {} {
    # SINKS AND TAIL, LEFT
    pair xmn nmos 7.5 2 1 ABBA {sa cmc vss} {sb cmc vss} vss
    device xmt_l nmos 15 2 1 tail vbn vss vss

    # INPUT PAIR
    pair xmi nmos 12.5 1 1 ABBA {fa gp tail} {fb gn tail} vss

    # TAIL AND CASCODES, RIGHT
    device xmt_r nmos 15 2 1 tail vbn vss vss
    pair xmnc nmos 6 1 1 ABBA {outn vbcn sa} {outp vbcn sb} ""

    # BIAS
    device xmnr nmos 1.2 1 1 vbn vbcn nr vss
    device xmnrb nmos 3 2 1 nr vbn vss vss
    device xmncb nmos 0.5 3 1 vbcn vbcn vss vss
    device xmnr3 nmos 3 2 1 vbcp vbn vss vss
}

proc ota2_pmos {} {
    # CASCODES AND BIAS, LEFT
    device xmpcb pmos 1 2 1 vbcp vbcp vdd vdd
    pair xmpc pmos 15 1 1 ABBA {outn vbcp fa} {outp vbcp fb} ""

    # LOADS
    pair xmp pmos 11.25 1.5 2 ABBA {fa ibias2 vdd} {fb ibias2 vdd} vdd

    # BIAS, RIGHT
    device xmpr1 pmos 4.5 1.5 1 vbn ibias2 vdd vdd
    device xmpb pmos 9 1.5 1 ibias2 ibias2 vdd vdd
    device xmpr2 pmos 4.5 1.5 1 vbcn ibias2 vdd vdd
}

# name w top bottom, left to right
set ota2_capacitors {
    xcc1 12 outp vss
    xcsp 6 outp cmc
    xcap 6 xap yap
    xcbp 6 xbp ybp
    xcbn 6 xbn ybn
    xcan 6 xan yan
    xcsn 6 outn cmc
    xcc2 12 outn vss
}
