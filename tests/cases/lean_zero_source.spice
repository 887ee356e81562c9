* Magic's default output: the node's whole diffusion on X0, 0 on X1, which the kit would fill in
.subckt probe vdd vss gate fold tail
X0 fold gate tail vss sg13_hv_nmos ad=76p pd=513u as=6p ps=40u w=25u l=1u M=4
X1 fold gate tail vss sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=25u l=1u M=4
.ends
