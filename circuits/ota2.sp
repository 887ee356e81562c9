* CORE
.subckt ota2_core vdd vss vref ibias inp inn outp outn cmc vbn

* BIAS
xmpb ibias ibias vdd vdd sg13_hv_pmos w=9u l=1.5u  $ 10 uA from the bias block
xmpr1 vbt ibias vdd vdd sg13_hv_pmos w=4.5u l=1.5u  $ 5 uA bias branches
xmnr vbt vbcn nr vss sg13_hv_nmos w=1.2u l=1u  $ cascoded diode, so the tail copies at its own Vds
xmnrb nr vbt vss vss sg13_hv_nmos w=3u l=2u
xmpr2 vbcn ibias vdd vdd sg13_hv_pmos w=4.5u l=1.5u
xmncb vbcn vbcn vss vss sg13_hv_nmos w=0.5u l=3u
xmnr3 vbcp vbt vss vss sg13_hv_nmos w=3u l=2u
xmpcb vbcp vbcp vdd vdd sg13_hv_pmos w=1u l=2u

* INPUT PAIR
xmt tail vbt vss vss sg13_hv_nmos w=30u l=2u  $ 50 uA
xm1 fa inp tail vss sg13_hv_nmos w=25u l=1u ng=5
xm2 fb inn tail vss sg13_hv_nmos w=25u l=1u ng=5

* FOLDED CASCODE
xmp1 fa ibias vdd vdd sg13_hv_pmos w=45u l=1.5u ng=3  $ 50 uA
xmp2 fb ibias vdd vdd sg13_hv_pmos w=45u l=1.5u ng=3
xmpc1 outn vbcp fa vdd sg13_hv_pmos w=30u l=1u ng=3
xmpc2 outp vbcp fb vdd sg13_hv_pmos w=30u l=1u ng=3
xmnc1 outn vbcn sa vss sg13_hv_nmos w=12u l=1u ng=2
xmnc2 outp vbcn sb vss sg13_hv_nmos w=12u l=1u ng=2
xmn1 sa cmc vss vss sg13_hv_nmos w=15u l=2u ng=2  $ 25 uA, gate driven by the CMFB
xmn2 sb cmc vss vss sg13_hv_nmos w=15u l=2u ng=2

* CMFB REFERENCE
* Two fifths of one half of the core, its input at vref and its sink a diode through its cascode,
* so vbn is the gate voltage at which the sinks carry the load current less half the tail's at
* their own Vds. The banks refresh to it, so the output common mode settles at vref. The sink
* copy is a little narrow, which leaves vbn about 3 mV over the sinks' gate to centre the charge
* that the y switches leave in the 6 um banks (-2 mV at slow to +9 mV at fast).
xmrl fr ibias vdd vdd sg13_hv_pmos w=18u l=1.5u  $ two fifths of xmp1
xmrpc vbn vbcp fr vdd sg13_hv_pmos w=12u l=1u  $ two fifths of xmpc1
xmri fr vref tr vss sg13_hv_nmos w=10u l=1u  $ two fifths of xm1
xmrt tr vbt vss vss sg13_hv_nmos w=6u l=2u  $ a fifth of xmt
xmrnc vbn vbcn sr vss sg13_hv_nmos w=4.8u l=1u  $ two fifths of xmnc1
xmrs sr vbn vss vss sg13_hv_nmos w=6u l=2u  $ two fifths of xmn1

* COMPENSATION
xcc1 outp vss cap_cmim w=12u l=12u  $ 0.22 pF, margin for wiring
xcc2 outn vss cap_cmim w=12u l=12u  $ 0.22 pF, margin for wiring
.ends ota2_core

* SWITCHED-CAPACITOR CMFB
.subckt ota2_cmfb vdd vss vref vbn outp outn cmc p1 p1b p2 p2b
xcsp outp cmc cap_cmim w=8.5u l=8.5u  $ as OTA1's, so the y switches' charge moves the common mode half as far
xcsn outn cmc cap_cmim w=8.5u l=8.5u

* bank a: refreshed in p1, on the outputs in p2
xcap xap yap cap_cmim w=8.5u l=8.5u
xcan xan yan cap_cmim w=8.5u l=8.5u
xsa1 xap vref p1 p1b vdd vss ota2_tg
xsa2 xan vref p1 p1b vdd vss ota2_tg
xsa3 yap vbn p1 vss ota2_ns
xsa4 yan vbn p1 vss ota2_ns
xsa5 xap outp p2 p2b vdd vss ota2_tg
xsa6 xan outn p2 p2b vdd vss ota2_tg
xsa7 yap cmc p2 vss ota2_ns
xsa8 yan cmc p2 vss ota2_ns

* bank b: refreshed in p2, on the outputs in p1
xcbp xbp ybp cap_cmim w=8.5u l=8.5u
xcbn xbn ybn cap_cmim w=8.5u l=8.5u
xsb1 xbp vref p2 p2b vdd vss ota2_tg
xsb2 xbn vref p2 p2b vdd vss ota2_tg
xsb3 ybp vbn p2 vss ota2_ns
xsb4 ybn vbn p2 vss ota2_ns
xsb5 xbp outp p1 p1b vdd vss ota2_tg
xsb6 xbn outn p1 p1b vdd vss ota2_tg
xsb7 ybp cmc p1 vss ota2_ns
xsb8 ybn cmc p1 vss ota2_ns

* START CLAMP
xmcl cmc cmc vbn vss sg13_hv_nmos w=2u l=1u  $ as in OTA1
.ends ota2_cmfb

* SWITCHES
.subckt ota2_tg a b on onb vdd vss
xn a on b vss sg13_hv_nmos w=1u l=0.5u
xp a onb b vdd sg13_hv_pmos w=2u l=0.5u
.ends ota2_tg

.subckt ota2_ns a b on vss
xn a on b vss sg13_hv_nmos w=0.45u l=0.45u  $ small, since its channel charge stays on the bank
.ends ota2_ns

* OTA
.subckt ota2 vdd vss vref ibias inp inn outp outn p1 p1b p2 p2b
xcore vdd vss vref ibias inp inn outp outn cmc vbn ota2_core
xcmfb vdd vss vref vbn outp outn cmc p1 p1b p2 p2b ota2_cmfb
.ends ota2
