Artsig comparator threshold for the model, by bisection

* PARAMETERS
.param level=0
.csparam vdd_level={vdd}
.csparam half_range=0.04  $ of the bisection, in V
.csparam bisection_steps=12

* FORCE
vsupply vdd 0 {vdd}
vddd vddd 0 {vddd}

* Integrator2 outputs at VREF through 1 kOhm, loaded like its 20-unit Ci2
vsigp sigp 0 {1.5+level/2}
vsign sign 0 {1.5-level/2}
rsigp sigp inp 1k
rsign sign inn 1k
xcinp inp 0 cap_cmim w=3u l=3u m=20
xcinn inn 0 cap_cmim w=3u l=3u m=20

* One evaluation with 2 ns edges through the phase driver's resistance, as p1c in cycle k
vp1c p1cs 0 pulse(0 {vdd} 100n 2n 2n 236n 500n)
rp1c p1cs p1c 100
vp1r p1r 0 0
xcp1c p1c 0 cap_cmim w=3u l=3u m=2  $ p1c wire

* DUT
xcmp vdd 0 vddd inp inn p1c p1r bit bitb bitl comparator
xcbit bit 0 cap_cmim w=3u l=3u m=7  $ DAC gating of both integrators
xcbitb bitb 0 cap_cmim w=3u l=3u m=7
cwbit bit 0 20f  $ route to both integrators
cwbitb bitb 0 20f

* MEASURE
* Each step of the bisection is one run from the operating point, in which the StrongARM is in
* precharge, and one evaluation of the level, read from the SR latch 100 ns after p1c rises.
.control
set num_threads=1
save bit
let low = -half_range
let high = half_range
let half = vdd_level/2
let step = 0
while step < bisection_steps
  let middle = (low + high)/2
  alterparam level=$&middle
  reset
  tran 1n 200n 0 2n
  meas tran decision find v(bit) at=200n
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold_mv = 1000*(low + high)/2
print threshold_mv
rusage time
.endc

.end
