* KLARO conversions at Ve = -60, 0 and +50 mV
* ============================================================================
* conv.spice  whole-circuit conversions across the input range
* ============================================================================
.include $ROOT/tb/harness.spice
.include $ROOT/ip/klaro.spice

vvin vin_src 0 0.19

.control
set num_threads=1
save v(vdd) v(start) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* Ve of -60, 0 and +50 mV
* Vin steps at each valid, and the tester starts the next conversion when
* busy falls, at least 100 ns later, which is over ten time constants of the
* 20 kohm source into the pair's gate.
* The dac bridge holds valid at vdd/2 until reset, and no conversion can end
* before the power-on wait does, near 11.58 us, hence the time condition.
stop when time > 11u when v(valid) > 0.5
tran 2n 60u
alter vvin 0.25
let t_next = time[length(time)-1] + 1e-7
delete all
stop when time > $&t_next when v(valid) > 0.5
resume
alter vvin 0.30
let t_next = time[length(time)-1] + 1e-7
delete all
stop when time > $&t_next when v(valid) > 0.5
resume

* The run ends 50 ns after the third valid, because nothing later is measured.
let t_end = time[length(time)-1] + 5e-8
delete all
stop when time > $&t_end
resume

* ----------------------------------------------------------------------------
* Codes at each valid
* ----------------------------------------------------------------------------
meas tran supply find v(vdd) at=2u
let half = supply / 2
let codes = vector(3)
let times = vector(3)
let k = 0
while k < 3
  let n = k + 1
  meas tran t_start when v(start)=$&half rise=$&n
  meas tran t_valid when v(valid)=$&half rise=$&n
  let t_read = t_valid + 1e-8
  meas tran l0 find v(code0) at=$&t_read
  meas tran l1 find v(code1) at=$&t_read
  meas tran l2 find v(code2) at=$&t_read
  meas tran l3 find v(code3) at=$&t_read
  meas tran l4 find v(code4) at=$&t_read
  meas tran l5 find v(code5) at=$&t_read
  meas tran l6 find v(code6) at=$&t_read
  meas tran l7 find v(code7) at=$&t_read
  let codes[k] = (l0 gt half) + 2*(l1 gt half) + 4*(l2 gt half) + 8*(l3 gt half) + 16*(l4 gt half) + 32*(l5 gt half) + 64*(l6 gt half) - 128*(l7 gt half)
  let times[k] = (t_valid - t_start) * 1e6
  let k = k + 1
end

let count_m60 = codes[0]
let count_0 = codes[1]
let count_p50 = codes[2]
let step_low = count_0 - count_m60
let step_high = count_p50 - count_0
let step_min = step_low
if step_high lt step_low
  let step_min = step_high
end
let span_counts = count_p50 - count_m60
let time_us = vecmax(times)
echo "count_m60 = $&count_m60"
echo "count_0 = $&count_0"
echo "count_p50 = $&count_p50"
echo "step_min = $&step_min"
echo "span_counts = $&span_counts"
echo "time_us = $&time_us"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc
.end
