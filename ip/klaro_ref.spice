* ============================================================================
* klaro_ref.spice  CTAT tail bias with start-up and enable
* ============================================================================
* The slope of I_T over temperature is tuned by the widths of xdiff_sink
* (k_B) and xdiff_source (k_A) and by the length of xbeta_res (R_B).
* PMOS fingers stay at 10 um or less because the kit's PMOS model loses
* most of its current above about 15 um per finger.
* The VBE/R loop closes outside this block. klaro_amp reads vbe and vr,
* drives the PMOS gate line at gate and takes its tail current from vtb.

.subckt klaro_ref vbp gate vbe vr vtb en vdd vss

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
xen_n         en_n  en    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xen_p         en_n  en    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u

* ----------------------------------------------------------------------------
* Beta multiplier, I_B 6.0 uA
* ----------------------------------------------------------------------------
* R_B and k_B were set together against the ring ratio at Ve = +50 mV
* (ratio_temp testbench). A short R_B drives I_B further into square law,
* and only then does I_T flatten at 100 C as much as the core needs.
* square law, gm/ID 5.2 at L 4 um, 6.0 uA
xbeta_diode   vbn   vbn   vss   vss   sg13_lv_nmos w=1u    l=4u
* K = 4, gm/ID 9.7 at L 4 um, 6.0 uA
xbeta_source  vpb   vbn   nbs   vss   sg13_lv_nmos w=4u    l=4u
* R_B 31 kohm, 0.18 V at 6.0 uA, sets the curvature of I_T
xbeta_res     nbs   vss   vss   rppd               w=0.5u  l=60u
* gm/ID 7.1 at L 2 um, 6.0 uA
xbeta_mirror  vbn   vpb   vdd   vdd   sg13_lv_pmos w=4u    l=2u
* same density as xbeta_mirror
xbeta_load    vpb   vpb   vdd   vdd   sg13_lv_pmos w=4u    l=2u

* ----------------------------------------------------------------------------
* VBE over R_A, I_A 5.0 uA
* ----------------------------------------------------------------------------
* gm/ID 12 at L 2 um, 5.0 uA, gm/ID table
xbjt_source   vbe   gate  vdd   vdd   sg13_lv_pmos w=12u   l=2u ng=2
* diode, VBE 0.71 V at 5 uA, 27 C
xbjt          vbe   vbe   vss   vss   npn13G2
* same as xbjt_source
xres_source   vr    gate  vdd   vdd   sg13_lv_pmos w=12u   l=2u ng=2
* R_A 143 kohm in four segments
xres_a1       vr    ra1   vss   rppd               w=0.5u  l=70u
xres_a2       ra1   ra2   vss   rppd               w=0.5u  l=70u
xres_a3       ra2   ra3   vss   rppd               w=0.5u  l=70u
xres_a4       ra3   vss   vss   rppd               w=0.5u  l=70u

* ----------------------------------------------------------------------------
* Tail current of klaro_amp
* ----------------------------------------------------------------------------
* 1.7 uA, halved with R_B to hold the loop crossing and tail margin
xtail_source  vtb   vpb   vdd   vdd   sg13_lv_pmos w=1u    l=2u

* ----------------------------------------------------------------------------
* Difference k_A I_A - k_B I_B and output
* ----------------------------------------------------------------------------
* k_A 1.40, 7.0 uA, sets I_T 40 uA at 27 C
xdiff_source  vdiff gate  vdd   vdd   sg13_lv_pmos w=16.85u l=2u ng=2
* k_B 0.565, 3.3 uA, sets the slope of I_T with R_B
xdiff_sink    vdiff vbn   vss   vss   sg13_lv_nmos w=0.565u l=4u
* gm/ID 9.8 at L 4 um, 3.7 uA
xdiff_diode   vdiff vdiff vss   vss   sg13_lv_nmos w=2.5u  l=4u
* pair with xdiff_diode
xout_sink     vbp   vdiff vss   vss   sg13_lv_nmos w=2.5u  l=4u
* core tail is 10 times wider, gm/ID 11 at L 2 um, 3.9 uA
xout_diode    vbp   vbp   vdd   vdd   sg13_lv_pmos w=8u    l=2u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Each loop has a sense inverter with a weak pull-up. Once the loop runs the
* sense device holds its node low, and only the pull-up current remains.
* 0.19 uA at 1.2 V
xstart_a_weak vsa   en_n  vdd   vdd   sg13_lv_pmos w=0.15u l=30u
* trips near V_T 0.25 V, far below VBE
xstart_a_sens vsa   vr    vss   vss   sg13_lv_nmos w=1u    l=1u
* pulls the PMOS gate line down
xstart_a      gate  vsa   vss   vss   sg13_lv_nmos w=0.5u  l=1u
* 0.19 uA at 1.2 V
xstart_b_weak vsb   en_n  vdd   vdd   sg13_lv_pmos w=0.15u l=30u
* 8 times the density of xbeta_diode
xstart_b_sens vsb   vbn   vss   vss   sg13_lv_nmos w=2u    l=1u
* pulls the PMOS gate line down
xstart_b      vpb   vsb   vss   vss   sg13_lv_nmos w=0.5u  l=1u

* ----------------------------------------------------------------------------
* Disable, en low
* ----------------------------------------------------------------------------
* minimum-length switches to the off rails
xoff_beta_p   vpb   en    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u
xoff_out      vbp   en    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u
xoff_beta_n   vbn   en_n  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xoff_bjt      vbe   en_n  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xoff_tail     vtb   en_n  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xoff_diff     vdiff en_n  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xoff_start_a  vsa   en_n  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xoff_start_b  vsb   en_n  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

.ends klaro_ref
