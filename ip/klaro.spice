* ============================================================================
* klaro.spice  KLARO top level with logic bridges
* ============================================================================

.subckt klaro vin vref en clk rst_n start fine trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 valid busy ready fault vdd vss

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
xref    vbp vpa vbe vr vtb en vdd vss                          klaro_ref
xamp    vpa vbe vr vtb en vdd vss                              klaro_amp
xcore   vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd vss klaro_core
xrest_p p4 p5 clk_p vdd vss                                    klaro_restore
xrest_n n4 n5 clk_n vdd vss                                    klaro_restore

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* cap_cmim stands in for routing capacitance at about 1.5 fF/um2. Lengths are
* from the floorplan estimate: the core beside the bias, the restorers at the
* core's edge and the counters in the standard-cell area.
xwire_vbp   vbp   vss cap_cmim w=3.2u l=3.2u   $ 15 fF, 100 um bias line
xwire_vpa   vpa   vss cap_cmim w=1.8u l=1.8u   $ 5 fF, amplifier beside the bias
xwire_vbe   vbe   vss cap_cmim w=1.8u l=1.8u   $ 5 fF
xwire_vr    vr    vss cap_cmim w=1.8u l=1.8u   $ 5 fF
xwire_vtb   vtb   vss cap_cmim w=1.8u l=1.8u   $ 5 fF
xwire_vin   vin   vss cap_cmim w=3.2u l=3.2u   $ 15 fF, pin to pair gate
xwire_vref  vref  vss cap_cmim w=3.2u l=3.2u   $ 15 fF, pin to pair gate
xwire_p4    p4    vss cap_cmim w=1.8u l=1.8u   $ 5 fF, ring tap to restorer
xwire_p5    p5    vss cap_cmim w=1.8u l=1.8u   $ 5 fF
xwire_n4    n4    vss cap_cmim w=1.8u l=1.8u   $ 5 fF
xwire_n5    n5    vss cap_cmim w=1.8u l=1.8u   $ 5 fF
xwire_clkp  clk_p vss cap_cmim w=3.7u l=3.7u   $ 20 fF, wire and counter clock pins
xwire_clkn  clk_n vss cap_cmim w=3.7u l=3.7u   $ 20 fF

* ----------------------------------------------------------------------------
* Controller, klaro_ctrl in Icarus
* ----------------------------------------------------------------------------
* d_cosim takes each node list MSB first: in[6:0] is {fine, clk_n, clk_p,
* start, en, rst_n, clk} and out[11:0] is {fault, ready, busy, valid,
* code[7:0]}.
* Bridge delays are set to 10 ps so that the counters see the restorer edges
* as they are; the default of 1 ns would shift both ring clocks alike.
abridge_in  [fine clk_n clk_p start en rst_n clk] [d_fine d_clk_n d_clk_p d_start d_en d_rst_n d_clk] klaro_logic_in
actrl       [d_fine d_clk_n d_clk_p d_start d_en d_rst_n d_clk]
+           [d_fault d_ready d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           klaro_logic
abridge_out [d_fault d_ready d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           [fault ready busy valid code7 code6 code5 code4 code3 code2 code1 code0] klaro_logic_out

.model klaro_logic_in  adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model klaro_logic     d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/rtl/klaro_ctrl_cosim.vvp"])
.model klaro_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.ends klaro
