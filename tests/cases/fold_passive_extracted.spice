* flat extraction in the form that signoff extract writes
.subckt bias_cell top vbe out vdd vss
X0 vbe out vdd vdd sg13_lv_pmos ad=1.2p pd=6.8u as=1.2p ps=6.8u w=6u l=2u pre_layout=0
X1 mid top vss rppd w=0.5u l=69.98u b=0
X2 vss vss vss rppd w=0.5u l=69.98u b=0
X3 mid vss vss rppd w=0.5u l=69.98u b=0
X4 vbe vbe vss vss npn13G2 le=0.9u we=0.07u Nx=1
X5 out vdd cap_cmim l=50u w=50u
C0 top vss 2.41f
C1 out vss 0.77f
.ends bias_cell
