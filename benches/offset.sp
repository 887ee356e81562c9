Artsig first integrator offset before trim

* OPTIONS
.option method=gear

* PARAMETERS
.param vin_level=0.85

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

* The switched-capacitor CMFB of the OTAs starts from an arbitrary operating point and needs about
* eight cycles to bring the outputs to VREF (within 10 mV after four). The integrators are therefore
* reset in every p1 of the first 5 cycles, and the conversion under test starts with the reset of cycle 4 (2 us).
vp1r p1rs 0 pwl(0 {vdd} 242n {vdd} 244n 0 504n 0 506n {vdd} 742n {vdd} 744n 0 1004n 0 1006n {vdd}
+ 1242n {vdd} 1244n 0 1504n 0 1506n {vdd} 1742n {vdd} 1744n 0 2004n 0 2006n {vdd} 2242n {vdd}
+ 2244n 0)
vp1rb p1rbs 0 pwl(0 0 242n 0 244n {vdd} 504n {vdd} 506n 0 742n 0 744n {vdd} 1004n {vdd} 1006n 0 1242n 0
+ 1244n {vdd} 1504n {vdd} 1506n 0 1742n 0 1744n {vdd} 2004n {vdd} 2006n 0 2242n 0 2244n {vdd})
rp1r p1rs p1r 100
rp1rb p1rbs p1rb 100

* DAC pattern, +1 in the reset cycle, then -1 -1 +1 +1, changing 20 ns into p1.
* y1 then visits 0, 0.45, 0 and -0.45 V evenly, so a finite OTA gain adds no drift.
vbit bits 0 pwl(0 {vdd} 2520n {vdd} 2522n 0 3520n 0 3522n {vdd})
vbitb bitbs 0 pwl(0 0 2520n 0 2522n {vdd} 3520n {vdd} 3522n 0)
rbit bits bit 100
rbitb bitbs bitb 100

* LOAD
* Cs2 of integrator2 (10 units a side) stands for the next stage, left on in both phases.
* y1 route to integrator2, as in the top level
cw_y1p outp vss 10f
cw_y1n outn vss 10f
xcs2p outp vref cap_cmim w=3u l=3u m=10
xcs2n outn vref cap_cmim w=3u l=3u m=10

* DUT
xdut vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator1

* MEASURE
* y1 is read late in p1 of cycles 5 and 9, four cycles of equal +1 and -1 apart
* (2.7 and 4.7 us, indices 5400 and 9400 on the 0.5 ns grid).
.control
set num_threads=1
save outp outn
tran 0.5n 4.75u
linearize outp outn
let y1 = v(outp)-v(outn)
let y1_drift_mv = 1000*(y1[9400]-y1[5400])
let offset_mv = y1_drift_mv/(4*0.3)
print y1_drift_mv
print offset_mv
rusage time
.endc

.end
