* one two-finger device for the junction tests of the fold
.subckt stripe_cell out in vss
xdev      out    in     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
.ends stripe_cell
