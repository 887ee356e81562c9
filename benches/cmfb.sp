* SC CMFB start-up of both OTAs from either rail, RST held

* OPTIONS
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/artsig.sp

* PARAMETERS
.param tperiod=500n
.param from_supply=0

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref_source vref_board 0 1.5
rref vref_board vref 10  $ board reference, as in the conversion deck
cref vref 0 100n  $ board decoupling

* INPUT
vin_source vin_board 0 0.85
rin vin_board vin 1k  $ multiplexed channel
cin vin 0 10p  $ pin and multiplexer

* CLOCK AND RESET
* CLK starts high, so the operating point is taken in p1 with both integrators shorted. The RST
* latch, the clock buffer and the clock generator's p1 state are given by nodesets, as in the
* conversion deck, without which the operating point failed at slow with every block drawn.
vclk clk_source 0 pulse({vddd} 0 {tperiod/2} 1n 1n {tperiod/2 - 1n} {tperiod})
xclk_buffer clk clk_source vddd 0 sg13g2_buf_4  $ same drive as the conversion deck
vreset reset_source 0 {vddd}
xrst_buffer rst reset_source vddd 0 sg13g2_buf_1  $ as mod_rst leaves the logic
.nodeset v(xdut.xclockgen.lq)=0 v(clk)={vddd} v(xclk_buffer.net1)=0
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.p2d)=0 v(xdut.p2db)={vdd} v(xdut.p1r)={vdd} v(xdut.p1rb)=0 v(xdut.p1c)=0 v(xdut.xclockgen.rp)={vdd}
.nodeset v(xdut.xclockgen.clkh)={vdd} v(xdut.xclockgen.clkhn)=0 v(xdut.xclockgen.rsth)={vdd} v(xdut.xclockgen.rsthn)=0

* DUT
xdut vdd 0 vddd vref vin clk rst bitl y1p y1n y2p y2n artsig
xbitl_load bitl 0 cap_cmim w=2.5u l=2.5u  $ adc_bridge input and its wire, about 10 fF

* START STATE
* The CMFB holds its state on capacitors only, so the gate of the current sinks can start at
* either rail. A switch holds each gate at the start voltage through the operating point and
* opens 2 ns into the run; everything else is solved around it. A switch, not an .ic, because
* ngspice drops an .ic where the operating point falls back to a transient, as it did at slow
* with the first drawing of integrator1.
* The integrators are extracted netlists, which are flat, so their inner nets read xota_cmc, not
* xota.cmc. signoff renames such probes one level down only, and a name that misses makes a new,
* unconnected node. The target therefore dips by 0.1 V while the switches are closed, and the
* charge that each switch carries shows that it holds a real gate. From the supply rail the start
* clamp of each CMFB draws a steady current through its switch, so the charge of the dip is taken
* against that of the 0.5 ns before it, and the start is read at 1.9 ns, before the switches open,
* since the clamp pulls cmc off the rail within a nanosecond after.
.param start_level={from_supply*vdd}
.param dip={0.1 - 0.2*from_supply}
vcmc_target cmc_target 0 pwl(0 {start_level} 0.5n {start_level} 1n {start_level + dip} 1.5n {start_level})
vhold hold 0 pwl(0 1 2n 1 2.1n 0)  $ closes the switches until 2 ns
vsense1 cmc_target hold1 0
vsense2 cmc_target hold2 0
shold1 hold1 xdut.xintegrator1.xota_cmc hold 0 hold_switch
shold2 hold2 xdut.xintegrator2.xota_cmc hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* MEASURE
* The output common mode of each OTA is read 5 ns before every CLK rise, at the end of p2.
* A count is the first cycle from which every later reading is within 20 mV of VREF. The run
* has 24 cycles, and a count needs at least 8 settled readings behind it.
.control
set num_threads=1
save y1p y1n y2p y2n vref cmc_target vsense1#branch vsense2#branch xdut.xintegrator1.xota_cmc xdut.xintegrator2.xota_cmc
save xdut.xintegrator1.xota_vbn xdut.xintegrator2.xota_vbn

* HOLD CHECK
* The run stops at 3 ns, after the dip, and goes on only if both switches carried charge.
stop when time > 3n
tran 1n 12u 0 5n
meas tran hold1_charge integ vsense1#branch from=0.5n to=1n
meas tran hold2_charge integ vsense2#branch from=0.5n to=1n
meas tran hold1_base integ vsense1#branch from=0 to=0.5n
meas tran hold2_base integ vsense2#branch from=0 to=0.5n
let hold1_fc = 1e15*abs(hold1_charge - hold1_base)
let hold2_fc = 1e15*abs(hold2_charge - hold2_base)
print hold1_fc hold2_fc
if hold1_fc < 5 or hold2_fc < 5
  echo "a hold switch carried no charge, so it holds no CMFB gate"
  rusage time
  quit
end
delete all
resume

meas tran start_target find v(cmc_target) at=1.9n
meas tran cmc1_start find v(xdut.xintegrator1.xota_cmc) at=1.9n
meas tran cmc2_start find v(xdut.xintegrator2.xota_cmc) at=1.9n
meas tran cmc1_end find v(xdut.xintegrator1.xota_cmc) at=11.995u
meas tran cmc2_end find v(xdut.xintegrator2.xota_cmc) at=11.995u
meas tran vbn1_end find v(xdut.xintegrator1.xota_vbn) at=11.995u
meas tran vbn2_end find v(xdut.xintegrator2.xota_vbn) at=11.995u
let cmc_vbn1_mv = 1000*(cmc1_end - vbn1_end)
let cmc_vbn2_mv = 1000*(cmc2_end - vbn2_end)
print cmc_vbn1_mv cmc_vbn2_mv
let start_error = abs(cmc1_start - start_target) + abs(cmc2_start - start_target)
set started = 1
if start_error > 0.05
  set started = 0
end

* END OF EACH CYCLE
let cm1 = (v(y1p) + v(y1n))/2 - v(vref)
let cm2 = (v(y2p) + v(y2n))/2 - v(vref)
linearize cm1 cm2
let cycles = 24
let last1 = 0
let last2 = 0
let k = 1
while k <= cycles
  let index = 500*k - 5
  if abs(cm1[index]) >= 0.02
    let last1 = k
  end
  if abs(cm2[index]) >= 0.02
    let last2 = k
  end
  let k = k + 1
end
let cm1_cycle1_mv = 1000*cm1[495]
let cm2_cycle1_mv = 1000*cm2[495]
let cm1_cycle4_mv = 1000*cm1[1995]
let cm2_cycle4_mv = 1000*cm2[1995]
let cm1_end_mv = 1000*cm1[500*cycles - 5]
let cm2_end_mv = 1000*cm2[500*cycles - 5]
print cm1_cycle1_mv cm2_cycle1_mv cm1_cycle4_mv cm2_cycle4_mv cm1_end_mv cm2_end_mv

* SETTLED COMMON MODE
* The banks hold out_cm - VREF = cmc - vbn plus the charge that the clocks leave in them, so
* both are printed for the last cycle, with the common mode at the end of p1 as well. cmc - vbn
* is printed before linearize, which starts a plot without the measures.
let cm1_p1_end_mv = 1000*cm1[500*cycles - 255]
let cm2_p1_end_mv = 1000*cm2[500*cycles - 255]
print cm1_p1_end_mv cm2_p1_end_mv

* SETTLED COUNTS
* The figure is left out when either loop has not settled well inside the run.
let ota1_cycles = last1 + 1
let ota2_cycles = last2 + 1
let idle_cycles = ota1_cycles
if ota2_cycles > ota1_cycles
  let idle_cycles = ota2_cycles
end
print ota1_cycles ota2_cycles
if $started eq 0
  echo "the CMFB gates did not start at the rail"
else
  if idle_cycles <= cycles - 8
    print idle_cycles
  else
    echo "the common mode has not settled within the run"
  end
end
rusage time
.endc

.end
