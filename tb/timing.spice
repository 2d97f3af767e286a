* KLARO conversion time at the balance point
* ============================================================================
* timing.spice  one conversion at Ve = 0, the slowest input
* ============================================================================
.include $ROOT/tb/harness.spice
.include $ROOT/ip/klaro.spice

vvin vin_src 0 0.25

.include $ROOT/tb/conversion_time.spice
.end
