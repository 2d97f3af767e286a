* KLARO fine conversion time at the balance point
* ============================================================================
* fine_timing.spice  one fine conversion at Ve = 0
* ============================================================================
.include $ROOT/tb/harness.spice
.include $ROOT/ip/klaro.spice

.param fine_mode = 1

* the fine sessions' tolerance of tb/conversion.py, after the configuration's
.option reltol=3e-4
vvin vin_src 0 0.25

.include $ROOT/tb/conversion_time.spice
.end
