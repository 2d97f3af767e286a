* ============================================================================
* loop.spice  VBE/R amplifier loop gain and tail margin
* ============================================================================
* The loop is opened between klaro_amp's output (vamp) and klaro_ref's gate
* line input (vpa). Voltage injection alone read 7 to 9 deg high, because the
* gate line loads vamp by about a quarter near the crossing. Middlebrook's
* double injection combines a voltage and a current run and is exact for any
* load.

* fixture where klaro_amp is drawn alone
.include $ROOT/ip/klaro_ref.spice

* ----------------------------------------------------------------------------
* Supplies and blocks
* ----------------------------------------------------------------------------
vsupply     vdd   0     {vdd}
vreplica    vddr  0     {vdd}
xen_res     vdd   en    0     rppd  w=0.5u l=20u

xref        vbp   vpa   vbe   vr    vtb   en    vdd   0     klaro_ref
xamp        vamp  vbe   vr    vtb   en    vdd   0     klaro_amp

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
vinject     vamp  vpa   dc 0  ac 0
iinject     0     vpa   dc 0  ac 0

* ----------------------------------------------------------------------------
* Replica of the core's vbp load
* ----------------------------------------------------------------------------
xtail       tail  vbp   vddr  vddr  sg13_lv_pmos w=80u l=2u ng=16
vtail       tail  tail_load 0
xtail_load  tail_load tail_load 0 0 sg13_lv_nmos w=4u  l=1u
xtrim_gates vddr  vbp   vddr  vddr  sg13_lv_pmos w=10u l=2u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Amplifier tail margin
* ----------------------------------------------------------------------------
op
let tail_margin_mv = @n.xamp.xamp_tail.nsg13_lv_nmos[vsat]*1000
echo "tail_margin_mv = $&tail_margin_mv"

* ----------------------------------------------------------------------------
* Voltage injection, T_v = -v(vamp)/v(vpa)
* ----------------------------------------------------------------------------
alter @vinject[acmag]=1
ac dec 40 10 1g
let loop_v = -v(vamp)/v(vpa)

* ----------------------------------------------------------------------------
* Current injection into vpa, T_i = -i_driver/i_load
* ----------------------------------------------------------------------------
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 10 1g
let loop_i = -i(vinject)/(i(vinject) + 1)

* ----------------------------------------------------------------------------
* Loop gain and phase margin
* ----------------------------------------------------------------------------
let loop_gain  = (ac1.loop_v*loop_i - 1)/(ac1.loop_v + loop_i + 2)
let loop_db    = db(loop_gain)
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

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
