Artsig first integrator settling in the integration phase

* OPTIONS
.option method=gear

* PARAMETERS
.param vin_level=0.2
.param node_report=0
.csparam node_report={node_report}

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
* reset in every p1 of the first 9 cycles, and the conversion under test starts with the reset of cycle 8 (4 us).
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

* The forced v = +1 of the reset cycle with the input at 0.2 V gives the largest step of y1
* (-0.645 V from reset), so the final value equals the step.
vbit bits 0 {vdd}
vbitb bitbs 0 0
rbit bits bit 100
rbitb bitbs bitb 100

* y1 route to integrator2, as in the top level
cw_y1p outp vss 10f
cw_y1n outn vss 10f

* DUT
xdut vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator1

* Next stage
xload vdd vss vref outp outn ibias2 loadp loadn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator2

* OPERATING POINT
* The SC CMFB holds cmc on capacitors alone. Each OTA gets a DC path that puts cmc where the refresh
* banks leave it, vout,cm - cmc = VREF - vbn, and the 1e15 H inductor opens that path in the transient.
* The nodesets are the values of late p1 in the reset cycles, so the operating point converges without stepping.
ecmfb1 cmset1 0 vol='v(xdut.xota.vbn)+(v(outp)+v(outn))/2-v(vref)'
lcmfb1 cmset1 xdut.xota.cmc 1e15  $ open above DC and in the transient
ecmfb2 cmset2 0 vol='v(xload.xota.vbn)+(v(loadp)+v(loadn))/2-v(vref)'
lcmfb2 cmset2 xload.xota.cmc 1e15  $ open above DC and in the transient
.nodeset v(outp)=1.508 v(outn)=1.508 v(xdut.gn)=1.508 v(xdut.gp)=1.508 v(xdut.xota.cmc)=0.857
.nodeset v(xdut.xota.xcmfb.ybp)=0.857 v(xdut.xota.xcmfb.ybn)=0.857
.nodeset v(loadp)=1.487 v(loadn)=1.487 v(xload.gn)=1.487 v(xload.gp)=1.487 v(xload.xota.cmc)=0.850
.nodeset v(xload.xota.xcmfb.ybp)=0.850 v(xload.xota.xcmfb.ybn)=0.850

* MEASURE
* node_report=1 prints the operating point and the same nodes late in p1 of cycle 8 (4.24 us).
.control
set num_threads=1
set report_nodes = ( outp outn xdut.gn xdut.gp xdut.xota.cmc xdut.topp xdut.topn xdut.bp xdut.bnr xdut.bng
+ xdut.dpa xdut.dpb xdut.dna xdut.dnb xdut.xota.xcmfb.xbp xdut.xota.xcmfb.ybp xdut.xota.xcmfb.xap xdut.xota.xcmfb.yap
+ loadp loadn xload.gn xload.gp xload.xota.cmc xload.topp xload.bp xload.bn )
if node_report > 0
  op
  foreach node $report_nodes
    let value = v($node)
    echo "op_$node = $&value"
  end
  destroy all
  foreach node $report_nodes
    save v($node)
  end
end
save outp outn p2
tran 0.1n 4.5u 3.9u 0.1n
if node_report > 0
  foreach node $report_nodes
    meas tran value find v($node) at=4240n
    echo "tran_$node = $&value"
  end
end
let y1 = v(outp)-v(outn)
meas tran p2_start when v(p2)=1.5 rise=1 from=4250n
meas tran y1_before find y1 at=4240n
meas tran y1_final find y1 at=4491n
let band = 0.0005*abs(y1_final)
let error = abs(y1-y1_final)
meas tran settled when error=band cross=last from=4260n to=4491n
let settle_ns = (settled-p2_start)*1e9
let y1_step_v = y1_final-y1_before
print y1_step_v
print settle_ns
rusage time
.endc

.end
