set here [file dirname [info script]]
source $here/wiring.tcl
source $here/capacitors.tcl
source $here/switches.tcl
source $here/ota.tcl
source $here/ota2.tcl
source $here/cmfb.tcl
source $here/floorplan.tcl

# ARRAY
# 60 units in 6 rows of 5 on each side: Ci2 P in the lower two rows on the left, Cs2 P above
# them, then Cs2 N and Ci2 N; the right side is the point image.
set array_rows 6
set half_columns 5
set row_tops {gn gn topp}
set bus_nets {gp topn topp gn}
set sample_plates {{bp bp bp bp bp}}
set sample_mirrors {{bn bn bn bn bn}}
set splits {}

# DAC UNITS
# The DAC halves stand beside the array above their switches rather than in it, since their
# ratio to Ci2 sets only the size of the residue. Inside the array their bottom-plate nets
# carried 64 to 69 fF of wiring against 47 fF of capacitor, all of it charged from VREF.
set dac_columns {{topp dpb 3} {topp dpa 3}}

# DEVICES
set switches integrator2_switches
set nmos ota2_nmos
set pmos ota2_pmos
set cmfb cmfb_switches
set ota_capacitors $ota2_capacitors

# CHANNELS
# In the order of integrator1's channels, but for p2 below p1 in channel C. The phase risers of
# the CMFB row all run up to the higher of the two tracks, so the order no longer moves OTA2's
# common mode (0.1 mV between the two). A vss spine keeps the spine of vbn, the weak node of
# OTA2's CMFB reference, away from the p1 spine.
set slots(S) {{dpa dna} {} {dpb dnb} {} outp outn p1d p1db p2d p2db p1r p1rb p1 p2 bit bitb {} {inp inn} {} bp {} bn {}
              vss {} topp {} topn {} vref {} gn {} gp {} vdd}
set slots(O) {vdd ibias2 fa vbcp fb outp vbn outn tail sa cmc sb nr vbcn vbt fr tr sr vref {} gn {} gp {} vss}
set slots(C) {vss p2 p2b p1 p1b vdd vref {xap xan} {yap yan} {xbp xbn} {ybp ybn} vbn cmc {outp outn}}
set spines {outp -70.0 vss -71.2 gn -72.4 vref -73.6 p1 -74.8 vss -76.0 vbn -77.2 vref 73.6
            outn 70.0 vdd 71.2 gp 72.4 p2 74.8 vss 76.0 cmc 77.2}
set pairs {topp topn gn gp fa fb sa sb outp outn yap yan ybp ybn dpa dna dpb dnb
           xap xan xbp xbn bit bitb inp inn}

set ports {vdd vss vref inp inn ibias2 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb}
set labels [concat {gp gp gn gn topp topp topn topn bp bp bn bn dpa dpa dpb dpb dna dna dnb dnb} $ota_labels $reference_labels]

draw_integrator integrator2
quit -noprompt
