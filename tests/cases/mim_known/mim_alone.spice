* A MIM cell with a known 12.5 fF between its plates, split in two, and other couplings beside it
.subckt mim_cell VSUBS
X0 c1_top m3_bottom sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
C0 m3_bottom c1_top 10f
C1 c1_top m3_bottom 2500a
C2 c1_top VSUBS 1.9f
C3 m3_bottom VSUBS 8.9f
.ends
