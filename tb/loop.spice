* ============================================================================
* loop.spice  klaro_ref VBE/R amplifier loop gain and tail margin
* ============================================================================
* The loop is opened at vinject inside klaro_ref, a 0 V source between the
* amplifier output and the PMOS gate line that it drives (Middlebrook
* voltage injection). The compensation capacitor sits on the amplifier side,
* but the gate line still loads it by about a quarter near the crossing, so
* this figure reads 7 to 9 deg above a double injection of the same loop.

* ----------------------------------------------------------------------------
* Supplies and block
* ----------------------------------------------------------------------------
vsupply     vdd   0     {vdd}
vreplica    vddr  0     {vdd}
xen_res     vdd   en    0     rppd  w=0.5u l=20u

xref        vbp   en    vdd   0     klaro_ref

* ----------------------------------------------------------------------------
* Replica of the core's vbp load
* ----------------------------------------------------------------------------
xtail       tail  vbp   vddr  vddr  sg13_lv_pmos w=80u l=2u ng=8
vtail       tail  tail_load 0
xtail_load  tail_load tail_load 0 0 sg13_lv_nmos w=4u  l=1u
xtrim_gates vddr  vbp   vddr  vddr  sg13_lv_pmos w=10u l=2u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Amplifier tail margin
* ----------------------------------------------------------------------------
op
let tail_margin_mv = @n.xref.xamp_tail.nsg13_lv_nmos[vsat]*1000
echo "tail_margin_mv = $&tail_margin_mv"

* ----------------------------------------------------------------------------
* Loop gain T = -v(vamp)/v(vpa)
* ----------------------------------------------------------------------------
alter @v.xref.vinject[acmag]=1
ac dec 40 10 1g
let loop_gain = -v(xref.vamp)/v(xref.vpa)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)

* A loop without a unity-gain crossing prints no phase margin.
let dc_db = loop_db[0]
if dc_db <= 0
  echo "loop: gain below unity at low frequency, no crossing"
  quit 1
end
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz <= 0
  echo "loop: no unity-gain crossing"
  quit 1
end
meas ac unity_phase find loop_phase at=unity_hz
let pm_deg = 180 + unity_phase
let unity_mhz = unity_hz/1e6
echo "pm_deg = $&pm_deg"
echo "unity_mhz = $&unity_mhz"
echo "dc_gain_db = $&dc_db"
.endc

.end
