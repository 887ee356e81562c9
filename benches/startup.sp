* bias start-up under a supply ramp

* PARAMETERS
.param ramp_us=1

* FORCE
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vramp ramp 0 {ramp_us}

* DUT
xbias vdd 0 out1 out2 bias

* the OTAs' own diode loads
vsense1 load1 out1 0
vsense2 load2 out2 0
xload1 load1 load1 vdd vdd sg13_hv_pmos w=9u l=1.5u
xload2 load2 load2 vdd vdd sg13_hv_pmos w=9u l=1.5u

* MEASURE
.control
save i(vsense1) i(vsense2) v(ramp) i(vdd)
op
let ramp_end = v(ramp)*1e-6
set ramp_end = "$&ramp_end"
let tstop = ramp_end + 40e-6
let step = tstop/20000
tran $&step $&tstop 0 $&step
let iout = i(vsense1)
let last = length(iout) - 1
let ifinal = iout[last]
let ifinal2 = i(vsense2)[last]
let idd_final = i(vdd)[last]
let outside = abs(iout - ifinal) gt 0.02*abs(ifinal)
meas tran tlast when outside=0.5 cross=last
let settle_us = (tlast - $ramp_end)*1e6
if settle_us < 0
  let settle_us = 0
end
let ibias1_ua = ifinal*1e6
let ibias2_ua = ifinal2*1e6
let idd_ua = -idd_final*1e6
print settle_us ibias1_ua ibias2_ua idd_ua
rusage time
.endc

.end
