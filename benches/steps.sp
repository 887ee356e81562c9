Artsig integrator steps at the ends of the input range

* OPTIONS
.option method=gear

* PARAMETERS
* Bits of the ideal loop for 16 cycles from reset, at 0.2 V first
.param vin_level=0.2
.param node_report=0
.csparam node_report={node_report}
.param b0=1 b1=0 b2=0 b3=0 b4=1 b5=0 b6=1 b7=0 b8=0 b9=0 b10=0 b11=1 b12=0 b13=1 b14=0 b15=0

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

* The integrators are reset in every p1 of the first 9 cycles, as the logic does while idle, and the
* conversion under test starts with the reset of cycle 8 (4 us).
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

* Bits change 20 ns into p1, as after the comparator
vbit bits 0 pwl(0 {vdd} 4020n {vdd} 4022n {b0*vdd} 4520n {b0*vdd} 4522n {b1*vdd} 5020n {b1*vdd}
+ 5022n {b2*vdd} 5520n {b2*vdd} 5522n {b3*vdd} 6020n {b3*vdd} 6022n {b4*vdd} 6520n {b4*vdd}
+ 6522n {b5*vdd} 7020n {b5*vdd} 7022n {b6*vdd} 7520n {b6*vdd} 7522n {b7*vdd} 8020n {b7*vdd}
+ 8022n {b8*vdd} 8520n {b8*vdd} 8522n {b9*vdd} 9020n {b9*vdd} 9022n {b10*vdd} 9520n {b10*vdd}
+ 9522n {b11*vdd} 10020n {b11*vdd} 10022n {b12*vdd} 10520n {b12*vdd} 10522n {b13*vdd}
+ 11020n {b13*vdd} 11022n {b14*vdd} 11520n {b14*vdd} 11522n {b15*vdd})
vbitb bitbs 0 pwl(0 0 4020n 0 4022n {(1-b0)*vdd} 4520n {(1-b0)*vdd} 4522n {(1-b1)*vdd} 5020n {(1-b1)*vdd}
+ 5022n {(1-b2)*vdd} 5520n {(1-b2)*vdd} 5522n {(1-b3)*vdd} 6020n {(1-b3)*vdd}
+ 6022n {(1-b4)*vdd} 6520n {(1-b4)*vdd} 6522n {(1-b5)*vdd} 7020n {(1-b5)*vdd}
+ 7022n {(1-b6)*vdd} 7520n {(1-b6)*vdd} 7522n {(1-b7)*vdd} 8020n {(1-b7)*vdd}
+ 8022n {(1-b8)*vdd} 8520n {(1-b8)*vdd} 8522n {(1-b9)*vdd} 9020n {(1-b9)*vdd}
+ 9022n {(1-b10)*vdd} 9520n {(1-b10)*vdd} 9522n {(1-b11)*vdd} 10020n {(1-b11)*vdd}
+ 10022n {(1-b12)*vdd} 10520n {(1-b12)*vdd} 10522n {(1-b13)*vdd} 11020n {(1-b13)*vdd}
+ 11022n {(1-b14)*vdd} 11520n {(1-b14)*vdd} 11522n {(1-b15)*vdd})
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
* The SC CMFB holds cmc on capacitors alone. Each OTA gets a DC path that puts cmc where the refresh
* banks leave it, vout,cm - cmc = VREF - vbn, and the 1e15 H inductor opens that path in the transient.
* The nodesets are the values of late p1 in the reset cycles, so the operating point converges without stepping.
ecmfb1 cmset1 0 vol='v(xint1.xota.vbn)+(v(y1p)+v(y1n))/2-v(vref)'
lcmfb1 cmset1 xint1.xota.cmc 1e15  $ open above DC and in the transient
ecmfb2 cmset2 0 vol='v(xint2.xota.vbn)+(v(y2p)+v(y2n))/2-v(vref)'
lcmfb2 cmset2 xint2.xota.cmc 1e15  $ open above DC and in the transient
.nodeset v(y1p)=1.508 v(y1n)=1.508 v(xint1.gn)=1.508 v(xint1.gp)=1.508 v(xint1.xota.cmc)=0.857
.nodeset v(xint1.xota.xcmfb.ybp)=0.857 v(xint1.xota.xcmfb.ybn)=0.857
.nodeset v(y2p)=1.487 v(y2n)=1.487 v(xint2.gn)=1.487 v(xint2.gp)=1.487 v(xint2.xota.cmc)=0.850
.nodeset v(xint2.xota.xcmfb.ybp)=0.850 v(xint2.xota.xcmfb.ybn)=0.850

* MEASURE
* node_report=1 prints the operating point of the 0.2 V run and the same nodes late in p1 of cycle 8 (4.24 us).
* y1 and y2 are read late in p1 of each cycle. Each p2 step is compared with
* dy1 = 0.3 (VIN - 0.85 V) - 0.45 V v and dy2 = 0.5 y1 - 0.45 V v.
.control
set num_threads=1
set report_nodes = ( y1p y1n xint1.gn xint1.gp xint1.xota.cmc xint1.topp xint1.topn xint1.bp xint1.bnr xint1.bng
+ xint1.dpa xint1.dpb xint1.dna xint1.dnb xint1.xota.xcmfb.xbp xint1.xota.xcmfb.ybp xint1.xota.xcmfb.xap xint1.xota.xcmfb.yap
+ y2p y2n xint2.gn xint2.gp xint2.xota.cmc xint2.topp xint2.bp xint2.bn )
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
save y1p y1n y2p y2n
let run = 0
while run < 2
  if run = 1
    alterparam vin_level=1.5
    alterparam b0=1
    alterparam b1=0
    alterparam b2=0
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
    alterparam b6=1
    alterparam b7=1
    alterparam b8=0
    alterparam b9=0
    alterparam b10=1
    alterparam b11=1
    alterparam b12=1
    alterparam b13=1
    alterparam b14=1
    alterparam b15=0
    reset
  end
  tran 0.5n 12.25u
  if node_report > 0
    if run = 0
      foreach node $report_nodes
        meas tran value find v($node) at=4240n
        echo "tran_$node = $&value"
      end
    end
  end
  * 230 ns into cycle k of the conversion is index 1000 k + 8460 on the 0.5 ns grid
  linearize y1p y1n y2p y2n
  let y1 = vector(17)
  let y2 = vector(17)
  let k = 0
  while k < 17
    let index = 1000*k+8460
    let y1[k] = y1p[index]-y1n[index]
    let y2[k] = y2p[index]-y2n[index]
    let k = k+1
  end
  if run = 0
    compose bits values 1 0 0 0 1 0 1 0 0 0 0 1 0 1 0 0
    let vin_v = 0.2
  else
    compose bits values 1 0 0 1 1 1 1 1 0 0 1 1 1 1 1 0
    let vin_v = 1.5
  end
  let v = 2*bits-1
  let worst1 = 0
  let worst2 = 0
  let drift = 0
  let k = 0
  while k < 16
    let step1 = y1[k+1]-y1[k]
    let step2 = y2[k+1]-y2[k]
    let error1 = abs(step1-(0.3*(vin_v-0.85)-0.45*v[k]))/0.3
    let error2 = abs(step2-(0.5*y1[k]-0.45*v[k]))
    if error1 > worst1
      let worst1 = error1
    end
    if error2 > worst2
      let worst2 = error2
    end
    let drift = drift+step1+0.45*v[k]
    let k = k+1
  end
  if run = 0
    set worst1_low = "$&worst1"
    set worst2_low = "$&worst2"
    set drift_low = "$&drift"
  else
    set worst1_high = "$&worst1"
    set worst2_high = "$&worst2"
    set drift_high = "$&drift"
  end
  let run = run+1
end

let step_error_mv = 1000*$worst1_low
let y2_step_error_mv = 1000*$worst2_low
if $worst1_high > $worst1_low
  let step_error_mv = 1000*$worst1_high
end
if $worst2_high > $worst2_low
  let y2_step_error_mv = 1000*$worst2_high
end
let input_gain = ($drift_high - $drift_low)/(16*0.3*1.3)
let input_gain_sign = input_gain/abs(input_gain)
print step_error_mv y2_step_error_mv input_gain input_gain_sign
rusage time
.endc

.end
