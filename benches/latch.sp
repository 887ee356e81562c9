* clockgen and comparator through a reset cycle

* OPTIONS
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PARAMETERS
.param period=500n
.param before=-0.5 after=-0.5  $ differential input in cycles 255 to 1, and from p2 of cycle 1 on

* FORCE
vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}

* Cycle 255 starts at 50 ns, cycle 0 at 550 ns and cycle 1 at 1050 ns. RST enters the buffer with the
* falling CLK edge, so it reaches the clockgen while p1 still lags CLK.
vclkin clkin 0 pulse(0 {vddd} 50n 1n 1n {period/2-1n} {period})
vrstin rstin 0 pwl(0 0 300n 0 301n {vddd} 800n {vddd} 801n 0)
xclkbuf clk clkin vlogic 0 sg13g2_buf_1
xrstbuf rst rstin vlogic 0 sg13g2_buf_1
cwclk clk 0 20f  $ route from the logic
cwrst rst 0 20f

* Integrator2 outputs through 1 kOhm, loaded like its 20-unit Ci2
vsigp sigp 0 pwl(0 {1.5+before/2} 1400n {1.5+before/2} 1401n {1.5+after/2})
vsign sign 0 pwl(0 {1.5-before/2} 1400n {1.5-before/2} 1401n {1.5-after/2})
rsigp sigp inp 1k
rsign sign inn 1k
xcinp inp 0 cap_cmim w=3u l=3u m=20
xcinn inn 0 cap_cmim w=3u l=3u m=20

* DUT
xclocks vdd 0 vddd clk rst p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb p1c clockgen
xcmp vddcmp 0 vddd inp inn p1c p1r bit bitb bitl comparator

* LOADS
xcp1 p1 0 cap_cmim w=3u l=3u m=21
xcp1b p1b 0 cap_cmim w=3u l=3u m=21
xcp1d p1d 0 cap_cmim w=3u l=3u m=21
xcp1db p1db 0 cap_cmim w=3u l=3u m=21
xcp2 p2 0 cap_cmim w=3u l=3u m=21
xcp2b p2b 0 cap_cmim w=3u l=3u m=21
xcp2d p2d 0 cap_cmim w=3u l=3u m=21
xcp2db p2db 0 cap_cmim w=3u l=3u m=21
xcp1r p1r 0 cap_cmim w=3u l=3u m=7
xcp1rb p1rb 0 cap_cmim w=3u l=3u m=7
xcbit bit 0 cap_cmim w=3u l=3u m=7
xcbitb bitb 0 cap_cmim w=3u l=3u m=7
cwbit bit 0 20f  $ route to both integrators
cwbitb bitb 0 20f
xcbitl bitl 0 cap_cmim w=2.5u l=2.5u  $ adc_bridge input and its wire, about 10 fF

* MEASURE
.control
set num_threads=1
save vdd bit p1c p1r vddcmp#branch

* RACE CASES
set labels = ( neg zero pos )
set n = 1
set race_bit = 1e3
set race_p1c = -1e3
set race_p1r = -1e3
foreach dif -0.5 0 0.5
  set name = $labels[$n]
  alterparam before=$dif
  alterparam after=$dif
  reset
  tran 0.1n 1.1u
  meas tran bit_stale_v find v(bit) at=540n
  meas tran bit_min_v min v(bit) from=800n to=1050n
  meas tran p1c_max_v max v(p1c) from=550n to=1050n
  meas tran p1r_max_v max v(p1r) from=300n to=550n
  echo "bit_stale_{$name}_v = $&bit_stale_v"
  echo "bit_min_{$name}_v = $&bit_min_v"
  echo "p1c_max_{$name}_v = $&p1c_max_v"
  echo "p1r_max_{$name}_v = $&p1r_max_v"
  if bit_min_v < $race_bit
    set race_bit = "$&bit_min_v"
  end
  if p1c_max_v > $race_p1c
    set race_p1c = "$&p1c_max_v"
  end
  if p1r_max_v > $race_p1r
    set race_p1r = "$&p1r_max_v"
  end
  let next = $n + 1
  set n = "$&next"
end
echo "race_bit_min_v = $race_bit"
echo "race_p1c_max_v = $race_p1c"
echo "race_p1r_max_v = $race_p1r"

* 1 MV DECISIONS
alterparam before=-1m
alterparam after=1m
reset
tran 0.1n 1.65u
let half = v(vdd)[0]/2
meas tran decide_fall_s trig v(p1c) val=half rise=1 td=1000n targ v(bit) val=half fall=1 td=1000n
meas tran decide_rise_s trig v(p1c) val=half rise=1 td=1500n targ v(bit) val=half rise=1 td=1500n
meas tran comparator_idd_a avg i(vddcmp) from=1050n to=1550n
let decide_fall_ns = decide_fall_s*1e9
let decide_rise_ns = decide_rise_s*1e9
let comparator_idd_ua = -comparator_idd_a*1e6
echo "decide_fall_ns = $&decide_fall_ns"
echo "decide_rise_ns = $&decide_rise_ns"
echo "comparator_idd_ua = $&comparator_idd_ua"
rusage time
.endc
.end
