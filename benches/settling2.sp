Artsig second integrator settling in the integration phase

* OPTIONS
.option method=gear

* PARAMETERS
.param y1_level=0.55

* FORCE
vsupply vdd 0 {vdd}
vground vss 0 0
vlogic vddd 0 {vddd}
vrefsrc vrefs 0 1.5
rref vrefs vref 10
cref vref vss 100n
xbias vdd vss ibias1 ibias2 bias

* The input stands for y1 at the top of its swing, as integrator1 holds it in p1, through
* integrator1's output resistance at reset.
vinp inps 0 {1.5+y1_level}
vinn inns 0 {1.5-y1_level}
rinp inps inp 1k
rinn inns inn 1k

* Clock phases, 500 ns period with 6 ns gaps. Top-plate phases fall 4 ns before the bottom-plate ones.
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

* The integrator is reset in every p1 of the first 9 cycles, so that the SC CMFB settles, and
* the step under test is the first after the reset of cycle 8 (4 us).
vp1r p1rs 0 pwl(0 {vdd} 242n {vdd} 244n 0 504n 0 506n {vdd} 742n {vdd} 744n 0 1004n 0 1006n {vdd}
+ 1242n {vdd} 1244n 0 1504n 0 1506n {vdd} 1742n {vdd} 1744n 0 2004n 0 2006n {vdd} 2242n {vdd}
+ 2244n 0 2504n 0 2506n {vdd} 2742n {vdd} 2744n 0 3004n 0 3006n {vdd} 3242n {vdd} 3244n 0
+ 3504n 0 3506n {vdd} 3742n {vdd} 3744n 0 4004n 0 4006n {vdd} 4242n {vdd} 4244n 0)
vp1rb p1rbs 0 pwl(0 0 242n 0 244n {vdd} 504n {vdd} 506n 0 742n 0 744n {vdd} 1004n {vdd} 1006n 0 1242n 0
+ 1244n {vdd} 1504n {vdd} 1506n 0 1742n 0 1744n {vdd} 2004n {vdd} 2006n 0 2242n 0 2244n {vdd}
+ 2504n {vdd} 2506n 0 2742n 0 2744n {vdd} 3004n {vdd} 3006n 0 3242n 0 3244n {vdd} 3504n {vdd}
+ 3506n 0 3742n 0 3744n {vdd} 4004n {vdd} 4006n 0 4242n 0 4244n {vdd})
rp1r p1rs p1r 100
rp1rb p1rbs p1rb 100

* v = -1 with y1 at the top of its swing adds the DAC step to the input step, the largest step
* of y2 (0.5 y1 + 0.3 VREF).
vbit bits 0 0
vbitb bitbs 0 {vdd}
rbit bits bit 100
rbitb bitbs bitb 100

* DUT
xdut vdd vss vref inp inn ibias2 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator2

* Next stage: the comparator's inputs, held in reset, and the y2 route of the top level
cw_y2p outp vss 10f
cw_y2n outn vss 10f
vp1c p1c 0 0
xcomparator vdd vss vddd outp outn p1c p1r cbit cbitb cbitl comparator

* OPERATING POINT
* The SC CMFB holds cmc on capacitors alone. A DC path puts cmc where the refresh banks leave it,
* vout,cm - cmc = VREF - vbn, and the 1e15 H inductor opens that path in the transient.
ecmfb cmset 0 vol='v(xdut.xota.vbn)+(v(outp)+v(outn))/2-v(vref)'
lcmfb cmset xdut.xota.cmc 1e15  $ open above DC and in the transient
.nodeset v(outp)=1.5 v(outn)=1.5 v(xdut.gn)=1.5 v(xdut.gp)=1.5 v(xdut.xota.cmc)=0.85

* MEASURE
.control
set num_threads=1
save outp outn p2 xdut.xota.cmc
tran 0.1n 4.5u 3.9u 0.1n
let y2 = v(outp)-v(outn)
meas tran p2_start when v(p2)=1.5 rise=1 from=4250n
meas tran y2_before find y2 at=4240n
meas tran y2_final find y2 at=4491n
meas tran cmc_end find v(xdut.xota.cmc) at=4491n
let band = 0.0005*abs(y2_final)
let error = abs(y2-y2_final)
meas tran settled when error=band cross=last from=4260n to=4491n
let settle_ns = (settled-p2_start)*1e9
let y2_step_v = y2_final-y2_before
print y2_step_v
print cmc_end
print settle_ns
rusage time
.endc

.end
