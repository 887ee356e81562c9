* clockgen phases, gaps and supply current

* OPTIONS
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PARAMETERS
.param period=500n

* FORCE
vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
vclkin clkin 0 pulse(0 {vddd} 50n 1n 1n {period/2-1n} {period})
xclkbuf clk clkin vlogic 0 sg13g2_buf_1
xrstbuf rst 0 vlogic 0 sg13g2_buf_1
cwclk clk 0 20f  $ route from the logic
cwrst rst 0 20f

* DUT
xdut vdd 0 vddd clk rst p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb p1c clockgen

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

* The comparator is the load of p1c. It sits on its own supply and sees 0.1 V so it decides cleanly.
vsigp sigp 0 1.55
vsign sign 0 1.45
rsigp sigp inp 1k
rsign sign inn 1k
xcinp inp 0 cap_cmim w=3u l=3u m=20
xcinn inn 0 cap_cmim w=3u l=3u m=20
xcmp vddcmp 0 vddd inp inn p1c p1r bit bitb bitl comparator
xcbit bit 0 cap_cmim w=3u l=3u m=7
xcbitb bitb 0 cap_cmim w=3u l=3u m=7
cwbit bit 0 20f  $ route to both integrators
cwbitb bitb 0 20f

* MEASURE
.control
set num_threads=1
save vdd p1 p1d p2 p2d p1c vdd#branch vddd#branch
tran 0.05n 1.1u
let half = v(vdd)[0]/2
meas tran gap12_s trig v(p1d) val=half fall=2 targ v(p2) val=half rise=2
meas tran gap21_s trig v(p2d) val=half fall=2 targ v(p1) val=half rise=2
meas tran bottom1_s trig v(p1) val=half fall=2 targ v(p1d) val=half fall=2
meas tran bottom2_s trig v(p2) val=half fall=2 targ v(p2d) val=half fall=2
meas tran idd_a avg i(vdd) from=550n to=1050n
meas tran iddd_a avg i(vddd) from=550n to=1050n
let gap12_ns = gap12_s*1e9
let gap21_ns = gap21_s*1e9
let bottom1_ns = bottom1_s*1e9
let bottom2_ns = bottom2_s*1e9
let idd_ua = -idd_a*1e6
let iddd_ua = -iddd_a*1e6
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "bottom1_ns = $&bottom1_ns"
echo "bottom2_ns = $&bottom2_ns"
echo "clockgen_idd_ua = $&idd_ua"
echo "clockgen_iddd_ua = $&iddd_ua"
rusage time
.endc
.end
