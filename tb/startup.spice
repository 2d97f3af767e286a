* ============================================================================
* startup.spice  klaro_ref start-up from zero, ramps and enable
* ============================================================================

* fixture where klaro_ref is drawn alone
.include $ROOT/ip/klaro_amp.spice

.param ramp=1u en_start=0.1u en_rise=1u

* ----------------------------------------------------------------------------
* Supply ramp and enable edge
* ----------------------------------------------------------------------------
* In the ramp cases en follows the supply through its source resistor.
* The replica has its own supply so that vsupply carries the bias alone.
vsupply     vdd   0     pwl(0 0 0.1u 0 {0.1u+ramp} {vdd})
ven         en_drive 0  pwl(0 0 {en_start} 0 {en_start+en_rise} {vdd})
vreplica    vddr  0     pwl(0 0 0.1u 0 {0.1u+ramp} {vdd})
xen_res     en_drive en 0     rppd  w=0.5u l=20u

xref        vbp   vpa   vbe   vr    vtb   en    vdd   0     klaro_ref
xamp        vpa   vbe   vr    vtb   en    vdd   0     klaro_amp

* ----------------------------------------------------------------------------
* Replica of the core's vbp load
* ----------------------------------------------------------------------------
xtail       tail  vbp   vddr  vddr  sg13_lv_pmos w=80u l=2u ng=16
vtail       tail  tail_load 0
xtail_load  tail_load tail_load 0 0 sg13_lv_nmos w=4u  l=1u
xtrim_gates vddr  vbp   vddr  vddr  sg13_lv_pmos w=10u l=2u

.control
set num_threads=1
set wr_singlescale
save i(vtail) i(vsupply)

* ----------------------------------------------------------------------------
* Case 1, 1 us supply ramp, settled at 1.1 us
* ----------------------------------------------------------------------------
tran 10n 25u 0 20n uic
wrdata settle_1us.dat i(vtail)

* ----------------------------------------------------------------------------
* Case 2, 10 us supply ramp, settled at 10.1 us
* ----------------------------------------------------------------------------
alterparam ramp=10u
alterparam en_rise=10u
reset
tran 10n 35u 0 20n uic
wrdata settle_10us.dat i(vtail)

* ----------------------------------------------------------------------------
* Case 3, supply up with en low, en rises at 6 us in 1 ns
* ----------------------------------------------------------------------------
alterparam ramp=1u
alterparam en_start=6u
alterparam en_rise=1n
reset
tran 10n 30u 0 20n uic
wrdata settle_en.dat i(vtail)
let supply_current = -i(vsupply)
meas tran idd_off_avg avg supply_current from=4u to=6u
let idd_off_na = idd_off_avg*1e9
echo "idd_off_na = $&idd_off_na"

* ----------------------------------------------------------------------------
* Settling times
* ----------------------------------------------------------------------------
shell python3 $ROOT/tb/settle.py --case 1us settle_1us.dat 1.1e-6 --case 10us settle_10us.dat 10.1e-6 --case en settle_en.dat 6.001e-6

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
