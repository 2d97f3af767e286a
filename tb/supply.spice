* KLARO supply current during a conversion
* ============================================================================
* supply.spice  average supply current with the rings running
* ============================================================================
.include $ROOT/tb/harness.spice
.include $ROOT/ip/klaro.spice

vvin vin_src 0 0.25

.control
set num_threads=1
save v(vdd) v(start) i(vsupply)
tran 2n 14.5u
* The source's current flows into its positive node, so the supply current
* is its negative.
meas tran i_mean avg i(vsupply) from=12.5u to=14.5u
let idd_analog_ua = -i_mean * 1e6

* The controller runs in Icarus and draws nothing here, so its allowance is
* added. The flow bench reads 68.5 uA at typical during conversions, and the
* flow_logic_current row holds that figure at or below the 80 uA added here.
let idd_ua = idd_analog_ua + 80
echo "idd_analog_ua = $&idd_analog_ua"
echo "idd_ua = $&idd_ua"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc
.end
