* bias-like cell for the fold tests of resistors, capacitors and bipolars
.subckt bias_cell top vbe out vdd vss
* R in two segments
xres_1    top    mid    vss    rppd  w=0.5u l=70u
xres_2    mid    vss    vss    rppd  w=0.5u l=70u
xbjt      vbe    vbe    vss    vss   npn13G2
xsource   vbe    out    vdd    vdd   sg13_lv_pmos w=6u l=2u
xcomp     out    vdd    cap_cmim w=50u l=50u
.ends bias_cell
