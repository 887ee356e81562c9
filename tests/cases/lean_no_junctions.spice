* A device line without its junctions, as ext2spice writes with no area extraction
.subckt probe vdd vss gate fold tail
X0 fold gate tail vss sg13_hv_nmos w=25u l=1u M=4
.ends
