* KLARO conversion aborted by en
* ============================================================================
* abort.spice  en dropped in the middle of a conversion
* ============================================================================
.include $ROOT/tb/harness.spice
.include $ROOT/ip/klaro.spice

* en falls 2 us into the conversion, while both counters run.
.param t_en_off = 14u
vvin     vin_src   0 0.25

.control
set num_threads=1
save v(vdd) v(start) v(valid) v(busy) v(fault) v(xklaro.vbp)
tran 2n 17u
meas tran supply find v(vdd) at=11u
let half = supply / 2
meas tran busy_running find v(busy) at=13.5u
meas tran busy_aborted find v(busy) at=14.5u
meas tran valid_peak max v(valid) from=12u to=17u
meas tran vbp_off find v(xklaro.vbp) at=16u
let busy_before = busy_running gt half
let busy_after = busy_aborted gt half
let valid_pulses = valid_peak gt half
echo "busy_before = $&busy_before"
echo "busy_after = $&busy_after"
echo "valid_pulses = $&valid_pulses"
echo "vbp_off_v = $&vbp_off"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc
.end
