Artsig input-referred noise of one conversion, estimated from .noise

* OPTIONS
.option method=gear

* PARAMETERS
* Phase levels as fractions of vdd, p2 state first
.param in_p1=0 in_p2=1
.param vin_level=0.85
.param node_report=0
.csparam node_report={node_report}
.csparam vdd_level={vdd}

* FORCE
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vrefs 0 1.5
rref vrefs vref 10
cref vref vss 100n
vinsrc vins 0 {vin_level} ac 1
rin vins vin 1k
cin vin vss 10p
xbias vdd vss ibias1 ibias2 bias

vp1 p1 0 {in_p1*vdd}
vp1b p1b 0 {(1-in_p1)*vdd}
vp1d p1d 0 {in_p1*vdd}
vp1db p1db 0 {(1-in_p1)*vdd}
vp2 p2 0 {in_p2*vdd}
vp2b p2b 0 {(1-in_p2)*vdd}
vp2d p2d 0 {in_p2*vdd}
vp2db p2db 0 {(1-in_p2)*vdd}
vp1r p1r 0 0
vp1rb p1rb 0 {vdd}
vbit bit 0 {vdd}
vbitb bitb 0 0

* LOAD
* Cs2 of integrator2 (10 units a side) stands for the next stage.
cw_y1p outp vss 10f
cw_y1n outn vss 10f
xcs2p outp vref cap_cmim w=3u l=3u m=10
xcs2n outn vref cap_cmim w=3u l=3u m=10

* DUT
xdut vdd vss vref vin ibias1 outp outn p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb bit bitb integrator1

* DC PATHS
* Nodes that only capacitors hold in a static phase get noiseless paths, so the operating point exists.
* At 10 GOhm the Newton iteration on gn and gp crawled and fell back to a transient operating point,
* and leakage at 85 C pulled the shorted bottom plates 170 mV away from their transient value.
* At 1 GOhm the corner with Ci1 is 100 Hz, and the common bottom-plate voltage carries no
* differential charge, so its path can be stronger.
* The paths hold the values of late p2 in the transient at typical. The switches that close in p2
* take their channel charge from the plates, so the shorted bottom plates sit 63 mV above
* (VIN + 0.85 V)/2 and the summing nodes 15 mV above the output common mode.
.param bottom_shift=0.063 summing_shift=0.015
rdc_gn xdut.gn gnset 1e9 noisy=0  $ 100 Hz with Ci1
vgnset gnset outp {summing_shift}
rdc_gp xdut.gp gpset 1e9 noisy=0  $ as rdc_gn
vgpset gpset outn {summing_shift}
rdc_bp xdut.bp vmid 1e8 noisy=0  $ common mode only
vmidsrc vmid 0 {(vin_level+0.85)/2+bottom_shift}

* The switched-capacitor CMFB leaves its control node (cmc) without a DC path. This noiseless 1 nS
* source draws the charge that its refresh bank would, (vout,cm - cmc) - (VREF - vbn), so the output
* common mode settles at VREF in the operating point. It does nothing in the band.
bcmfb xdut.xota.cmc vss i=-1e-9*((v(outp)+v(outn))/2-v(xdut.xota.cmc)-v(vref)+v(xdut.xota.vbn))

* Nodesets at the transient's values late in p2 of cycle 4, so that both operating points converge
* without stepping.
.nodeset v(outp)=1.508 v(outn)=1.508 v(xdut.gn)=1.523 v(xdut.gp)=1.523 v(xdut.topp)=1.523 v(xdut.topn)=1.523
.nodeset v(xdut.bp)=0.913 v(xdut.bnr)=0.913 v(xdut.bng)=0.913 v(xdut.dpa)=1.5 v(xdut.dpb)=1.5 v(xdut.dna)=0 v(xdut.dnb)=0
.nodeset v(xdut.xota.cmc)=0.857 v(xdut.xota.xcmfb.xap)=1.508 v(xdut.xota.xcmfb.xan)=1.508
.nodeset v(xdut.xota.xcmfb.yap)=0.857 v(xdut.xota.xcmfb.yan)=0.857
.nodeset v(xdut.xota.xcmfb.xbp)=1.5 v(xdut.xota.xcmfb.xbn)=1.5 v(xdut.xota.xcmfb.ybp)=0.849 v(xdut.xota.xcmfb.ybn)=0.849

* CHARGE PROBE
* Differential charge on the branch capacitors that face the summing nodes, in units of Cs1 volts.
* Its value when a phase ends is the noise that the phase leaves in the integrator, referred to VIN.
bcharge charge 0 v=(30*(v(xdut.topp)-v(xdut.bp))+15*(v(xdut.topp)-v(xdut.dpa))+15*(v(xdut.topp)-v(xdut.dpb))
+ -17*(v(xdut.topn)-v(xdut.bnr))-13*(v(xdut.topn)-v(xdut.bng))-15*(v(xdut.topn)-v(xdut.dna))-15*(v(xdut.topn)-v(xdut.dnb)))/30

* MEASURE
* ngspice has no periodic noise and its devices are silent in transient, so this is an estimate.
* The charge noise of each phase is integrated over two bands. Above 3.9 kHz (half the inverse of one
* 128 us conversion) samples are taken as white and the CoI2 weights average them by sqrt(4/(3n)),
* n = 256. Below it the noise acts as an offset for the whole conversion and is kept at full weight.
.control
set num_threads=1
set filetype=ascii
noise v(charge) vinsrc dec 10 10 3.9k 1
set p2_low = "$&onoise_total"
noise v(charge) vinsrc dec 10 3.9k 10G 1
set p2_white = "$&onoise_total"
write contributions_p2.txt
set report_nodes = ( outp outn xdut.gn xdut.gp xdut.xota.cmc xdut.topp xdut.topn xdut.bp xdut.bnr xdut.bng
+ xdut.dpa xdut.dpb xdut.dna xdut.dnb xdut.xota.xcmfb.xap xdut.xota.xcmfb.yap xdut.xota.xcmfb.xbp xdut.xota.xcmfb.ybp )
if node_report > 0
  op
  foreach node $report_nodes
    let value = v($node)
    echo "op_p2_$node = $&value"
  end
end

alterparam in_p1=1
alterparam in_p2=0
reset
noise v(charge) vinsrc dec 10 10 3.9k 1
set p1_low = "$&onoise_total"
noise v(charge) vinsrc dec 10 3.9k 10G 1
set p1_white = "$&onoise_total"
write contributions_p1.txt
if node_report > 0
  op
  foreach node $report_nodes
    let value = v($node)
    echo "op_p1_$node = $&value"
  end
  * Clocked phases as in the settling testbench: resets in cycles 0 to 3, v = -1 in cycle 3 and
  * v = +1 in cycle 4, so y1 is back at zero late in p2 of cycle 4 as in a mid-scale conversion.
  let supply = vdd_level
  alter @vp1[pulse] = [ $&supply 0 242n 2n 2n 260n 500n ]
  alter @vp1b[pulse] = [ 0 $&supply 242n 2n 2n 260n 500n ]
  alter @vp1d[pulse] = [ $&supply 0 246n 2n 2n 256n 500n ]
  alter @vp1db[pulse] = [ 0 $&supply 246n 2n 2n 256n 500n ]
  alter @vp2[pulse] = [ 0 $&supply 254n 2n 2n 236n 500n ]
  alter @vp2b[pulse] = [ $&supply 0 254n 2n 2n 236n 500n ]
  alter @vp2d[pulse] = [ 0 $&supply 254n 2n 2n 240n 500n ]
  alter @vp2db[pulse] = [ $&supply 0 254n 2n 2n 240n 500n ]
  alter @vp1r[pwl] = [ 0 $&supply 242n $&supply 244n 0 504n 0 506n $&supply 742n $&supply 744n 0 1004n 0 1006n $&supply 1242n $&supply 1244n 0 1504n 0 1506n $&supply 1742n $&supply 1744n 0 ]
  alter @vp1rb[pwl] = [ 0 0 242n 0 244n $&supply 504n $&supply 506n 0 742n 0 744n $&supply 1004n $&supply 1006n 0 1242n 0 1244n $&supply 1504n $&supply 1506n 0 1742n 0 1744n $&supply ]
  alter @vbit[pwl] = [ 0 $&supply 1520n $&supply 1522n 0 2020n 0 2022n $&supply ]
  alter @vbitb[pwl] = [ 0 0 1520n 0 1522n $&supply 2020n $&supply 2022n 0 ]
  foreach node $report_nodes
    save v($node)
  end
  tran 0.5n 2.75u
  foreach node $report_nodes
    meas tran value find v($node) at=2485n
    echo "tran_p2_$node = $&value"
    meas tran value find v($node) at=2740n
    echo "tran_p1_$node = $&value"
  end
end

let p1_sample_uv = 1e6*$p1_white
let p2_sample_uv = 1e6*$p2_white
let sample_uv = sqrt(p1_sample_uv^2+p2_sample_uv^2)
let offset_band_uv = 1e6*sqrt($p1_low^2+$p2_low^2)
let noise_uv = sqrt((sqrt(4/(3*256))*sample_uv)^2+offset_band_uv^2)
print p1_sample_uv p2_sample_uv sample_uv offset_band_uv noise_uv
rusage time
.endc

.end
