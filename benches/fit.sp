Artsig integrator steps for the parameters of the model

* OPTIONS
.include @HEADER@
.include @CELLS@

* PARAMETERS
.param vin_level=@VIN@
@BITPARAMS@

* FORCE
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vrefs 0 1.5
rref vrefs vref 10
cref vref vss 100n
vinsrc vins 0 {vin_level}
rin vins vin 1k
cin vin vss 10p
xbias vdd vss ibias1 ibias2 bias

* Clock phases as in the steps testbench, 500 ns period with 6 ns gaps
vp1 p1s 0 pulse({vdd} 0 242n 2n 2n 260n 500n)
vp1b p1bs 0 pulse(0 {vdd} 242n 2n 2n 260n 500n)
vp1d p1ds 0 pulse({vdd} 0 246n 2n 2n 256n 500n)
vp1db p1dbs 0 pulse(0 {vdd} 246n 2n 2n 256n 500n)
vp2 p2s 0 pulse(0 {vdd} 254n 2n 2n 236n 500n)
vp2b p2bs 0 pulse({vdd} 0 254n 2n 2n 236n 500n)
vp2d p2ds 0 pulse(0 {vdd} 254n 2n 2n 240n 500n)
vp2db p2dbs 0 pulse({vdd} 0 254n 2n 2n 240n 500n)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1d p1ds p1d 100
rp1db p1dbs p1db 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2d p2ds p2d 100
rp2db p2dbs p2db 100

* Reset in every p1 up to the first cycle of the conversion
vp1r p1rs 0 pwl(@P1R@)
vp1rb p1rbs 0 pwl(@P1RB@)
rp1r p1rs p1r 100
rp1rb p1rbs p1rb 100

* Known bits, changing 20 ns into p1 as after the comparator
vbit bits 0 pwl(@BIT@)
vbitb bitbs 0 pwl(@BITB@)
rbit bits bit 100
rbitb bitbs bitb 100

* y1 route to integrator2, as in the top level
cw_y1p y1p vss 10f
cw_y1n y1n vss 10f

* DUT
xint1 vdd vss vref vin ibias1 y1p y1n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator1
xint2 vdd vss vref y1p y1n ibias2 y2p y2n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator2

* Comparator input as the load of integrator2, held in precharge
cw_y2p y2p vss 10f
cw_y2n y2n vss 10f
xcmp vdd vss vddd y2p y2n p1c p1r cbit cbitb cbitl comparator
vddd vddd 0 {vddd}
vp1c p1cs 0 0
rp1c p1cs p1c 100

* OPERATING POINT
* As in the steps testbench: a DC path at each CMFB control node, opened by the 1e15 H inductor
* in the transient, and nodesets at the values of late p1 in the reset cycles.
ecmfb1 cmset1 0 vol='v(@OTA1@vbn)+(v(y1p)+v(y1n))/2-v(vref)'
lcmfb1 cmset1 @OTA1@cmc 1e15  $ open above DC and in the transient
ecmfb2 cmset2 0 vol='v(@OTA2@vbn)+(v(y2p)+v(y2n))/2-v(vref)'
lcmfb2 cmset2 @OTA2@cmc 1e15  $ open above DC and in the transient
.nodeset v(y1p)=1.508 v(y1n)=1.508 v(xint1.gn)=1.508 v(xint1.gp)=1.508 v(@OTA1@cmc)=0.857
.nodeset v(@CMFB1@ybp)=0.857 v(@CMFB1@ybn)=0.857
.nodeset v(y2p)=1.487 v(y2n)=1.487 v(xint2.gn)=1.487 v(xint2.gp)=1.487 v(@OTA2@cmc)=0.850
.nodeset v(@CMFB2@ybp)=0.850 v(@CMFB2@ybn)=0.850

* MEASURE
* y1 and y2 are read late in p1 of every cycle of the conversion, 230 ns into the cycle.
.control
set num_threads=1
save y1p y1n y2p y2n
@RUNS@
rusage time
.endc

.end
