* Two merged NMOS fingers pairs and a PMOS on node fold, written as ext2spice -d writes them
.subckt probe vdd vss gate bias fold tail out
X0 fold gate tail vss sg13_hv_nmos ad=5.5p pd=37.5u as=6p ps=40u w=25u l=1u M=4
X1 fold bias vdd vdd sg13_hv_pmos ad=6.5p pd=45u as=16p ps=0.162m w=30u l=3u M=2
X2 out bias
+ fold vdd sg13_hv_pmos ad=2p pd=12u as=3p ps=18u w=10u l=1u
X3 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=1u M=2
X4 fold out cap_cmim l=3u w=3u
X5 vss vss cap_cmim l=3u w=3u
C0 fold vss 1.25f
.ends
