* A junction area cut short by a broken write
.subckt probe vdd vss gate fold tail
X0 fold gate tail vss sg13_hv_nmos ad=5.5p pd=37.5u as=p ps=40u w=25u l=1u M=4
.ends
