# Both OTAs are one folded cascode, drawn from a table of sizes a device: {w l nf}, with w the
# width of one finger. Matched pairs are split in two units each, placed A B B A, and the input
# pair and the mirrors sit between shorted dummy fingers. Each row is centred on the axis, and
# the groups beside the centre one are balanced by width.
proc ota_nmos {sizes} {
    # An OTA with a CMFB reference biases its tail from vbt and refreshes its banks from the
    # reference's vbn.
    set replica [dict exists $sizes reference_sink]
    set vbt [expr {$replica ? "vbt" : "vbn"}]

    # SINKS AND TAIL, LEFT
    pair xmn nmos {*}[dict get $sizes sink] ABBA {sa cmc vss} {sb cmc vss} vss
    device xmt_l nmos {*}[dict get $sizes tail] tail $vbt vss vss

    # INPUT PAIR
    pair xmi nmos {*}[dict get $sizes input] ABBA {fa gp tail} {fb gn tail} vss

    # TAIL AND CASCODES, RIGHT
    device xmt_r nmos {*}[dict get $sizes tail] tail $vbt vss vss
    pair xmnc nmos {*}[dict get $sizes cascode_n] ABBA {outn vbcn sa} {outp vbcn sb} ""

    # BIAS
    device xmnr nmos {*}[dict get $sizes mnr] $vbt vbcn nr vss
    device xmnrb nmos {*}[dict get $sizes mnrb] nr $vbt vss vss
    device xmncb nmos {*}[dict get $sizes mncb] vbcn vbcn vss vss
    device xmnr3 nmos {*}[dict get $sizes mnr3] vbcp $vbt vss vss

    # CMFB REFERENCE
    if {$replica} {
        device xmrt nmos {*}[dict get $sizes reference_tail] tr vbt vss vss
        device xmri nmos {*}[dict get $sizes reference_input] fr vref tr vss
        device xmrnc nmos {*}[dict get $sizes reference_cascode_n] vbn vbcn sr vss
        device xmrs nmos {*}[dict get $sizes reference_sink] sr vbn vss vss
    }
}

proc ota_pmos {sizes ibias} {
    # CMFB REFERENCE, CASCODES AND BIAS, LEFT
    set replica [dict exists $sizes reference_load]
    if {$replica} {
        device xmrl pmos {*}[dict get $sizes reference_load] fr $ibias vdd vdd
        device xmrpc pmos {*}[dict get $sizes reference_cascode_p] vbn vbcp fr vdd
    }
    device xmpcb pmos {*}[dict get $sizes mpcb] vbcp vbcp vdd vdd
    pair xmpc pmos {*}[dict get $sizes cascode_p] ABBA {outn vbcp fa} {outp vbcp fb} ""

    # LOADS
    pair xmp pmos {*}[dict get $sizes load] ABBA [list fa $ibias vdd] [list fb $ibias vdd] vdd

    # BIAS, RIGHT
    device xmpr1 pmos {*}[dict get $sizes mpr1] [expr {$replica ? "vbt" : "vbn"}] $ibias vdd vdd
    device xmpb pmos {*}[dict get $sizes mpb] $ibias $ibias vdd vdd
    device xmpr2 pmos {*}[dict get $sizes mpr2] vbcn $ibias vdd vdd
}

# inner nets of the OTA and their flattened names in the schematic
set ota_labels {
    vbn xota_vbn cmc xota_cmc
    vbcn xota_xcore_vbcn nr xota_xcore_nr vbcp xota_xcore_vbcp tail xota_xcore_tail
    fa xota_xcore_fa fb xota_xcore_fb sa xota_xcore_sa sb xota_xcore_sb
    xap xota_xcmfb_xap xan xota_xcmfb_xan yap xota_xcmfb_yap yan xota_xcmfb_yan
    xbp xota_xcmfb_xbp xbn xota_xcmfb_xbn ybp xota_xcmfb_ybp ybn xota_xcmfb_ybn
}
set reference_labels {vbt xota_xcore_vbt fr xota_xcore_fr tr xota_xcore_tr sr xota_xcore_sr}

# name w top bottom of the OTA's capacitors, left to right, from the sides of the compensation
# and of the CMFB capacitors
proc ota_capacitors {compensation cmfb} {
    return [list \
        xcc1 $compensation outp vss  xcsp $cmfb outp cmc  xcap $cmfb xap yap  xcbp $cmfb xbp ybp \
        xcbn $cmfb xbn ybn  xcan $cmfb xan yan  xcsn $cmfb outn cmc  xcc2 $compensation outn vss]
}
