* two-device cell for the fold tests
.subckt pair_cell a b g tail vdd vss
* sizing note
xleft     a      g      tail   tail   sg13_lv_pmos w=10u  l=2u   ng=2
xright    b      g      tail   tail   sg13_lv_pmos w=10u  l=2u   ng=2
xload     a      b      vss    vss    sg13_lv_nmos w=1u   l=1u
xcap      a      vss    cap_cmim w=10u l=10u
.ends pair_cell
