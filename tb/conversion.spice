* KLARO conversions at one input, started as soon as busy falls
* ============================================================================
* conversion.spice  whole-circuit conversions at one input
* ============================================================================
* The command bench that runs this deck sets ve (V) and fine_mode, and, as
* .csparam, conversions (1 or 2) and stop_count (128 or 512) after the title.
.include $ROOT/tb/harness.spice
.include $ROOT/ip/klaro.spice

vvin vin_src 0 {0.25 + ve}

.control
set num_threads=1
save v(vdd) i(vsupply) v(start) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xklaro.clk_p) v(xklaro.clk_n)

* Stop at each valid
* The dac bridge holds valid at vdd/2 until reset, and no conversion can end
* before the power-on wait does, near 11.58 us, hence the time condition.
* The run ends 50 ns after the last valid, because nothing later is measured.
stop when time > 11u when v(valid) > 0.5
tran 2n 90u
let k = 1
while k < conversions
  let t_next = time[length(time)-1] + 1e-7
  delete all
  stop when time > $&t_next when v(valid) > 0.5
  resume
  let k = k + 1
end
let t_end = time[length(time)-1] + 5e-8
delete all
stop when time > $&t_end
resume

* ----------------------------------------------------------------------------
* Code and time of each conversion
* ----------------------------------------------------------------------------
meas tran supply find v(vdd) at=2u
let half = supply / 2
* vector(1) is a scalar that can't be indexed, hence the spare element.
let codes = vector(conversions + 1)
let times = vector(conversions + 1)
let k = 0
while k < conversions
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
  if k eq 0
    let t_first = t_start
  end
  let k = k + 1
end
let code = codes[0]
let time_us = times[0]
echo "code = $&code"
echo "time_us = $&time_us"
if conversions gt 1
  let code_next = codes[1]
  echo "code_next = $&code_next"
end

* Ring periods over 40 cycles after the first start
meas tran tp0 when v(xklaro.clk_p)=$&half rise=1 from=$&t_first
meas tran tp1 when v(xklaro.clk_p)=$&half rise=41 from=$&t_first
meas tran tn0 when v(xklaro.clk_n)=$&half rise=1 from=$&t_first
meas tran tn1 when v(xklaro.clk_n)=$&half rise=41 from=$&t_first
let ratio_counts = stop_count * (1 - (tp1 - tp0) / (tn1 - tn0))
echo "ratio_counts = $&ratio_counts"

* Supply current with the rings running, 12.5 to 14.5 us, inside the first
* conversion, which starts near 11.6 us and lasts at least 4.8 us. The
* source's current flows into its positive node, so the supply current is its
* negative. A session that ends before the window prints no figure.
let t_last = time[length(time)-1]
if t_last gt 14.5e-6
  meas tran i_mean avg i(vsupply) from=12.5u to=14.5u
  let idd_analog_ua = -i_mean * 1e6
  echo "idd_analog_ua = $&idd_analog_ua"
end

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc
.end
