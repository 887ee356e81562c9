.include ota1.sp

.subckt integrator1 vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb

* OTA
* The P branch and Ci from outp meet at the inverting input (gn).
xota vdd vss vref ibias1 gp gn outp outn p1 p1b p2 p2b ota1

* INPUT BRANCHES
xcsp topp bp cap_cmim w=3u l=3u m=30      $ Cs1 P, samples vin
xcsr topn bnr cap_cmim w=3u l=3u m=17     $ Cs1 N, samples vref
xcsg topn bng cap_cmim w=3u l=3u m=13     $ Cs1 N, samples vss, 17:13 holds 0.85 V on 30 units

* DAC HALVES
xcdpa topp dpa cap_cmim w=3u l=3u m=15
xcdpb topp dpb cap_cmim w=3u l=3u m=15
xcdna topn dna cap_cmim w=3u l=3u m=15
xcdnb topn dnb cap_cmim w=3u l=3u m=15

* INTEGRATING CAPACITORS
xcip gn outp cap_cmim w=3u l=3u m=100
xcin gp outn cap_cmim w=3u l=3u m=100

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

* ESTIMATED WIRE LOADS
* Top plates and Ci run across the 320-unit array, bottom plates leave it to the switch row.
cw_topp topp vss 20f
cw_topn topn vss 20f
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_bp bp vss 10f
cw_bnr bnr vss 10f
cw_bng bng vss 10f
cw_dpa dpa vss 5f
cw_dpb dpb vss 5f
cw_dna dna vss 5f
cw_dnb dnb vss 5f

.ends integrator1
