* CORE
.subckt ota1_core vdd vss ibias inp inn outp outn cmc vbn

* BIAS
xmpb ibias ibias vdd vdd sg13_hv_pmos w=18u l=3u  $ 10 uA from the bias block
xmpr1 vbn ibias vdd vdd sg13_hv_pmos w=18u l=3u
xmnr vbn vbcn nr vss sg13_hv_nmos w=2.4u l=1u  $ cascoded diode, so the sinks copy at their own Vds
xmnrb nr vbn vss vss sg13_hv_nmos w=11.85u l=4u  $ 1.25 % under a fifth of the sinks, for the l=2u tail
xmpr2 vbcn ibias vdd vdd sg13_hv_pmos w=18u l=3u
xmncb vbcn vbcn vss vss sg13_hv_nmos w=1u l=3u
xmnr3 vbcp vbn vss vss sg13_hv_nmos w=6u l=2u
xmpcb vbcp vbcp vdd vdd sg13_hv_pmos w=2u l=2u

* INPUT PAIR
xmt tail vbn vss vss sg13_hv_nmos w=60u l=2u  $ 100 uA
xm1 fa inp tail vss sg13_hv_nmos w=100u l=1u ng=10  $ 100 um2 for offset
xm2 fb inn tail vss sg13_hv_nmos w=100u l=1u ng=10

* FOLDED CASCODE
xmp1 fa ibias vdd vdd sg13_hv_pmos w=180u l=3u ng=12  $ 100 uA, long for offset
xmp2 fb ibias vdd vdd sg13_hv_pmos w=180u l=3u ng=12
xmpc1 outn vbcp fa vdd sg13_hv_pmos w=60u l=1u ng=6
xmpc2 outp vbcp fb vdd sg13_hv_pmos w=60u l=1u ng=6
xmnc1 outn vbcn sa vss sg13_hv_nmos w=24u l=1u ng=4
xmnc2 outp vbcn sb vss sg13_hv_nmos w=24u l=1u ng=4
xmn1 sa cmc vss vss sg13_hv_nmos w=60u l=4u ng=6  $ 50 uA, gate driven by the CMFB, long for offset
xmn2 sb cmc vss vss sg13_hv_nmos w=60u l=4u ng=6

* COMPENSATION
xcc1 outp vss cap_cmim w=25u l=25u  $ 0.22 pF, margin for wiring
xcc2 outn vss cap_cmim w=25u l=25u  $ 0.22 pF, margin for wiring
.ends ota1_core

* SWITCHED-CAPACITOR CMFB
.subckt ota1_cmfb vdd vss vref vbn outp outn cmc p1 p1b p2 p2b
xcsp outp cmc cap_cmim w=8.5u l=8.5u
xcsn outn cmc cap_cmim w=8.5u l=8.5u

* bank a: refreshed in p1, on the outputs in p2
xcap xap yap cap_cmim w=8.5u l=8.5u
xcan xan yan cap_cmim w=8.5u l=8.5u
xsa1 xap vref p1 p1b vdd vss ota1_tg
xsa2 xan vref p1 p1b vdd vss ota1_tg
xsa3 yap vbn p1 vss ota1_ns
xsa4 yan vbn p1 vss ota1_ns
xsa5 xap outp p2 p2b vdd vss ota1_tg
xsa6 xan outn p2 p2b vdd vss ota1_tg
xsa7 yap cmc p2 vss ota1_ns
xsa8 yan cmc p2 vss ota1_ns

* bank b: refreshed in p2, on the outputs in p1
xcbp xbp ybp cap_cmim w=8.5u l=8.5u
xcbn xbn ybn cap_cmim w=8.5u l=8.5u
xsb1 xbp vref p2 p2b vdd vss ota1_tg
xsb2 xbn vref p2 p2b vdd vss ota1_tg
xsb3 ybp vbn p2 vss ota1_ns
xsb4 ybn vbn p2 vss ota1_ns
xsb5 xbp outp p1 p1b vdd vss ota1_tg
xsb6 xbn outn p1 p1b vdd vss ota1_tg
xsb7 ybp cmc p1 vss ota1_ns
xsb8 ybn cmc p1 vss ota1_ns

* START CLAMP
* Pulls cmc down to a threshold above vbn when the CMFB starts from the supply rail, where the
* sinks' gates in deep inversion would take 14 phases to walk down through the bank capacitors.
xmcl cmc cmc vbn vss sg13_hv_nmos w=2u l=1u  $ off in operation, cmc within mV of vbn
.ends ota1_cmfb

* SWITCHES
.subckt ota1_tg a b on onb vdd vss
xn a on b vss sg13_hv_nmos w=1u l=0.5u
xp a onb b vdd sg13_hv_pmos w=2u l=0.5u
.ends ota1_tg

.subckt ota1_ns a b on vss
xn a on b vss sg13_hv_nmos w=0.45u l=0.45u  $ small, since its channel charge stays on the bank
.ends ota1_ns

* OTA
.subckt ota1 vdd vss vref ibias inp inn outp outn p1 p1b p2 p2b
xcore vdd vss ibias inp inn outp outn cmc vbn ota1_core
xcmfb vdd vss vref vbn outp outn cmc p1 p1b p2 p2b ota1_cmfb
.ends ota1
