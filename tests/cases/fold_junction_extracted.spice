* two stripes of xdev with unequal junctions, the second with drain and source swapped
.subckt stripe_cell out in vss
X0 out in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.4p ps=2.1u w=5u l=1u pre_layout=0
C0 out vss 0.82f
.ends stripe_cell
