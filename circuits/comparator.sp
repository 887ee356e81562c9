.subckt comparator vdd vss vddd inp inn p1c p1r bit bitb bitl

* STRONGARM
xm1 tail p1c vss vss sg13_hv_nmos w=4u l=0.45u  $ clocked tail, fast turn-on
xm2 xp inp tail vss sg13_hv_nmos w=4u l=1u  $ 4 um2 keeps the offset to a few mV
xm3 xn inn tail vss sg13_hv_nmos w=4u l=1u  $ as xm2
xm4 om on xp vss sg13_hv_nmos w=2u l=0.45u  $ regeneration, short for speed
xm5 on om xn vss sg13_hv_nmos w=2u l=0.45u  $ as xm4
xm6 om on vdd vdd sg13_hv_pmos w=1u l=0.4u  $ regeneration
xm7 on om vdd vdd sg13_hv_pmos w=1u l=0.4u  $ as xm6
xm8 om p1c vdd vdd sg13_hv_pmos w=1u l=0.4u  $ precharge
xm9 on p1c vdd vdd sg13_hv_pmos w=1u l=0.4u  $ precharge
xm10 xp p1c vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ precharge of the inner nodes against memory
xm11 xn p1c vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ as xm10

* Equal inverters isolate the latch outputs, because the SR gates load them by their own state and
* gave the decision a hysteresis of more than 1 mV.
xm12 set om vss vss sg13_hv_nmos w=1u l=0.45u  $ trips low, ignores the common-mode dip
xm13 set om vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ as xm12
xm14 reset on vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm12
xm15 reset on vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ as xm12

* SR LATCH WITH SET
xm16 bit reset vss vss sg13_hv_nmos w=1u l=0.45u  $ 0.1 pF of DAC gating in a few ns
xm17 bit bitb vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm16
xm18 bita reset vdd vdd sg13_hv_pmos w=4u l=0.4u  $ series pull-up
xm19 bit bitb bita vdd sg13_hv_pmos w=4u l=0.4u  $ as xm18
xm20 bitb set vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm16
xm21 bitb bit vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm16
xm22 bitb p1r vss vss sg13_hv_nmos w=1u l=0.45u  $ set, the only active input in cycle 0
xm23 bitba p1r vdd vdd sg13_hv_pmos w=6u l=0.4u  $ three in series
xm24 bitbb set bitba vdd sg13_hv_pmos w=6u l=0.4u  $ as xm23
xm25 bitb bit bitbb vdd sg13_hv_pmos w=6u l=0.4u  $ as xm23

* DOWN SHIFTER TO VDDD
xm26 bitl bitb vss vss sg13_hv_nmos w=0.5u l=0.45u  $ drives one bridge input
xm27 bitl bitb vddd vddd sg13_hv_pmos w=1u l=0.4u  $ thick oxide takes the 3.3 V gate

.ends comparator
