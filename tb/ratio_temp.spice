* KLARO ring ratio at Ve = +50 mV from 0 to 100 C
* ============================================================================
* ratio_temp.spice  Ring ratio at Ve = +50 mV over temperature
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and trim code 16
* ----------------------------------------------------------------------------
vsupply   vdd       0     {vdd}
ven       en        0     pwl(0 0 100n 0 100.1n {vdd})
vtrim0    trim0     0     0
vtrim1    trim1     0     0
vtrim2    trim2     0     0
vtrim3    trim3     0     0
vtrim4    trim4     0     {vdd}

* ----------------------------------------------------------------------------
* Inputs through the divider and reference impedances
* ----------------------------------------------------------------------------
vin_src   vin_src   0     0.30
vref_src  vref_src  0     0.25
xrvin     vin_src   vin   0     rppd w=0.5u l=38.5u
xrvref    vref_src  vref  0     rppd w=0.5u l=9.6u

* ----------------------------------------------------------------------------
* Bias, core and restorers
* ----------------------------------------------------------------------------
xref      vbp vpa vbe vr vtb en vdd 0                          klaro_ref
xamp      vpa vbe vr vtb en vdd 0                              klaro_amp
xcore     vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd 0 klaro_core
xrp       p4 p5 clk_p vdd 0                                    klaro_restore
xrn       n4 n5 clk_n vdd 0                                    klaro_restore

* same estimated wire loads as the top level
xwire_vbp   vbp    0  cap_cmim w=3.2u l=3.2u
xwire_vin   vin    0  cap_cmim w=3.2u l=3.2u
xwire_vref  vref   0  cap_cmim w=3.2u l=3.2u
xwire_p4    p4     0  cap_cmim w=1.8u l=1.8u
xwire_p5    p5     0  cap_cmim w=1.8u l=1.8u
xwire_n4    n4     0  cap_cmim w=1.8u l=1.8u
xwire_n5    n5     0  cap_cmim w=1.8u l=1.8u
xwire_clkp  clk_p  0  cap_cmim w=3.7u l=3.7u
xwire_clkn  clk_n  0  cap_cmim w=3.7u l=3.7u

* Node 4 of each ring starts low, so neither ring can rest at its
* metastable point once the bias comes up.
.ic v(p4)=0 v(n4)=0

.control
set num_threads=1
let missing      = 0
let ratio_high   = -1e3
let ratio_low    = 1e3

* ----------------------------------------------------------------------------
* One transient at each temperature
* ----------------------------------------------------------------------------
* reset reloads the temperature of the deck, so the option follows it.
* vbe and the mean tail current are printed to show that each run took its
* temperature.
foreach temperature 0 27 50 100
  reset
  option temp=$temperature
  save v(vdd) v(clk_p) v(clk_n) v(vbe) @n.xcore.xtail.nsg13_lv_pmos[ids]
  tran 0.1n 4u
  let vmid = 0.5*v(vdd)[0]

  meas tran vbe_end find v(vbe) at=4u
  meas tran tail_avg avg @n.xcore.xtail.nsg13_lv_pmos[ids] from=1u to=4u
  let vbe_mv  = vbe_end*1000
  let tail_ua = abs(tail_avg)*1e6
  echo "vbe_{$temperature}c_mv = $&vbe_mv"
  echo "it_{$temperature}c_ua = $&tail_ua"

  * Ring periods over 20 cycles after 1 us. The slow ring takes 2 us for
  * them at ss, 1.08 V, 100 C, so each run lasts 4 us.
  let tp1 = -1
  let tp2 = -1
  let tn1 = -1
  let tn2 = -1
  meas tran tp1 when v(clk_p)=vmid rise=1  td=1u
  meas tran tp2 when v(clk_p)=vmid rise=21 td=1u
  meas tran tn1 when v(clk_n)=vmid rise=1  td=1u
  meas tran tn2 when v(clk_n)=vmid rise=21 td=1u

  if (tp1 < 0) | (tp2 < 0) | (tn1 < 0) | (tn2 < 0)
    echo "ratio_temp: a ring stopped at $temperature C"
    let missing = missing + 1
  else
    let ratio = 128*(1 - (tp2 - tp1)/(tn2 - tn1))
    echo "ratio_{$temperature}c = $&ratio"
    if ratio > ratio_high
      let ratio_high = ratio
    end
    if ratio < ratio_low
      let ratio_low = ratio
    end
  end
end

* ----------------------------------------------------------------------------
* Spread over temperature
* ----------------------------------------------------------------------------
if missing > 0
  quit 1
end
let ratio_spread = ratio_high - ratio_low
echo "ratio_spread = $&ratio_spread"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
