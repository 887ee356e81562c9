# The P side stands left of the axis and the N side right of it. The top-plate and reset
# switches sit at the centre under the gutter of the array, set apart from the others, since
# 0.13 fF from p2d to one top plate alone gave 1 mV of offset.
proc integrator1_switches {} {
    # DAC P SIDE
    device xm10 nmos 2 0.45 1 dpa p1d vref vss
    device xm11 nmos 2 0.45 1 dpa bit vref vss
    device xm14 nmos 2 0.45 1 dpa p2d dpb vss
    device xm12 nmos 2 0.45 1 dpb p1d vss vss
    device xm13 nmos 2 0.45 1 dpb bitb vss vss

    # SAMPLING P AND BOTTOM-PLATE SHORT
    space 4.2
    device xm1 nmos 4 0.45 1 bp p1d vin vss
    device xm4 nmos 4 0.45 1 bp p2d bnr vss

    # RESET AND TOP PLATE
    space 6
    device xm20 nmos 2 0.45 1 gn p1r outp vss
    device xm21 pmos 4 0.45 1 gn p1rb outp vdd
    device xm6 nmos 4 0.45 1 topp p1 vref vss
    device xm8 nmos 4 0.45 1 topp p2 gn vss
    device xm9 nmos 4 0.45 1 topn p2 gp vss
    device xm7 nmos 4 0.45 1 topn p1 vref vss
    device xm23 pmos 4 0.45 1 gp p1rb outn vdd
    device xm22 nmos 2 0.45 1 gp p1r outn vss
    space 6

    # BOTTOM-PLATE SHORT AND SAMPLING N
    device xm5 nmos 4 0.45 1 bp p2d bng vss
    device xm2 nmos 2 0.45 1 bnr p1d vref vss
    device xm3 nmos 2 0.45 1 bng p1d vss vss

    # DAC N SIDE
    device xm18 nmos 2 0.45 1 dnb bit vss vss
    device xm17 nmos 2 0.45 1 dnb p1d vss vss
    device xm19 nmos 2 0.45 1 dna p2d dnb vss
    device xm16 nmos 2 0.45 1 dna bitb vref vss
    device xm15 nmos 2 0.45 1 dna p1d vref vss
}

# Integrator2 samples y1, which swings to 2.1 V, so its sampling and short switches are
# transmission gates.
proc integrator2_switches {} {
    # DAC P SIDE
    device xm11 nmos 1 0.45 1 dpa p1d vref vss
    device xm12 nmos 1 0.45 1 dpa bit vref vss
    device xm15 nmos 1 0.45 1 dpa p2d dpb vss
    device xm13 nmos 1 0.45 1 dpb p1d vss vss
    device xm14 nmos 1 0.45 1 dpb bitb vss vss

    # SAMPLING P
    device xm1 nmos 1 0.45 1 bp p1d inp vss
    device xm2 pmos 2 0.45 1 bp p1db inp vdd

    # RESET AND TOP PLATE
    space 3
    device xm21 nmos 1 0.45 1 gn p1r outp vss
    device xm22 pmos 2 0.45 1 gn p1rb outp vdd
    device xm7 nmos 1 0.45 1 topp p1 vref vss
    device xm9 nmos 1 0.45 1 topp p2 gn vss
    device xm10 nmos 1 0.45 1 topn p2 gp vss
    device xm8 nmos 1 0.45 1 topn p1 vref vss
    device xm24 pmos 2 0.45 1 gp p1rb outn vdd
    device xm23 nmos 1 0.45 1 gp p1r outn vss
    space 3

    # BOTTOM-PLATE SHORT AND SAMPLING N
    device xm5 nmos 1 0.45 1 bp p2d bn vss
    device xm6 pmos 2 0.45 1 bp p2db bn vdd
    device xm4 pmos 2 0.45 1 bn p1db inn vdd
    device xm3 nmos 1 0.45 1 bn p1d inn vss

    # DAC N SIDE
    device xm19 nmos 1 0.45 1 dnb bit vss vss
    device xm18 nmos 1 0.45 1 dnb p1d vss vss
    device xm20 nmos 1 0.45 1 dna p2d dnb vss
    device xm17 nmos 1 0.45 1 dna bitb vref vss
    device xm16 nmos 1 0.45 1 dna p1d vref vss
}
