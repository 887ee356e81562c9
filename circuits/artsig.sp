* Artsig converter, analog top level
.subckt artsig vdd vss vddd vref vin clk rst bitl y1p y1n y2p y2n

* BLOCKS
xbias vdd vss ibias1 ibias2 bias
xclockgen vdd vss vddd clk rst p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb p1c clockgen
xintegrator1 vdd vss vref vin ibias1 y1p y1n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator1
xintegrator2 vdd vss vref y1p y1n ibias2 y2p y2n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator2
xcomparator vdd vss vddd y2p y2n p1c p1r bit bitb bitl comparator

* ESTIMATED WIRE LOADS
* Phase lines run along both integrators, about 300 um of Metal2 each.
cw_p1 p1 vss 30f
cw_p1b p1b vss 30f
cw_p1d p1d vss 30f
cw_p1db p1db vss 30f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_p2d p2d vss 30f
cw_p2db p2db vss 30f
cw_p1r p1r vss 30f
cw_p1rb p1rb vss 30f
cw_p1c p1c vss 10f
cw_bit bit vss 50f  $ with 20 fF from the comparator to both integrators
cw_bitb bitb vss 50f
cw_y1p y1p vss 10f
cw_y1n y1n vss 10f
cw_y2p y2p vss 10f
cw_y2n y2n vss 10f
cw_ibias1 ibias1 vss 10f
cw_ibias2 ibias2 vss 10f
.ends artsig
