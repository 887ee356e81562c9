Artsig integrator steps for the parameters of the model

* OPTIONS
.include @HEADER@
.include @CELLS@
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PARAMETERS
.param vin_level=@VIN@
@BITPARAMS@

* FORCE
vsupply vdd 0 {vdd}
vddd vddd 0 {vddd}
vground vss 0 0
vrefsrc vrefs 0 1.5
rref vrefs vref 10
cref vref vss 100n
vinsrc vins 0 {vin_level}
rin vins vin 1k
cin vin vss 10p
xbias vdd vss ibias1 ibias2 bias

* CLOCK
* CLK and RST reach the transistor clock generator through kit buffers, as in the conversion
* testbench, so that the integrators see its phases with their skewed complements. CLK is high
* first, so that the operating point is taken in p1 with the integrators in reset, and RST falls
* at the CLK fall of the first cycle of the conversion, as the logic releases it.
vclk clk_source 0 pulse({vddd} 0 250n 1n 1n 249n 500n)
xclk_buffer clk clk_source vddd 0 sg13g2_buf_4
vreset reset_source 0 pwl(@RST@)
xrst_buffer rst reset_source vddd 0 sg13g2_buf_1
xclockgen vdd vss vddd clk rst p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb p1c clockgen

* Known bits, changing 20 ns after the CLK rise, early in p1 as after the comparator
vbit bits 0 pwl(@BIT@)
vbitb bitbs 0 pwl(@BITB@)
rbit bits bit 100
rbitb bitbs bitb 100

* DUT
* The blocks as in the top level, with the comparator clocked by the clock generator. Its own
* decisions go nowhere, and the integrators take the known bits.
xint1 vdd vss vref vin ibias1 y1p y1n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator1
xint2 vdd vss vref y1p y1n ibias2 y2p y2n p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator2
xcmp vdd vss vddd y2p y2n p1c p1r cbit cbitb cbitl comparator

* ESTIMATED WIRE LOADS
* Those of the top level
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
cw_bit bit vss 30f
cw_bitb bitb vss 30f
cw_y1p y1p vss 10f
cw_y1n y1n vss 10f
cw_y2p y2p vss 10f
cw_y2n y2n vss 10f
cw_ibias1 ibias1 vss 10f
cw_ibias2 ibias2 vss 10f

* OPERATING POINT
* As in the steps testbench: a DC path at each CMFB control node, opened by the 1e15 H inductor
* in the transient, and nodesets at the values of late p1 in the reset cycles. The RST latch is
* opaque in p1, so the operating point holds it in the reset state, and the clock buffer gets
* its state by a nodeset, as in the conversion testbench. At slow the operating point fails
* without the nodesets of the clock generator, and its fallback to a transient drops the .ic.
.ic v(xclockgen.lq)=0
.nodeset v(clk)={vddd} v(xclk_buffer.net1)=0
.nodeset v(p1)={vdd} v(p1b)=0 v(p1d)={vdd} v(p1db)=0 v(p2)=0 v(p2b)={vdd} v(p2d)=0 v(p2db)={vdd}
.nodeset v(p1r)={vdd} v(p1rb)=0 v(p1c)=0 v(xclockgen.rp)={vdd}
.nodeset v(xclockgen.clkh)={vdd} v(xclockgen.clkhn)=0 v(xclockgen.rsth)={vdd} v(xclockgen.rsthn)=0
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
