.include ota1.sp

.subckt integrator1 vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb

* OTA
* The P branch and Ci from outp meet at the inverting input (gn).
xota vdd vss vref ibias1 gp gn outp outn p1 p1b p2 p2b ota1

* INPUT BRANCHES
* One instance a unit, since copies made with m share one mismatch draw.
* Cs1 P, 30 units on vin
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
xcsp_11 topp bp cap_cmim w=3u l=3u
xcsp_12 topp bp cap_cmim w=3u l=3u
xcsp_13 topp bp cap_cmim w=3u l=3u
xcsp_14 topp bp cap_cmim w=3u l=3u
xcsp_15 topp bp cap_cmim w=3u l=3u
xcsp_16 topp bp cap_cmim w=3u l=3u
xcsp_17 topp bp cap_cmim w=3u l=3u
xcsp_18 topp bp cap_cmim w=3u l=3u
xcsp_19 topp bp cap_cmim w=3u l=3u
xcsp_20 topp bp cap_cmim w=3u l=3u
xcsp_21 topp bp cap_cmim w=3u l=3u
xcsp_22 topp bp cap_cmim w=3u l=3u
xcsp_23 topp bp cap_cmim w=3u l=3u
xcsp_24 topp bp cap_cmim w=3u l=3u
xcsp_25 topp bp cap_cmim w=3u l=3u
xcsp_26 topp bp cap_cmim w=3u l=3u
xcsp_27 topp bp cap_cmim w=3u l=3u
xcsp_28 topp bp cap_cmim w=3u l=3u
xcsp_29 topp bp cap_cmim w=3u l=3u
xcsp_30 topp bp cap_cmim w=3u l=3u
* Cs1 N, 17 units on vref
xcsr_1 topn bnr cap_cmim w=3u l=3u
xcsr_2 topn bnr cap_cmim w=3u l=3u
xcsr_3 topn bnr cap_cmim w=3u l=3u
xcsr_4 topn bnr cap_cmim w=3u l=3u
xcsr_5 topn bnr cap_cmim w=3u l=3u
xcsr_6 topn bnr cap_cmim w=3u l=3u
xcsr_7 topn bnr cap_cmim w=3u l=3u
xcsr_8 topn bnr cap_cmim w=3u l=3u
xcsr_9 topn bnr cap_cmim w=3u l=3u
xcsr_10 topn bnr cap_cmim w=3u l=3u
xcsr_11 topn bnr cap_cmim w=3u l=3u
xcsr_12 topn bnr cap_cmim w=3u l=3u
xcsr_13 topn bnr cap_cmim w=3u l=3u
xcsr_14 topn bnr cap_cmim w=3u l=3u
xcsr_15 topn bnr cap_cmim w=3u l=3u
xcsr_16 topn bnr cap_cmim w=3u l=3u
xcsr_17 topn bnr cap_cmim w=3u l=3u
* Cs1 N, 13 units on vss
* 17:13 holds the charge of 0.85 V on 30 units.
xcsg_1 topn bng cap_cmim w=3u l=3u
xcsg_2 topn bng cap_cmim w=3u l=3u
xcsg_3 topn bng cap_cmim w=3u l=3u
xcsg_4 topn bng cap_cmim w=3u l=3u
xcsg_5 topn bng cap_cmim w=3u l=3u
xcsg_6 topn bng cap_cmim w=3u l=3u
xcsg_7 topn bng cap_cmim w=3u l=3u
xcsg_8 topn bng cap_cmim w=3u l=3u
xcsg_9 topn bng cap_cmim w=3u l=3u
xcsg_10 topn bng cap_cmim w=3u l=3u
xcsg_11 topn bng cap_cmim w=3u l=3u
xcsg_12 topn bng cap_cmim w=3u l=3u
xcsg_13 topn bng cap_cmim w=3u l=3u

* DAC HALVES
* Cd1 P, half a
xcdpa_1 topp dpa cap_cmim w=3u l=3u
xcdpa_2 topp dpa cap_cmim w=3u l=3u
xcdpa_3 topp dpa cap_cmim w=3u l=3u
xcdpa_4 topp dpa cap_cmim w=3u l=3u
xcdpa_5 topp dpa cap_cmim w=3u l=3u
xcdpa_6 topp dpa cap_cmim w=3u l=3u
xcdpa_7 topp dpa cap_cmim w=3u l=3u
xcdpa_8 topp dpa cap_cmim w=3u l=3u
xcdpa_9 topp dpa cap_cmim w=3u l=3u
xcdpa_10 topp dpa cap_cmim w=3u l=3u
xcdpa_11 topp dpa cap_cmim w=3u l=3u
xcdpa_12 topp dpa cap_cmim w=3u l=3u
xcdpa_13 topp dpa cap_cmim w=3u l=3u
xcdpa_14 topp dpa cap_cmim w=3u l=3u
xcdpa_15 topp dpa cap_cmim w=3u l=3u
* Cd1 P, half b
xcdpb_1 topp dpb cap_cmim w=3u l=3u
xcdpb_2 topp dpb cap_cmim w=3u l=3u
xcdpb_3 topp dpb cap_cmim w=3u l=3u
xcdpb_4 topp dpb cap_cmim w=3u l=3u
xcdpb_5 topp dpb cap_cmim w=3u l=3u
xcdpb_6 topp dpb cap_cmim w=3u l=3u
xcdpb_7 topp dpb cap_cmim w=3u l=3u
xcdpb_8 topp dpb cap_cmim w=3u l=3u
xcdpb_9 topp dpb cap_cmim w=3u l=3u
xcdpb_10 topp dpb cap_cmim w=3u l=3u
xcdpb_11 topp dpb cap_cmim w=3u l=3u
xcdpb_12 topp dpb cap_cmim w=3u l=3u
xcdpb_13 topp dpb cap_cmim w=3u l=3u
xcdpb_14 topp dpb cap_cmim w=3u l=3u
xcdpb_15 topp dpb cap_cmim w=3u l=3u
* Cd1 N, half a
xcdna_1 topn dna cap_cmim w=3u l=3u
xcdna_2 topn dna cap_cmim w=3u l=3u
xcdna_3 topn dna cap_cmim w=3u l=3u
xcdna_4 topn dna cap_cmim w=3u l=3u
xcdna_5 topn dna cap_cmim w=3u l=3u
xcdna_6 topn dna cap_cmim w=3u l=3u
xcdna_7 topn dna cap_cmim w=3u l=3u
xcdna_8 topn dna cap_cmim w=3u l=3u
xcdna_9 topn dna cap_cmim w=3u l=3u
xcdna_10 topn dna cap_cmim w=3u l=3u
xcdna_11 topn dna cap_cmim w=3u l=3u
xcdna_12 topn dna cap_cmim w=3u l=3u
xcdna_13 topn dna cap_cmim w=3u l=3u
xcdna_14 topn dna cap_cmim w=3u l=3u
xcdna_15 topn dna cap_cmim w=3u l=3u
* Cd1 N, half b
xcdnb_1 topn dnb cap_cmim w=3u l=3u
xcdnb_2 topn dnb cap_cmim w=3u l=3u
xcdnb_3 topn dnb cap_cmim w=3u l=3u
xcdnb_4 topn dnb cap_cmim w=3u l=3u
xcdnb_5 topn dnb cap_cmim w=3u l=3u
xcdnb_6 topn dnb cap_cmim w=3u l=3u
xcdnb_7 topn dnb cap_cmim w=3u l=3u
xcdnb_8 topn dnb cap_cmim w=3u l=3u
xcdnb_9 topn dnb cap_cmim w=3u l=3u
xcdnb_10 topn dnb cap_cmim w=3u l=3u
xcdnb_11 topn dnb cap_cmim w=3u l=3u
xcdnb_12 topn dnb cap_cmim w=3u l=3u
xcdnb_13 topn dnb cap_cmim w=3u l=3u
xcdnb_14 topn dnb cap_cmim w=3u l=3u
xcdnb_15 topn dnb cap_cmim w=3u l=3u

* INTEGRATING CAPACITORS
* Ci1 P, 100 units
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
xcip_21 gn outp cap_cmim w=3u l=3u
xcip_22 gn outp cap_cmim w=3u l=3u
xcip_23 gn outp cap_cmim w=3u l=3u
xcip_24 gn outp cap_cmim w=3u l=3u
xcip_25 gn outp cap_cmim w=3u l=3u
xcip_26 gn outp cap_cmim w=3u l=3u
xcip_27 gn outp cap_cmim w=3u l=3u
xcip_28 gn outp cap_cmim w=3u l=3u
xcip_29 gn outp cap_cmim w=3u l=3u
xcip_30 gn outp cap_cmim w=3u l=3u
xcip_31 gn outp cap_cmim w=3u l=3u
xcip_32 gn outp cap_cmim w=3u l=3u
xcip_33 gn outp cap_cmim w=3u l=3u
xcip_34 gn outp cap_cmim w=3u l=3u
xcip_35 gn outp cap_cmim w=3u l=3u
xcip_36 gn outp cap_cmim w=3u l=3u
xcip_37 gn outp cap_cmim w=3u l=3u
xcip_38 gn outp cap_cmim w=3u l=3u
xcip_39 gn outp cap_cmim w=3u l=3u
xcip_40 gn outp cap_cmim w=3u l=3u
xcip_41 gn outp cap_cmim w=3u l=3u
xcip_42 gn outp cap_cmim w=3u l=3u
xcip_43 gn outp cap_cmim w=3u l=3u
xcip_44 gn outp cap_cmim w=3u l=3u
xcip_45 gn outp cap_cmim w=3u l=3u
xcip_46 gn outp cap_cmim w=3u l=3u
xcip_47 gn outp cap_cmim w=3u l=3u
xcip_48 gn outp cap_cmim w=3u l=3u
xcip_49 gn outp cap_cmim w=3u l=3u
xcip_50 gn outp cap_cmim w=3u l=3u
xcip_51 gn outp cap_cmim w=3u l=3u
xcip_52 gn outp cap_cmim w=3u l=3u
xcip_53 gn outp cap_cmim w=3u l=3u
xcip_54 gn outp cap_cmim w=3u l=3u
xcip_55 gn outp cap_cmim w=3u l=3u
xcip_56 gn outp cap_cmim w=3u l=3u
xcip_57 gn outp cap_cmim w=3u l=3u
xcip_58 gn outp cap_cmim w=3u l=3u
xcip_59 gn outp cap_cmim w=3u l=3u
xcip_60 gn outp cap_cmim w=3u l=3u
xcip_61 gn outp cap_cmim w=3u l=3u
xcip_62 gn outp cap_cmim w=3u l=3u
xcip_63 gn outp cap_cmim w=3u l=3u
xcip_64 gn outp cap_cmim w=3u l=3u
xcip_65 gn outp cap_cmim w=3u l=3u
xcip_66 gn outp cap_cmim w=3u l=3u
xcip_67 gn outp cap_cmim w=3u l=3u
xcip_68 gn outp cap_cmim w=3u l=3u
xcip_69 gn outp cap_cmim w=3u l=3u
xcip_70 gn outp cap_cmim w=3u l=3u
xcip_71 gn outp cap_cmim w=3u l=3u
xcip_72 gn outp cap_cmim w=3u l=3u
xcip_73 gn outp cap_cmim w=3u l=3u
xcip_74 gn outp cap_cmim w=3u l=3u
xcip_75 gn outp cap_cmim w=3u l=3u
xcip_76 gn outp cap_cmim w=3u l=3u
xcip_77 gn outp cap_cmim w=3u l=3u
xcip_78 gn outp cap_cmim w=3u l=3u
xcip_79 gn outp cap_cmim w=3u l=3u
xcip_80 gn outp cap_cmim w=3u l=3u
xcip_81 gn outp cap_cmim w=3u l=3u
xcip_82 gn outp cap_cmim w=3u l=3u
xcip_83 gn outp cap_cmim w=3u l=3u
xcip_84 gn outp cap_cmim w=3u l=3u
xcip_85 gn outp cap_cmim w=3u l=3u
xcip_86 gn outp cap_cmim w=3u l=3u
xcip_87 gn outp cap_cmim w=3u l=3u
xcip_88 gn outp cap_cmim w=3u l=3u
xcip_89 gn outp cap_cmim w=3u l=3u
xcip_90 gn outp cap_cmim w=3u l=3u
xcip_91 gn outp cap_cmim w=3u l=3u
xcip_92 gn outp cap_cmim w=3u l=3u
xcip_93 gn outp cap_cmim w=3u l=3u
xcip_94 gn outp cap_cmim w=3u l=3u
xcip_95 gn outp cap_cmim w=3u l=3u
xcip_96 gn outp cap_cmim w=3u l=3u
xcip_97 gn outp cap_cmim w=3u l=3u
xcip_98 gn outp cap_cmim w=3u l=3u
xcip_99 gn outp cap_cmim w=3u l=3u
xcip_100 gn outp cap_cmim w=3u l=3u
* Ci1 N, 100 units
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
xcin_21 gp outn cap_cmim w=3u l=3u
xcin_22 gp outn cap_cmim w=3u l=3u
xcin_23 gp outn cap_cmim w=3u l=3u
xcin_24 gp outn cap_cmim w=3u l=3u
xcin_25 gp outn cap_cmim w=3u l=3u
xcin_26 gp outn cap_cmim w=3u l=3u
xcin_27 gp outn cap_cmim w=3u l=3u
xcin_28 gp outn cap_cmim w=3u l=3u
xcin_29 gp outn cap_cmim w=3u l=3u
xcin_30 gp outn cap_cmim w=3u l=3u
xcin_31 gp outn cap_cmim w=3u l=3u
xcin_32 gp outn cap_cmim w=3u l=3u
xcin_33 gp outn cap_cmim w=3u l=3u
xcin_34 gp outn cap_cmim w=3u l=3u
xcin_35 gp outn cap_cmim w=3u l=3u
xcin_36 gp outn cap_cmim w=3u l=3u
xcin_37 gp outn cap_cmim w=3u l=3u
xcin_38 gp outn cap_cmim w=3u l=3u
xcin_39 gp outn cap_cmim w=3u l=3u
xcin_40 gp outn cap_cmim w=3u l=3u
xcin_41 gp outn cap_cmim w=3u l=3u
xcin_42 gp outn cap_cmim w=3u l=3u
xcin_43 gp outn cap_cmim w=3u l=3u
xcin_44 gp outn cap_cmim w=3u l=3u
xcin_45 gp outn cap_cmim w=3u l=3u
xcin_46 gp outn cap_cmim w=3u l=3u
xcin_47 gp outn cap_cmim w=3u l=3u
xcin_48 gp outn cap_cmim w=3u l=3u
xcin_49 gp outn cap_cmim w=3u l=3u
xcin_50 gp outn cap_cmim w=3u l=3u
xcin_51 gp outn cap_cmim w=3u l=3u
xcin_52 gp outn cap_cmim w=3u l=3u
xcin_53 gp outn cap_cmim w=3u l=3u
xcin_54 gp outn cap_cmim w=3u l=3u
xcin_55 gp outn cap_cmim w=3u l=3u
xcin_56 gp outn cap_cmim w=3u l=3u
xcin_57 gp outn cap_cmim w=3u l=3u
xcin_58 gp outn cap_cmim w=3u l=3u
xcin_59 gp outn cap_cmim w=3u l=3u
xcin_60 gp outn cap_cmim w=3u l=3u
xcin_61 gp outn cap_cmim w=3u l=3u
xcin_62 gp outn cap_cmim w=3u l=3u
xcin_63 gp outn cap_cmim w=3u l=3u
xcin_64 gp outn cap_cmim w=3u l=3u
xcin_65 gp outn cap_cmim w=3u l=3u
xcin_66 gp outn cap_cmim w=3u l=3u
xcin_67 gp outn cap_cmim w=3u l=3u
xcin_68 gp outn cap_cmim w=3u l=3u
xcin_69 gp outn cap_cmim w=3u l=3u
xcin_70 gp outn cap_cmim w=3u l=3u
xcin_71 gp outn cap_cmim w=3u l=3u
xcin_72 gp outn cap_cmim w=3u l=3u
xcin_73 gp outn cap_cmim w=3u l=3u
xcin_74 gp outn cap_cmim w=3u l=3u
xcin_75 gp outn cap_cmim w=3u l=3u
xcin_76 gp outn cap_cmim w=3u l=3u
xcin_77 gp outn cap_cmim w=3u l=3u
xcin_78 gp outn cap_cmim w=3u l=3u
xcin_79 gp outn cap_cmim w=3u l=3u
xcin_80 gp outn cap_cmim w=3u l=3u
xcin_81 gp outn cap_cmim w=3u l=3u
xcin_82 gp outn cap_cmim w=3u l=3u
xcin_83 gp outn cap_cmim w=3u l=3u
xcin_84 gp outn cap_cmim w=3u l=3u
xcin_85 gp outn cap_cmim w=3u l=3u
xcin_86 gp outn cap_cmim w=3u l=3u
xcin_87 gp outn cap_cmim w=3u l=3u
xcin_88 gp outn cap_cmim w=3u l=3u
xcin_89 gp outn cap_cmim w=3u l=3u
xcin_90 gp outn cap_cmim w=3u l=3u
xcin_91 gp outn cap_cmim w=3u l=3u
xcin_92 gp outn cap_cmim w=3u l=3u
xcin_93 gp outn cap_cmim w=3u l=3u
xcin_94 gp outn cap_cmim w=3u l=3u
xcin_95 gp outn cap_cmim w=3u l=3u
xcin_96 gp outn cap_cmim w=3u l=3u
xcin_97 gp outn cap_cmim w=3u l=3u
xcin_98 gp outn cap_cmim w=3u l=3u
xcin_99 gp outn cap_cmim w=3u l=3u
xcin_100 gp outn cap_cmim w=3u l=3u

* SAMPLING SWITCHES
xm1 bp p1d vin vss sg13_hv_nmos w=4u l=0.45u     $ 1 kOhm up to 1.5 V at slow, 420 fF settles in a few ns
xm2 bnr p1d vref vss sg13_hv_nmos w=2u l=0.45u   $ 240 fF group
xm3 bng p1d vss vss sg13_hv_nmos w=2u l=0.45u    $ 180 fF group, low node so small

* BOTTOM-PLATE SHORT
xm4 bp p2d bnr vss sg13_hv_nmos w=4u l=0.45u     $ node near 0.5 to 1.2 V, carries the whole input charge
xm5 bp p2d bng vss sg13_hv_nmos w=4u l=0.45u

* TOP-PLATE SWITCHES
xm6 topp p1 vref vss sg13_hv_nmos w=4u l=0.45u   $ 840 fF to vref, small so injection stays common mode
xm7 topn p1 vref vss sg13_hv_nmos w=4u l=0.45u
xm8 topp p2 gn vss sg13_hv_nmos w=4u l=0.45u     $ 1 kOhm in the loop, far above the OTA bandwidth
xm9 topn p2 gp vss sg13_hv_nmos w=4u l=0.45u

* DAC SWITCHES P SIDE
* Half a stays on vref and half b on vss through p1d. In p2 the halves are shorted, and bit (or bitb)
* pulls the pair to its rail. The bit switches may conduct in p1 too, where they only repeat p1d.
xm10 dpa p1d vref vss sg13_hv_nmos w=2u l=0.45u  $ 210 fF half
xm11 dpa bit vref vss sg13_hv_nmos w=2u l=0.45u
xm12 dpb p1d vss vss sg13_hv_nmos w=2u l=0.45u
xm13 dpb bitb vss vss sg13_hv_nmos w=2u l=0.45u
xm14 dpa p2d dpb vss sg13_hv_nmos w=2u l=0.45u

* DAC SWITCHES N SIDE
xm15 dna p1d vref vss sg13_hv_nmos w=2u l=0.45u
xm16 dna bitb vref vss sg13_hv_nmos w=2u l=0.45u
xm17 dnb p1d vss vss sg13_hv_nmos w=2u l=0.45u
xm18 dnb bit vss vss sg13_hv_nmos w=2u l=0.45u
xm19 dna p2d dnb vss sg13_hv_nmos w=2u l=0.45u

* RESET
xm20 gn p1r outp vss sg13_hv_nmos w=2u l=0.45u   $ output reaches 2.1 V, so a transmission gate
xm21 gn p1rb outp vdd sg13_hv_pmos w=4u l=0.45u
xm22 gp p1r outn vss sg13_hv_nmos w=2u l=0.45u
xm23 gp p1rb outn vdd sg13_hv_pmos w=4u l=0.45u

.ends integrator1
