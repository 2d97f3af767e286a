* flat extraction in the form that signoff extract writes
.subckt pair_cell a b g tail vdd vss
X0 a g tail tail sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
X1 tail g a tail sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=2u pre_layout=0
X2 b g tail tail sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X3 tail g b tail sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X4 tail tail tail tail sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=2u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos
+ w=5u l=2u
X6 a b vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X7 a vss cap_cmim w=10u l=10u
C0 a vss 1.25f
C1 b vss 1.31f
.ends pair_cell
