Artsig input-referred noise of one conversion, estimated from .noise

* OPTIONS
.option method=gear

* PARAMETERS
* Phase levels as fractions of vdd, p2 state first
.param in_p1=0 in_p2=1
.param vin_level=0.85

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
* Nodes that only capacitors hold in a static phase get noiseless 10 GOhm paths, so the operating point
* exists. Gate and junction leakage would pull them by volts through 1 TOhm. The corner of 11 Hz with
* Ci1 sits at the bottom of the band.
rdc_gn xdut.gn outp 1e10 noisy=0
rdc_gp xdut.gp outn 1e10 noisy=0
rdc_bp xdut.bp vmid 1e10 noisy=0
vmidsrc vmid 0 {(vin_level+0.85)/2}

* The switched-capacitor CMFB leaves its control node (cmc) without a DC path. This noiseless 1 nS
* source draws the charge that its refresh bank would, (vout,cm - cmc) - (VREF - vbn), so the output
* common mode settles at VREF in the operating point. It does nothing in the band.
bcmfb xdut.xota.cmc vss i=-1e-9*((v(outp)+v(outn))/2-v(xdut.xota.cmc)-v(vref)+v(xdut.xota.vbn))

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

alterparam in_p1=1
alterparam in_p2=0
reset
noise v(charge) vinsrc dec 10 10 3.9k 1
set p1_low = "$&onoise_total"
noise v(charge) vinsrc dec 10 3.9k 10G 1
set p1_white = "$&onoise_total"
write contributions_p1.txt

let p1_sample_uv = 1e6*$p1_white
let p2_sample_uv = 1e6*$p2_white
let sample_uv = sqrt(p1_sample_uv^2+p2_sample_uv^2)
let offset_band_uv = 1e6*sqrt($p1_low^2+$p2_low^2)
let noise_uv = sqrt((sqrt(4/(3*256))*sample_uv)^2+offset_band_uv^2)
print p1_sample_uv p2_sample_uv sample_uv offset_band_uv noise_uv
.endc

.end
