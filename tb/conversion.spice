* KLARO code and ring ratio at Ve = +50 mV, one temperature
* ============================================================================
* drift_point.spice  one conversion of the drift bench
* ============================================================================
.include $ROOT/tb/harness.spice
.include $ROOT/ip/klaro.spice

vvin   vin_src   0 0.30
vstart start_src 0 pwl(0 0 12.002u 0 12.0021u {vdd} 12.0219u {vdd} 12.022u 0)

.control
set num_threads=1
save v(vdd) v(start) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xklaro.clk_p) v(xklaro.clk_n)
* The run ends 50 ns after valid rises, because nothing later is measured.
* The dac bridge holds valid at vdd/2 until reset, hence the time condition.
stop when time > 13u when v(valid) > 0.5
tran 2n 23u
let t_end = time[length(time)-1] + 5e-8
delete all
stop when time > $&t_end
resume
meas tran supply find v(vdd) at=11u
let half = supply / 2
meas tran t_start when v(start)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
let t_read = t_valid + 1e-8

* Code bits
meas tran l0 find v(code0) at=$&t_read
meas tran l1 find v(code1) at=$&t_read
meas tran l2 find v(code2) at=$&t_read
meas tran l3 find v(code3) at=$&t_read
meas tran l4 find v(code4) at=$&t_read
meas tran l5 find v(code5) at=$&t_read
meas tran l6 find v(code6) at=$&t_read
meas tran l7 find v(code7) at=$&t_read
let code = (l0 gt half) + 2*(l1 gt half) + 4*(l2 gt half) + 8*(l3 gt half) + 16*(l4 gt half) + 32*(l5 gt half) + 64*(l6 gt half) - 128*(l7 gt half)

* Ring periods over 40 cycles after the start
meas tran tp0 when v(xklaro.clk_p)=$&half rise=1 from=$&t_start
meas tran tp1 when v(xklaro.clk_p)=$&half rise=41 from=$&t_start
meas tran tn0 when v(xklaro.clk_n)=$&half rise=1 from=$&t_start
meas tran tn1 when v(xklaro.clk_n)=$&half rise=41 from=$&t_start
let ratio_counts = 128 * (1 - (tp1 - tp0) / (tn1 - tn0))
echo "code = $&code"
echo "ratio_counts = $&ratio_counts"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc
.end
