Artsig whole-circuit conversion with the logic co-simulated

* OPTIONS
.include header.spice
.include cells.spice
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/artsig.sp

* PARAMETERS
.param vin=@VIN@
.param tperiod=500n

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref_source vref_board 0 1.5
rref vref_board vref 10
cref vref_decoupling 0 100n
rref_esr vref vref_decoupling 50m  $ series resistance of the decoupling capacitor

* INPUT
* Source impedance and pin capacitance of the multiplexed channel.
vin_source vin_board 0 {vin}
rin vin_board vin 1k
cin vin_pin 0 10p
rin_pin vin vin_pin 10  $ pin and board trace

* CLOCK
* High first, so that the operating point is taken in p1 with the integrators in reset. In
* p2 an integrator has no DC feedback and the operating point fails.
vclk clk_source 0 pulse({vddd} 0 {tperiod/2} 1n 1n {tperiod/2 - 1n} {tperiod})
xclk_buffer clk clk_source vddd 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})

* INITIAL STATE
* The RST latch of the clock generator is opaque in p1 and the CMFB control nodes are held by
* capacitors only, so the operating point holds them: the latch in the reset state that the
* logic asserts at 5 ns anyway, and both CMFB gates at 0.8 V, inside the range from which the
* idle cycles bring the output common modes to VREF. A fallback of the operating point to a
* transient would lose the .ic, so the bench fails on one. The clock buffer gets its state by
* a nodeset, since the operating point fails to find it on its own.
.ic v(xdut.xclockgen.lq)=0 v(@CMC1@)=0.8 v(@CMC2@)=0.8
.nodeset v(clk)={vddd} v(xclk_buffer.net1)=0
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.p2d)=0 v(xdut.p2db)={vdd} v(xdut.p1r)={vdd} v(xdut.p1rb)=0 v(xdut.p1c)=0 v(xdut.xclockgen.rp)={vdd}
.nodeset v(xdut.xclockgen.clkh)={vdd} v(xdut.xclockgen.clkhn)=0 v(xdut.xclockgen.rsth)={vdd} v(xdut.xclockgen.rsthn)=0

* The run itself solves with KLU, whose gmin and source stepping fail here. A short run with the
* default solver finds the operating point first, and every node inside the blocks is held at it.
@HOLD@

* START
* Start is tied high. The release of rst_n takes two falls through the logic's release stages,
* and the logic then holds RST for its twelve idle cycles, in which the SC CMFB of both OTAs
* settles from its start at 0.8 V. Cycle 0 begins at 7.5 us.
vstart start 0 {vddd}

abridge_in [clk_source reset_source start bit_logic
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [d_clk d_rst_n d_start d_bit
+ d_o16 d_o15 d_o14 d_o13 d_o12 d_o11 d_o10 d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0
+ d_g15 d_g14 d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}

alogic [d_clk d_rst_n d_start d_bit
+ d_o16 d_o15 d_o14 d_o13 d_o12 d_o11 d_o10 d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0
+ d_g15 d_g14 d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0]
+ [d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_done d_busy d_mod_rst d_advance] artsig_logic
.model artsig_logic d_cosim simulation="ivlng" sim_args=["@VVP@"]

abridge_out [d_mod_rst d_done
+ d_r16 d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+ [mod_rst done r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p

* RST reaches the clock generator through a kit buffer, as it leaves the logic, and BIT enters
* the logic through one, as at its input pin.
xrst_buffer rst mod_rst vddd 0 sg13g2_buf_1
xbit_buffer bit_logic bitl vddd 0 sg13g2_buf_1

* DUT
xdut vdd 0 vddd vref vin clk rst bitl y1p y1n y2p y2n artsig

.control
set num_threads=1
set xtrtol=7
save vdd#branch vref_source#branch y1p y1n y2p y2n done
+ r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
* trtol is restored to 7, since XSPICE devices cut it to 1 and nearly double the time points.
* Looser step control halved the time but moved the result or stopped whole runs with a
* time step too small after a CLK rise.
option klu
tran 1n @TSTOP@ 0 5n
meas tran idd_a avg vdd#branch from=@START@ to=@END@
meas tran iref_a avg vref_source#branch from=@START@ to=@END@
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
meas tran y1_max max y1 from=@START@
meas tran y1_min min y1 from=@START@
meas tran y2_max max y2 from=@START@
meas tran y2_min min y2 from=@START@
* The extremes above hold edge spikes, so the settled swing is also read 3 ns before every CLK edge.
@PHASE_ENDS@

* RESULT
* Each level is measured under its own name, since strings built in a loop lose values.
meas tran done_v find v(done) at=@READ@
meas tran r16_v find v(r16) at=@READ@
meas tran r15_v find v(r15) at=@READ@
meas tran r14_v find v(r14) at=@READ@
meas tran r13_v find v(r13) at=@READ@
meas tran r12_v find v(r12) at=@READ@
meas tran r11_v find v(r11) at=@READ@
meas tran r10_v find v(r10) at=@READ@
meas tran r9_v find v(r9) at=@READ@
meas tran r8_v find v(r8) at=@READ@
meas tran r7_v find v(r7) at=@READ@
meas tran r6_v find v(r6) at=@READ@
meas tran r5_v find v(r5) at=@READ@
meas tran r4_v find v(r4) at=@READ@
meas tran r3_v find v(r3) at=@READ@
meas tran r2_v find v(r2) at=@READ@
meas tran r1_v find v(r1) at=@READ@
meas tran r0_v find v(r0) at=@READ@
rusage time traniter tranpoints
.endc
.end
