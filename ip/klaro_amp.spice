* ============================================================================
* klaro_amp.spice  VBE/R amplifier of the CTAT bias
* ============================================================================
* The input common mode is VBE, 0.75 V cold and 0.58 V hot. The pair runs
* near weak inversion with a long channel so that its drains keep headroom
* at ss, 1.08 V, 0 C and the tail stays saturated at ss, 1.08 V, 100 C.

.subckt klaro_amp output minus plus vtb en vdd vss

* ----------------------------------------------------------------------------
* Input pair and mirror load
* ----------------------------------------------------------------------------
* gm/ID 15 at L 4 um, 0.90 uA
xamp_in_r     vmir   plus   vtail  vss    sg13_lv_nmos w=2u    l=4u
* pair with xamp_in_r
xamp_in_be    output minus  vtail  vss    sg13_lv_nmos w=2u    l=4u
* gm/ID 12 at L 1 um, 0.90 uA, small for a high mirror pole
xamp_load_d   vmir   vmir   vdd    vdd    sg13_lv_pmos w=1u    l=1u
* pair with xamp_load_d
xamp_load     output vmir   vdd    vdd    sg13_lv_pmos w=1u    l=1u

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* gm/ID 19 at L 4 um, 1.8 uA
xamp_tail     vtail  vtb    vss    vss    sg13_lv_nmos w=8u    l=4u
* same density as xamp_tail
xtail_diode   vtb    vtb    vss    vss    sg13_lv_nmos w=8u    l=4u

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 3.8 pF, unity gain 2.3 to 5.1 MHz
xamp_comp     output vdd    cap_cmim                   w=50u   l=50u

* ----------------------------------------------------------------------------
* Disable, en low
* ----------------------------------------------------------------------------
* minimum-length switches to the off rail
xoff_amp      output en     vdd    vdd    sg13_lv_pmos w=0.5u  l=0.13u
xoff_mirror   vmir   en     vdd    vdd    sg13_lv_pmos w=0.5u  l=0.13u

.ends klaro_amp
