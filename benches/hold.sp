Artsig hold-phase step response of both drawn integrators

* OPTIONS
.option method=gear

* PARAMETERS
* The loop of an extracted integrator is one flat net from the OTA's output through Ci to its
* gate, so no probe can open it. A small charge step at the summing nodes (differential) or at
* cmc (common mode) in the hold phase shows its damping instead: 13 % of overshoot is the 55 deg
* of phase margin of a two-pole loop.
.param node_report=0
.csparam node_report={node_report}

* FORCE
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vrefs 0 1.5
rref vrefs vref 10
cref vref vss 100n
vinsrc vins 0 0.85
rin vins vin 1k
cin vin vss 10p
xbias vdd vss ibias1 ibias2 bias

* HOLD PHASE
* p1 stays high, as in the second half of a reset cycle: the top plates sit on VREF, Cs2 hangs
* on y1 and bank b of each CMFB on its outputs. p1r shorts Ci through the operating point and
* falls 20 ns in, so each OTA holds with Ci alone in its feedback.
vp1 p1s 0 {vdd}
vp1b p1bs 0 0
vp1d p1ds 0 {vdd}
vp1db p1dbs 0 0
vp2 p2s 0 0
vp2b p2bs 0 {vdd}
vp2d p2ds 0 0
vp2db p2dbs 0 {vdd}
vp1r p1rs 0 pwl(0 {vdd} 20n {vdd} 22n 0)
vp1rb p1rbs 0 pwl(0 0 20n 0 22n {vdd})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1d p1ds p1d 100
rp1db p1dbs p1db 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2d p2ds p2d 100
rp2db p2dbs p2db 100
rp1r p1rs p1r 100
rp1rb p1rbs p1rb 100
vbit bit 0 {vdd}
vbitb bitb 0 0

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

* STEPS
* The differential step comes at 150 ns and the common-mode step at 450 ns.
* 1 V through 10 fF (3 fF for integrator2) puts 10 fC (3 fC) on each summing node, about 14 mV
* of differential step at y1 and 21 mV at y2. 5 fF on cmc moves y1 by -11 mV and y2 by -21 mV of common mode.
vdmp dmp 0 pwl(0 0 150n 0 150.1n 1)
vdmn dmn 0 pwl(0 0 150n 0 150.1n -1)
vcm cmstep 0 pwl(0 0 450n 0 450.1n 1)
cdm1p dmp xint1.gp 10f
cdm1n dmn xint1.gn 10f
cdm2p dmp xint2.gp 3f
cdm2n dmn xint2.gn 3f
ccm1 cmstep xint1.xota.cmc 5f
ccm2 cmstep xint2.xota.cmc 5f

* OPERATING POINT
* The SC CMFB holds cmc on capacitors alone. Each OTA gets a DC path that puts cmc where the refresh
* banks leave it, vout,cm - cmc = VREF - vbn, and the 1e15 H inductor opens that path in the transient.
ecmfb1 cmset1 0 vol='v(xint1.xota.vbn)+(v(y1p)+v(y1n))/2-v(vref)'
lcmfb1 cmset1 xint1.xota.cmc 1e15  $ open above DC and in the transient
ecmfb2 cmset2 0 vol='v(xint2.xota.vbn)+(v(y2p)+v(y2n))/2-v(vref)'
lcmfb2 cmset2 xint2.xota.cmc 1e15  $ open above DC and in the transient
.nodeset v(y1p)=1.508 v(y1n)=1.508 v(xint1.gn)=1.508 v(xint1.gp)=1.508 v(xint1.xota.cmc)=0.857
.nodeset v(y2p)=1.487 v(y2n)=1.487 v(xint2.gn)=1.487 v(xint2.gp)=1.487 v(xint2.xota.cmc)=0.850

* MEASURE
* Each response is normalised to its own step: 0 just before the step, 100 % at the mean of the
* last 50 ns of its 250 ns window. peak_pct is the highest normalised reading, printed for each
* of the four responses under one name and under its own. A failed meas keeps its old value, so
* the results of the last response are cleared first and a response that can't be read prints none.
.control
set num_threads=1
save y1p y1n y2p y2n
tran 0.05n 700n

let y1dm = y1p - y1n
let y2dm = y2p - y2n
let y1cm = (y1p + y1n)/2
let y2cm = (y2p + y2n)/2
set responses = ( y1dm y2dm y1cm y2cm )
let k = 0
foreach response $responses
  if k < 2
    let t0 = 150e-9
  else
    let t0 = 450e-9
  end
  unlet initial final high low swing peak peak_pct step_mv
  let before = t0 - 1e-9
  let settled = t0 + 200e-9
  let window = t0 + 250e-9
  meas tran initial find $response at=$&before
  meas tran final avg $response from=$&settled to=$&window
  meas tran high max $response from=$&t0 to=$&settled
  meas tran low min $response from=$&t0 to=$&settled
  let swing = final - initial
  let peak = high
  if swing < 0
    let peak = low
  end
  let peak_pct = 100*(peak - initial)/swing
  let step_mv = 1000*swing
  echo "peak_pct = $&peak_pct"
  echo "peak_pct_$response = $&peak_pct"
  echo "step_mv_$response = $&step_mv"
  let k = k + 1
end
rusage time
.endc

.end
