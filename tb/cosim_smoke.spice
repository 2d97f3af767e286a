* ============================================================================
* cosim_smoke.spice  one klaro_ctrl conversion through d_cosim
* ============================================================================
* Run from the repository root after build/rtl/klaro_ctrl_cosim.vvp is built,
* because sim_args holds a path relative to the working directory.

.option noinit
.param vdd    = 1.2
.param tclk   = 20n
.param tp     = {1/22e6}
.param tn     = {1/18e6}
.param tedge  = 100p

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Start is high across the clk rising edge at 10.62 us, after ready.
vclk    clk    0  pulse(0 {vdd} 0    {tedge} {tedge} {tclk/2-tedge} {tclk})
vclk_p  clk_p  0  pulse(0 {vdd} 7n   {tedge} {tedge} {tp/2-tedge}   {tp})
vclk_n  clk_n  0  pulse(0 {vdd} 13n  {tedge} {tedge} {tn/2-tedge}   {tn})
vrst_n  rst_n  0  pwl(0 0 100n 0 100.1n {vdd})
ven     en     0  pwl(0 0 50n 0 50.1n {vdd})
vstart  start  0  pwl(0 0 10.605u 0 10.6051u {vdd} 10.625u {vdd} 10.6251u 0)
vfine   fine   0  0

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
* d_cosim takes each node list MSB first: in[6:0] is {fine, clk_n, clk_p,
* start, en, rst_n, clk} and out[11:0] is {fault, ready, busy, valid,
* code[7:0]}.
abridge_in  [fine clk_n clk_p start en rst_n clk] [d_fine d_clk_n d_clk_p d_start d_en d_rst_n d_clk] logic_in
actrl       [d_fine d_clk_n d_clk_p d_start d_en d_rst_n d_clk]
+           [d_fault d_ready d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           logic_ctrl
abridge_out [d_fault d_ready d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           [fault ready busy valid code7 code6 code5 code4 code3 code2 code1 code0] logic_out

.model logic_in   adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model logic_ctrl d_cosim    (simulation="ivlng" sim_args=["build/rtl/klaro_ctrl_cosim.vvp"])
.model logic_out  dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
save valid busy ready fault code0 code1 code2 code3 code4 code5 code6 code7
tran 1n 18u

* a failed meas keeps the value set here
let t_ready = 0
let t_busy  = 0
let t_valid = 0
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_busy  when v(busy)=0.6  rise=1
meas tran t_valid when v(valid)=0.6 rise=1
if (t_busy gt 0) and (t_valid gt t_busy)
  let at    = t_valid + 10n
  let sum   = 0
  foreach k 0 1 2 3 4 5 6
    meas tran level find v(code$k) at=$&at
    let sum = sum + (level gt 0.6) * 2^$k
  end
  meas tran level find v(code7) at=$&at
  let code_count = sum - (level gt 0.6) * 128
  meas tran fault_level find v(fault) at=$&at
  let ready_us = t_ready * 1e6
  let start_us = t_busy * 1e6
  let valid_us = t_valid * 1e6
  echo "ready_us = $&ready_us"
  echo "start_us = $&start_us"
  echo "valid_us = $&valid_us"
  echo "code = $&code_count"
  echo "fault = $&fault_level"
else
  echo "cosim_smoke: no valid after start"
end
.endc

.end
