* KLARO drawn core ring frequencies at Ve = -60, 0 and +50 mV
* ============================================================================
* rings.spice  Ring frequencies and span of the drawn core
* ============================================================================
* Fixtures. signoff drops the copy of the block that a configuration draws.
.include $ROOT/ip/klaro_amp.spice
.include $ROOT/ip/klaro_ref.spice
.include $ROOT/ip/klaro_restore.spice
.include $ROOT/build/extracted/klaro_core_folded.spice

.param ve = 0

* ----------------------------------------------------------------------------
* Supply, enable and trim code 16
* ----------------------------------------------------------------------------
vsupply   vdd       0     {vdd}
ven_src   en_src    0     pwl(0 0 100n 0 100.1n {vdd})
xren      en_src    en    0     rppd w=1u l=1.9u
vtrim0    trim0     0     0
vtrim1    trim1     0     0
vtrim2    trim2     0     0
vtrim3    trim3     0     0
vtrim4    trim4     0     {vdd}

* ----------------------------------------------------------------------------
* Inputs through the divider and reference impedances
* ----------------------------------------------------------------------------
vin_src   vin_src   0     {0.25+ve}
vref_src  vref_src  0     0.25
xrvin     vin_src   vin   0     rppd w=0.5u l=38.5u
xrvref    vref_src  vref  0     rppd w=0.5u l=9.6u

* ----------------------------------------------------------------------------
* Bias and restorers as fixtures around the core
* ----------------------------------------------------------------------------
xref      vbp vpa vbe vr vtb en vdd 0                          klaro_ref
xamp      vpa vbe vr vtb en vdd 0                              klaro_amp
xcore     vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd 0 klaro_core
xrp       p4 p5 clk_p vdd 0                                    klaro_restore
xrn       n4 n5 clk_n vdd 0                                    klaro_restore

* inter-block wire loads of the top level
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
let cycles  = 10
let missing = 0
set tags    = ( m60 0 p50 )
compose ves values -0.06 0 0.05
let estimates = vector(3)
let k = 0

* ----------------------------------------------------------------------------
* One transient at each input
* ----------------------------------------------------------------------------
foreach tag $tags
  let vv = ves[k]
  alterparam ve = $&vv
  reset

  * alterparam and reset drop the save list, so it is given again here.
  save v(vdd) v(clk_p) v(clk_n)
  tran 0.1n 2.2u
  let vmid = 0.5*v(vdd)[0]

  * A failed measure keeps its old value, so each starts at -1.
  let tp1 = -1
  let tp2 = -1
  let tn1 = -1
  let tn2 = -1
  meas tran tp1 when v(clk_p)=vmid rise=1 td=1u
  meas tran tp2 when v(clk_p)=vmid rise=11 td=1u
  meas tran tn1 when v(clk_n)=vmid rise=1 td=1u
  meas tran tn2 when v(clk_n)=vmid rise=11 td=1u

  if (tp1 < 0) | (tp2 < 0) | (tn1 < 0) | (tn2 < 0)
    let missing = missing + 1
  else
    let fp = cycles/(tp2 - tp1)/1e6
    let fn = cycles/(tn2 - tn1)/1e6
    if fp > fn
      let est = 128*(1 - fn/fp)
    else
      let est = -128*(1 - fp/fn)
    end
    let estimates[k] = est
    echo "f_p_mhz_$tag = $&fp"
    echo "f_n_mhz_$tag = $&fn"
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Span and balance point
* ----------------------------------------------------------------------------
* A ring that never reached 11 edges leaves no figure, so its rows fail.
if missing > 0
  echo "rings: $&missing of 3 runs missed a ring edge"
  quit 1
end
let code_est_m60 = estimates[0]
let code_est_0 = estimates[1]
let code_est_p50 = estimates[2]
let span_counts = code_est_p50 - code_est_m60
echo "code_est_m60 = $&code_est_m60"
echo "code_est_0 = $&code_est_0"
echo "code_est_p50 = $&code_est_p50"
echo "span_counts = $&span_counts"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
