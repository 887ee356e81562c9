.include ota2.sp

.subckt integrator2 vdd vss vref inp inn ibias2 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb

* OTA
xota vdd vss vref ibias2 gp gn outp outn p1 p1b p2 p2b ota2

* SAMPLING CAPACITORS
* Cs2 P, 10 units
xcsp_1 topp bp cap_cmim w=3u l=3u
xcsp_2 topp bp cap_cmim w=3u l=3u
xcsp_3 topp bp cap_cmim w=3u l=3u
xcsp_4 topp bp cap_cmim w=3u l=3u
xcsp_5 topp bp cap_cmim w=3u l=3u
xcsp_6 topp bp cap_cmim w=3u l=3u
xcsp_7 topp bp cap_cmim w=3u l=3u
xcsp_8 topp bp cap_cmim w=3u l=3u
xcsp_9 topp bp cap_cmim w=3u l=3u
xcsp_10 topp bp cap_cmim w=3u l=3u
* Cs2 N, 10 units
xcsn_1 topn bn cap_cmim w=3u l=3u
xcsn_2 topn bn cap_cmim w=3u l=3u
xcsn_3 topn bn cap_cmim w=3u l=3u
xcsn_4 topn bn cap_cmim w=3u l=3u
xcsn_5 topn bn cap_cmim w=3u l=3u
xcsn_6 topn bn cap_cmim w=3u l=3u
xcsn_7 topn bn cap_cmim w=3u l=3u
xcsn_8 topn bn cap_cmim w=3u l=3u
xcsn_9 topn bn cap_cmim w=3u l=3u
xcsn_10 topn bn cap_cmim w=3u l=3u

* DAC HALVES
* Cd2 P, half a
xcdpa_1 topp dpa cap_cmim w=3u l=3u
xcdpa_2 topp dpa cap_cmim w=3u l=3u
xcdpa_3 topp dpa cap_cmim w=3u l=3u
* Cd2 P, half b
xcdpb_1 topp dpb cap_cmim w=3u l=3u
xcdpb_2 topp dpb cap_cmim w=3u l=3u
xcdpb_3 topp dpb cap_cmim w=3u l=3u
* Cd2 N, half a
xcdna_1 topn dna cap_cmim w=3u l=3u
xcdna_2 topn dna cap_cmim w=3u l=3u
xcdna_3 topn dna cap_cmim w=3u l=3u
* Cd2 N, half b
xcdnb_1 topn dnb cap_cmim w=3u l=3u
xcdnb_2 topn dnb cap_cmim w=3u l=3u
xcdnb_3 topn dnb cap_cmim w=3u l=3u

* INTEGRATING CAPACITORS
* Ci2 P, 20 units
xcip_1 gn outp cap_cmim w=3u l=3u
xcip_2 gn outp cap_cmim w=3u l=3u
xcip_3 gn outp cap_cmim w=3u l=3u
xcip_4 gn outp cap_cmim w=3u l=3u
xcip_5 gn outp cap_cmim w=3u l=3u
xcip_6 gn outp cap_cmim w=3u l=3u
xcip_7 gn outp cap_cmim w=3u l=3u
xcip_8 gn outp cap_cmim w=3u l=3u
xcip_9 gn outp cap_cmim w=3u l=3u
xcip_10 gn outp cap_cmim w=3u l=3u
xcip_11 gn outp cap_cmim w=3u l=3u
xcip_12 gn outp cap_cmim w=3u l=3u
xcip_13 gn outp cap_cmim w=3u l=3u
xcip_14 gn outp cap_cmim w=3u l=3u
xcip_15 gn outp cap_cmim w=3u l=3u
xcip_16 gn outp cap_cmim w=3u l=3u
xcip_17 gn outp cap_cmim w=3u l=3u
xcip_18 gn outp cap_cmim w=3u l=3u
xcip_19 gn outp cap_cmim w=3u l=3u
xcip_20 gn outp cap_cmim w=3u l=3u
* Ci2 N, 20 units
xcin_1 gp outn cap_cmim w=3u l=3u
xcin_2 gp outn cap_cmim w=3u l=3u
xcin_3 gp outn cap_cmim w=3u l=3u
xcin_4 gp outn cap_cmim w=3u l=3u
xcin_5 gp outn cap_cmim w=3u l=3u
xcin_6 gp outn cap_cmim w=3u l=3u
xcin_7 gp outn cap_cmim w=3u l=3u
xcin_8 gp outn cap_cmim w=3u l=3u
xcin_9 gp outn cap_cmim w=3u l=3u
xcin_10 gp outn cap_cmim w=3u l=3u
xcin_11 gp outn cap_cmim w=3u l=3u
xcin_12 gp outn cap_cmim w=3u l=3u
xcin_13 gp outn cap_cmim w=3u l=3u
xcin_14 gp outn cap_cmim w=3u l=3u
xcin_15 gp outn cap_cmim w=3u l=3u
xcin_16 gp outn cap_cmim w=3u l=3u
xcin_17 gp outn cap_cmim w=3u l=3u
xcin_18 gp outn cap_cmim w=3u l=3u
xcin_19 gp outn cap_cmim w=3u l=3u
xcin_20 gp outn cap_cmim w=3u l=3u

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

.ends integrator2
