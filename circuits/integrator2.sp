.include ota2.sp

.subckt integrator2 vdd vss vref inp inn ibias2 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb

* OTA
xota vdd vss vref ibias2 gp gn outp outn p1 p1b p2 p2b ota2

* SAMPLING CAPACITORS
xcsp topp bp cap_cmim w=3u l=3u m=10
xcsn topn bn cap_cmim w=3u l=3u m=10

* DAC HALVES
xcdpa topp dpa cap_cmim w=3u l=3u m=3
xcdpb topp dpb cap_cmim w=3u l=3u m=3
xcdna topn dna cap_cmim w=3u l=3u m=3
xcdnb topn dnb cap_cmim w=3u l=3u m=3

* INTEGRATING CAPACITORS
xcip gn outp cap_cmim w=3u l=3u m=20
xcin gp outn cap_cmim w=3u l=3u m=20

* SAMPLING SWITCHES
xm1 bp p1d inp vss sg13_hv_nmos w=1u l=0.45u     $ y1 swings 0.9 to 2.1 V, so transmission gates
xm2 bp p1db inp vdd sg13_hv_pmos w=2u l=0.45u
xm3 bn p1d inn vss sg13_hv_nmos w=1u l=0.45u
xm4 bn p1db inn vdd sg13_hv_pmos w=2u l=0.45u

* BOTTOM-PLATE SHORT
xm5 bp p2d bn vss sg13_hv_nmos w=1u l=0.45u      $ settles at the y1 common mode, right at the NMOS limit
xm6 bp p2db bn vdd sg13_hv_pmos w=2u l=0.45u

* TOP-PLATE SWITCHES
xm7 topp p1 vref vss sg13_hv_nmos w=1u l=0.45u   $ 220 fF top plate
xm8 topn p1 vref vss sg13_hv_nmos w=1u l=0.45u
xm9 topp p2 gn vss sg13_hv_nmos w=1u l=0.45u
xm10 topn p2 gp vss sg13_hv_nmos w=1u l=0.45u

* DAC SWITCHES P SIDE
xm11 dpa p1d vref vss sg13_hv_nmos w=1u l=0.45u  $ 42 fF half
xm12 dpa bit vref vss sg13_hv_nmos w=1u l=0.45u
xm13 dpb p1d vss vss sg13_hv_nmos w=1u l=0.45u
xm14 dpb bitb vss vss sg13_hv_nmos w=1u l=0.45u
xm15 dpa p2d dpb vss sg13_hv_nmos w=1u l=0.45u

* DAC SWITCHES N SIDE
xm16 dna p1d vref vss sg13_hv_nmos w=1u l=0.45u
xm17 dna bitb vref vss sg13_hv_nmos w=1u l=0.45u
xm18 dnb p1d vss vss sg13_hv_nmos w=1u l=0.45u
xm19 dnb bit vss vss sg13_hv_nmos w=1u l=0.45u
xm20 dna p2d dnb vss sg13_hv_nmos w=1u l=0.45u

* RESET
xm21 gn p1r outp vss sg13_hv_nmos w=1u l=0.45u   $ 280 fF Ci, output up to 2.1 V
xm22 gn p1rb outp vdd sg13_hv_pmos w=2u l=0.45u
xm23 gp p1r outn vss sg13_hv_nmos w=1u l=0.45u
xm24 gp p1rb outn vdd sg13_hv_pmos w=2u l=0.45u

* ESTIMATED WIRE LOADS
* Short runs inside a 72-unit array.
cw_topp topp vss 10f
cw_topn topn vss 10f
cw_gp gp vss 5f
cw_gn gn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_bp bp vss 5f
cw_bn bn vss 5f

.ends integrator2
