.subckt bias vdd vss ibias1 ibias2

* CONSTANT-GM CORE
xm3 vbn vbp vdd vdd sg13_hv_pmos w=18u l=4u
xm4 vbp vbp vdd vdd sg13_hv_pmos w=18u l=4u
xm1 vbn vbn vss vss sg13_hv_nmos w=4u l=4u  $ 10 uA
xm2 vbp vbn ns vss sg13_hv_nmos w=16u l=4u  $ four times xm1
xr1 ns vss vss rppd w=1u l=75u  $ about 19.5 kOhm for 10 uA

* START-UP
xms1 vbp st vss vss sg13_hv_nmos w=1u l=1u  $ pulls the PMOS gates down while the core is off
xms2 st vbn vss vss sg13_hv_nmos w=4u l=2u
xms3 st vss vdd vdd sg13_hv_pmos w=0.5u l=40u  $ weak pull-up, about 0.3 uA

* OUTPUTS
xmo1 ibias1 vbn vss vss sg13_hv_nmos w=4u l=4u
xmo2 ibias2 vbn vss vss sg13_hv_nmos w=4u l=4u
.ends bias
