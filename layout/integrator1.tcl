set here [file dirname [info script]]
source $here/wiring.tcl
source $here/capacitors.tcl
source $here/switches.tcl
source $here/ota.tcl
source $here/ota1.tcl
source $here/cmfb.tcl
source $here/floorplan.tcl

# ARRAY
# 320 units in 16 rows of 10 on each side: on the left, Ci P in the lower five rows, Cs1 and Cd1
# P above them, then their N mirrors and Ci N on top; the right side is the point image.
set array_rows 16
set half_columns 10
set row_tops {gn gn gn gn gn topp topp topp}
set bus_nets {gp topn topp gn}
set sample_plates {
    {bp bp bp bp bp dpa dpa dpa dpa dpb}
    {bp bp bp bp bp dpa dpa dpa dpa dpb}
    {bp bp bp bp bp dpb dpb dpb dpb dpb}
}
set sample_mirrors {
    {bnr bnr bnr bng bng - - - - -}
    {bnr bnr bnr bng bng - - - - -}
    {bnr bnr bnr bng bng - - - - -}
}
set splits {{P 1 8} {N 2 2}}

# DEVICES
set switches integrator1_switches
set nmos ota1_nmos
set pmos ota1_pmos
set cmfb cmfb_switches
set ota_capacitors $ota1_capacitors

# CHANNELS
# Each net of a differential pair lies between quiet nets where it can, and the top plates
# and OTA inputs lie farthest from the clocks, each with an empty slot on either side and a
# quiet net beyond it, so that both nets of a pair see the same capacitance to ground.
set slots(S) {p1d p2d p1r p1rb p1 p2 bit bitb {} bnr {} bp {} bng {} dpa {} dpb {} dna {} dnb
              outp outn vss {} topp {} topn {} vin vref {} gn {} gp {} vdd}
set slots(O) {vdd ibias1 fa vbcp fb outp vbn outn tail sa cmc sb nr vbcn {} gn {} gp {} vss}
set slots(C) {vss p1 p1b p2 p2b p1db p2db vdd vref {xap xan} {yap yan} {xbp xbn} {ybp ybn}
              vbn cmc {outp outn}}
set spines {outp -68.0 vss -69.2 gn -70.4 vref -71.6 p1 -72.8 vbn -74.0 vref 71.6
            outn 68.0 vdd 69.2 gp 70.4 p2 72.8 vss 74.0 cmc 75.2}
set pairs {topp topn gn gp fa fb sa sb outp outn yap yan ybp ybn dpa dna dpb dnb
           xap xan xbp xbn bit bitb}

set ports {vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb}
set labels [concat {gp gp gn gn topp topp topn topn bp bp bnr bnr bng bng dpa dpa dpb dpb dna dna dnb dnb} $ota_labels]

draw_integrator integrator1
quit -noprompt
