* ota2 loop gain in the hold phase

* The OTA is placed as its two halves, ota2_core and ota2_cmfb, so that one pair of
* Tian probes between the core outputs and everything they drive breaks the DM loop
* (through Ci2) and the CM loop (through the SC CMFB) at the same place.
* The SC CMFB stays in AC as it stands in the hold phase: its switches are transistors
* held by p1 high, so bank b sits beside the sense capacitors and bank a is parked on
* vref and vbn. Capacitors carry no DC, so the charge that the switching would leave on
* them is set by ecmfb through lcmfb, which holds cmc - vbn at the output common mode
* minus vref at DC and is open over the whole sweep. lfbp and lfbn close the DM loop
* at DC in the same way.

.include circuits/ota2.sp

* FORCE
vdd vdd 0 {vdd}
vref vref 0 1.5
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vsense vdd vdda 0

* BIAS
xbias vdd 0 ibias1 ibias bias
xload1 ibias1 ibias1 vdd vdd sg13_hv_pmos w=9u l=1.5u

* DUT
xcore vdda 0 vref ibias inp inn drvp drvn cmc vbn ota2_core
xcmfb vdda 0 vref vbn outp outn cmc p1 p1b p2 p2b ota2_cmfb

* PROBES
vprbp drvp outp dc 0 ac 0
vprbn drvn outn dc 0 ac 0
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0

* DC POINT
ecmfb cmset 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vref)'
lcmfb cmset cmc 1e15
vswingp outp swingp dc 0
vswingn outn swingn dc 0
lfbp swingp inn 1e15
lfbn swingn inp 1e15

* INTEGRATOR LOADS
xcip outp inn cap_cmim w=13.66u l=13.66u  $ Ci2, 20 units
xcin outn inp cap_cmim w=13.66u l=13.66u
xtopp inp topp p2 p2b vdd 0 ota2_tg  $ top-plate switches, open in hold
xtopn inn topn p2 p2b vdd 0 ota2_tg
xparkp topp vref p1 p1b vdd 0 ota2_tg  $ top plates sit on vref in p1
xparkn topn vref p1 p1b vdd 0 ota2_tg
xcsdp topp vref cap_cmim w=12.22u l=12.22u  $ Cs2 + Cd2, 16 units
xcsdn topn vref cap_cmim w=12.22u l=12.22u
cwirep inp 0 10f
cwiren inn 0 10f
ccmpp outp 0 30f  $ StrongARM input pair
ccmpn outn 0 30f
cwireop outp 0 10f
cwireon outn 0 10f

.nodeset v(outp)=1.5 v(outn)=1.5 v(inp)=1.5 v(inn)=1.5 v(cmc)=0.85 v(vbn)=0.85

* MEASURE
.control
save all
op
let iota_ua = i(vsense)*1e6
let vcm_out = (v(outp) + v(outn))/2
let offset_mv = (v(outp) - v(outn))*1e3
let vsupply = v(vdd)
set vsupply = "$&vsupply"
print iota_ua vcm_out offset_mv

alter vprbp acmag=1
alter vprbn acmag=-1
ac dec 20 1 10g
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=-1
ac dec 20 1 10g
alter iprbp acmag=0
alter iprbn acmag=0
alter vprbp acmag=1
alter vprbn acmag=1
ac dec 20 1 10g
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
ac dec 20 1 10g
alter iprbp acmag=0
alter iprbn acmag=0

let tv = -(ac1.v(drvp) - ac1.v(drvn))/(ac1.v(outp) - ac1.v(outn))
let ti = -(ac2.i(vprbp) - ac2.i(vprbn))/(2 + ac2.i(vprbp) - ac2.i(vprbn))
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -(ac3.v(drvp) + ac3.v(drvn))/(ac3.v(outp) + ac3.v(outn))
let tic = -(ac4.i(vprbp) + ac4.i(vprbn))/(2 + ac4.i(vprbp) + ac4.i(vprbn))
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
let aol_db = db((ac1.v(drvp) - ac1.v(drvn))/(ac1.v(inp) - ac1.v(inn)))
let dm_db = db(tdm)
let dm_phase = cph(tdm)*180/pi
let cm_db = db(tcm)
let cm_phase = cph(tcm)*180/pi
meas ac gain_db find aol_db at=10
meas ac loop_db find dm_db at=10
meas ac f_loop when dm_db=0
meas ac dm_phase_u find dm_phase when dm_db=0
meas ac cm_loop_db find cm_db at=10
meas ac f_cm when cm_db=0
meas ac cm_phase_u find cm_phase when cm_db=0
let pm_deg = 180 + dm_phase_u
let cm_pm_deg = 180 + cm_phase_u
let f_loop_mhz = f_loop/1e6
let f_cm_mhz = f_cm/1e6
print gain_db pm_deg cm_pm_deg loop_db f_loop_mhz cm_loop_db f_cm_mhz

* integration phase, Cs2 and Cd2 on the inputs
* At ss_cold_high the operating point of this phase failed from scratch (timestep too small at
* ibias), so the shunt conductance of every node is raised for it alone.
option rshunt=1e12
alter vp1 dc=0
alter vp1b dc=$vsupply
alter vp2 dc=$vsupply
alter vp2b dc=0
op
alter vprbp acmag=1
alter vprbn acmag=-1
ac dec 20 1k 10g
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=-1
ac dec 20 1k 10g
let tv = -(ac5.v(drvp) - ac5.v(drvn))/(ac5.v(outp) - ac5.v(outn))
let ti = -(ac6.i(vprbp) - ac6.i(vprbn))/(2 + ac6.i(vprbp) - ac6.i(vprbn))
let tint = (tv*ti - 1)/(tv + ti + 2)
let int_db = db(tint)
let int_phase = cph(tint)*180/pi
meas ac f_int when int_db=0
meas ac int_phase_u find int_phase when int_db=0
let int_bfu_mhz = f_int/1e6
let int_pm_deg = 180 + int_phase_u
print int_bfu_mhz int_pm_deg

* gain with each output at vref +- 0.6 V, back in the hold phase
alter vp1 dc=$vsupply
alter vp1b dc=0
alter vp2 dc=0
alter vp2b dc=$vsupply
alter iprbp acmag=0
alter iprbn acmag=0
alter vswingp dc=0.6
alter vswingn dc=-0.6
op
let out_high = v(outp)
let out_low = v(outn)
print out_high out_low
alter vprbp acmag=1
alter vprbn acmag=-1
ac dec 10 1 100
let aol_swing_db = db((v(drvp) - v(drvn))/(v(inp) - v(inn)))
meas ac gain_swing_db find aol_swing_db at=10
print gain_swing_db
rusage time
.endc

.end
