* ============================================================================
* harness.spice  KLARO whole-circuit test fixture
* ============================================================================
* The deck that includes this file drives vin_src, and may set the
* parameters below again after the include.

* The configuration's reltol of 1e-4 holds here. At 2e-4 and looser, a coarse
* conversion at ss, 100 C ended one synchroniser tick (0.08 us) later
* (doc/closing.rst, section 6).

* rst_n rises first, and en so late that its 150-cycle wait ends with the
* 500-cycle power-on wait, near 11.58 us. The rings then run only for the
* wake and the conversions.
.param trim_code = 16  fine_mode = 0
.param t_ramp = 1u  t_rst = 1.5u  t_en = 8.5u  t_en_rise = 100p  t_en_off = 1

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vclk    clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xrclk   clk_src clk 0 rppd w=1u l=1.9u          $ 500 ohm driver

* ----------------------------------------------------------------------------
* Control pins
* ----------------------------------------------------------------------------
ven     en_src  0 pwl(0 0 {t_en} 0 {t_en+t_en_rise} {vdd} {t_en_off} {vdd} {t_en_off+100p} 0)
vrst    rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
xren    en_src  en    0 rppd w=1u l=1.9u
xrrst   rst_src rst_n 0 rppd w=1u l=1.9u
xrstart start_src start 0 rppd w=1u l=1.9u
vfine   fine_src 0 {vdd*fine_mode}
xrfine  fine_src fine  0 rppd w=1u l=1.9u

vtrim0  trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1  trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2  trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3  trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4  trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}

* ----------------------------------------------------------------------------
* Analog inputs
* ----------------------------------------------------------------------------
* The feedback divider's output impedance is about 20 kohm and the
* reference's about 5 kohm.
vref_src vref_src 0 0.25
xrvin    vin_src  vin  0 rppd w=0.5u l=38.5u    $ 20 kohm
xrvref   vref_src vref 0 rppd w=0.5u l=9.6u     $ 5 kohm

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xklaro vin vref en clk rst_n start fine trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 valid busy ready fault vdd 0 klaro

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* start rises on the clk edge after the tester sees ready high and busy low,
* so the first conversion follows ready and each next one follows busy.
atester_in   [clk ready busy] [test_clk test_ready test_busy] klaro_tester_in
atester_idle test_busy test_idle klaro_tester_not
atester_go   [test_ready test_idle] test_go klaro_tester_and
atester_ff   test_go test_clk NULL NULL test_start test_start_n klaro_tester_flop
atester_out  [test_start] [start_src] klaro_tester_out

.model klaro_tester_in   adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model klaro_tester_not  d_inverter (rise_delay=10p fall_delay=10p)
.model klaro_tester_and  d_and      (rise_delay=10p fall_delay=10p)
.model klaro_tester_flop d_dff      (clk_delay=1n set_delay=1n reset_delay=1n rise_delay=10p fall_delay=10p)
.model klaro_tester_out  dac_bridge (out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
