* ============================================================================
* conversion_time.spice  start-to-valid time of the first conversion
* ============================================================================
* The deck that includes this file holds the fixture, the macro and vin_src.

.control
set num_threads=1
save v(vdd) v(start) v(valid)

* The run ends 50 ns after valid rises, because nothing later is measured.
* The dac bridge holds valid at vdd/2 until reset, and no conversion can end
* before the power-on wait does, near 11.58 us, hence the time condition.
* The 90 us bound lies past the fine mode's time-out.
stop when time > 11u when v(valid) > 0.5
tran 2n 90u
let t_end = time[length(time)-1] + 5e-8
delete all
stop when time > $&t_end
resume

meas tran supply find v(vdd) at=2u
let half = supply / 2
meas tran t_start when v(start)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
let time_us = (t_valid - t_start) * 1e6
echo "time_us = $&time_us"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc
