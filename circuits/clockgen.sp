.subckt clockgen vdd vss vddd clk rst p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb p1c

* CLK UP SHIFTER
xm1 clkn clk vss vss sg13_hv_nmos w=1u l=0.45u  $ local complement at vddd
xm2 clkn clk vddd vddd sg13_hv_pmos w=2u l=0.4u  $ hv PMOS still has 0.4 V overdrive at 1.08 V, slow
xm3 clkhn clk vss vss sg13_hv_nmos w=4u l=0.45u  $ must beat xm5 at vddd 1.08 V, slow
xm4 clkh clkn vss vss sg13_hv_nmos w=4u l=0.45u  $ same as xm3
xm5 clkhn clkh vdd vdd sg13_hv_pmos w=0.5u l=1u  $ weak and long so the pull-down wins
xm6 clkh clkhn vdd vdd sg13_hv_pmos w=0.5u l=1u  $ same as xm5

* RST UP SHIFTER
xm7 rstn rst vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm1
xm8 rstn rst vddd vddd sg13_hv_pmos w=2u l=0.4u  $ as xm2
xm9 rsthn rst vss vss sg13_hv_nmos w=4u l=0.45u  $ as xm3
xm10 rsth rstn vss vss sg13_hv_nmos w=4u l=0.45u  $ as xm3
xm11 rsthn rsth vdd vdd sg13_hv_pmos w=0.5u l=1u  $ as xm5
xm12 rsth rsthn vdd vdd sg13_hv_pmos w=0.5u l=1u  $ as xm5

* NON-OVERLAP NOR GATES
xm13 n1 clkhn vss vss sg13_hv_nmos w=1u l=0.45u  $ drives one inverter
xm14 n1 p2d vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm13
xm15 n1s clkhn vdd vdd sg13_hv_pmos w=1u l=1u  $ weak series pair, sets the non-overlap gap
xm16 n1 p2d n1s vdd sg13_hv_pmos w=1u l=1u  $ as xm15
xm17 n2 clkh vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm13
xm18 n2 p1d vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm13
xm19 n2s clkh vdd vdd sg13_hv_pmos w=1u l=1u  $ as xm15
xm20 n2 p1d n2s vdd sg13_hv_pmos w=1u l=1u  $ as xm15

* PHASE 1 DRIVERS
xm21 p1b n1 vss vss sg13_hv_nmos w=2u l=0.45u  $ 0.3 pF in about 1 ns
xm22 p1b n1 vdd vdd sg13_hv_pmos w=5u l=0.4u  $ as xm21
xm23 p1 p1b vss vss sg13_hv_nmos w=2u l=0.45u  $ as xm21
xm24 p1 p1b vdd vdd sg13_hv_pmos w=5u l=0.4u  $ as xm21
xm25 p1db p1 vss vss sg13_hv_nmos w=0.85u l=0.45u  $ weaker, sets the bottom-plate delay
xm26 p1db p1 vdd vdd sg13_hv_pmos w=2.1u l=0.4u  $ as xm25
xm27 p1d p1db vss vss sg13_hv_nmos w=0.85u l=0.45u  $ as xm25
xm28 p1d p1db vdd vdd sg13_hv_pmos w=2.1u l=0.4u  $ as xm25

* PHASE 2 DRIVERS
xm29 p2b n2 vss vss sg13_hv_nmos w=2u l=0.45u  $ as xm21
xm30 p2b n2 vdd vdd sg13_hv_pmos w=5u l=0.4u  $ as xm21
xm31 p2 p2b vss vss sg13_hv_nmos w=2u l=0.45u  $ as xm21
xm32 p2 p2b vdd vdd sg13_hv_pmos w=5u l=0.4u  $ as xm21
xm33 p2db p2 vss vss sg13_hv_nmos w=0.85u l=0.45u  $ as xm25
xm34 p2db p2 vdd vdd sg13_hv_pmos w=2.1u l=0.4u  $ as xm25
xm35 p2d p2db vss vss sg13_hv_nmos w=0.85u l=0.45u  $ as xm25
xm36 p2d p2db vdd vdd sg13_hv_pmos w=2.1u l=0.4u  $ as xm25

* RST LATCH, TRANSPARENT IN P2
xm37 lqa rsth vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum logic
xm38 lq p2b lqa vdd sg13_hv_pmos w=1u l=0.4u  $ minimum logic
xm39 lq p2 lqb vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum logic
xm40 lqb rsth vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum logic
xm41 rp lq vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum logic
xm42 rp lq vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum logic
xm43 lqc rp vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ keeper, weaker than the input stage
xm44 lq p2 lqc vdd sg13_hv_pmos w=0.5u l=0.4u  $ keeper
xm45 lq p2b lqd vss sg13_hv_nmos w=0.5u l=0.45u  $ keeper
xm46 lqd rp vss vss sg13_hv_nmos w=0.5u l=0.45u  $ keeper

* RESET AND COMPARATOR PHASES
* p1r and p1c decode p1b with the latched RST only. RST changes at the CLK fall while p1 is still high,
* so gating with RST itself would glitch both at the end of p1.
xm47 p1r p1b vss vss sg13_hv_nmos w=1u l=0.45u  $ 0.1 pF in a few ns
xm48 p1r lq vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm47
xm49 p1rs p1b vdd vdd sg13_hv_pmos w=4u l=0.4u  $ series pair
xm50 p1r lq p1rs vdd sg13_hv_pmos w=4u l=0.4u  $ as xm49
xm51 p1rb p1r vss vss sg13_hv_nmos w=1u l=0.45u  $ 0.1 pF in a few ns
xm52 p1rb p1r vdd vdd sg13_hv_pmos w=2.5u l=0.4u  $ as xm51
xm53 p1c p1b vss vss sg13_hv_nmos w=1u l=0.45u  $ comparator clock input, about 20 fF
xm54 p1c rp vss vss sg13_hv_nmos w=1u l=0.45u  $ as xm53
xm55 p1cs p1b vdd vdd sg13_hv_pmos w=4u l=0.4u  $ series pair
xm56 p1c rp p1cs vdd sg13_hv_pmos w=4u l=0.4u  $ as xm55

* WIRING
cwp1 p1 vss 20f  $ route to both integrators
cwp1b p1b vss 20f
cwp1d p1d vss 20f
cwp1db p1db vss 20f
cwp2 p2 vss 20f
cwp2b p2b vss 20f
cwp2d p2d vss 20f
cwp2db p2db vss 20f
cwp1r p1r vss 20f
cwp1rb p1rb vss 20f
cwp1c p1c vss 10f  $ route to the comparator only
cwclk clkh vss 5f  $ shifter outputs to the NOR gates
cwclkn clkhn vss 5f

.ends clockgen
