* ============================================================================
* klaro_restore.spice  DCVS level restorer and clock inverter
* ============================================================================
* Sizing notes sit on the line above each device, because the
* layout-versus-schematic reader takes an inline '$' as part of a name.

.subckt klaro_restore a b y vdd vss

* ============================================================================
* DCVS stage
* ============================================================================
* inputs V_T 0.20 V at L 2 um against 0.22 V at L 1 um, 6 uA at a 0.27 V
* gate at ff_hot, the lowest slow rail (V_T table)
xina      x      a      vss    vss    sg13_lv_nmos w=4u   l=2u
xinb      xb     b      vss    vss    sg13_lv_nmos w=4u   l=2u

* The loads must lose to an input held at the slow rail at ff_hot and still
* pull up within half a period at ss_cold. W/L 0.15 toggles at ff_hot down to
* 0.3 of the nominal tail and at ss_cold up to 52 MHz.
xloada    x      xb     vdd    vdd    sg13_lv_pmos w=0.3u l=2u
xloadb    xb     x      vdd    vdd    sg13_lv_pmos w=0.3u l=2u

* ============================================================================
* Clock driver
* ============================================================================
* 10 fF counter input, 0.6 ns edges at tt
xdrvp     y      x      vdd    vdd    sg13_lv_pmos w=1u   l=0.13u
xdrvn     y      x      vss    vss    sg13_lv_nmos w=0.5u l=0.13u

.ends klaro_restore
