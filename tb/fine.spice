* KLARO fine window ring ratios at Ve = -20 and +20 mV and over temperature
* ============================================================================
* fine.spice  Fine window span and drift from ring periods
* ============================================================================

.param ve = 0.02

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
* Bias, core and restorers
* ----------------------------------------------------------------------------
xref      vbp vpa vbe vr vtb en vdd 0                          klaro_ref
xamp      vpa vbe vr vtb en vdd 0                              klaro_amp
xcore     vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd 0 klaro_core
xrp       p4 p5 clk_p vdd 0                                    klaro_restore
xrn       n4 n5 clk_n vdd 0                                    klaro_restore

* estimated wire loads of the top level
xwire_vbp   vbp    0  cap_cmim w=3.2u l=3.2u
xwire_vpa   vpa    0  cap_cmim w=1.8u l=1.8u
xwire_vbe   vbe    0  cap_cmim w=1.8u l=1.8u
xwire_vr    vr     0  cap_cmim w=1.8u l=1.8u
xwire_vtb   vtb    0  cap_cmim w=1.8u l=1.8u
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
let corner_temp = $temp
let cycles      = 10
let t_start     = 1.5e-6
let missing     = 0

* The count starts 1.4 us after en rises. At tt and 100 C the bias is still
* settling at 1.25 us and moves the ratio by 0.03 count there.

* ----------------------------------------------------------------------------
* Runs at -20 and +20 mV at the corner, then +20 mV at 0, 50 and 100 C
* ----------------------------------------------------------------------------
set tags = ( m20 p20 p20_0c p20_50c p20_100c )
compose ves   values -0.02 0.02 0.02 0.02 0.02
compose temps values 0 0 0 50 100
let temps[0] = corner_temp
let temps[1] = corner_temp
let ratios   = vector(5)
let vbes     = vector(5)

* A corner at 0, 50 or 100 C already holds its +20 mV run in the sweep, so
* that run is taken from the sweep and not simulated twice.
let same = -1
let k = 2
while k < 5
  if temps[k] = corner_temp
    let same = k
  end
  let k = k + 1
end

let k = 0
foreach tag $tags
  if (k = 1) & (same > 0)
    let k = k + 1
    continue
  end
  let vv = ves[k]
  let tk = temps[k]
  alterparam ve = $&vv
  reset
  option temp=$&tk

  * alterparam and reset drop the save list, so it is given again here.
  save v(vdd) v(clk_p) v(clk_n) v(vbe)

  * The run first stops 0.3 us after the count starts, which holds two rising
  * edges of the slowest ring (86 ns at ss, 1.08 V, 100 C), and then runs on
  * only as long as the counted cycles of both rings need.
  let t_probe = t_start + 0.3e-6
  stop when time > $&t_probe
  tran 0.1n 20u
  let vmid = 0.5*v(vdd)[0]

  * A failed measure keeps its old value, so each starts at -1.
  let tp1 = -1
  let tp2 = -1
  let tn1 = -1
  let tn2 = -1
  meas tran tp1 when v(clk_p)=vmid rise=1 td=$&t_start
  meas tran tp2 when v(clk_p)=vmid rise=2 td=$&t_start
  meas tran tn1 when v(clk_n)=vmid rise=1 td=$&t_start
  meas tran tn2 when v(clk_n)=vmid rise=2 td=$&t_start

  if (tp1 < 0) | (tp2 < 0) | (tn1 < 0) | (tn2 < 0)
    echo "fine: a ring stopped in run $tag at $&tk C"
    let missing = missing + 1
  else
    let t_end = tp1 + (cycles + 0.5)*(tp2 - tp1)
    if tn1 + (cycles + 0.5)*(tn2 - tn1) > t_end
      let t_end = tn1 + (cycles + 0.5)*(tn2 - tn1)
    end
    delete all
    stop when time > $&t_end
    resume

    * periods over the counted cycles
    let last = cycles + 1
    let tp2  = -1
    let tn2  = -1
    meas tran tp2 when v(clk_p)=vmid rise=$&last td=$&t_start
    meas tran tn2 when v(clk_n)=vmid rise=$&last td=$&t_start
    if (tp2 < 0) | (tn2 < 0)
      echo "fine: a ring missed its last edge in run $tag at $&tk C"
      let missing = missing + 1
    else
      let period_p = tp2 - tp1
      let period_n = tn2 - tn1
      if (k < 2) & (period_p > period_n)
        let ratios[k] = -512*(1 - period_n/period_p)
      else
        let ratios[k] = 512*(1 - period_p/period_n)
      end
      let vbes[k] = v(vbe)[length(v(vbe)) - 1]
      let vbe_mv = 1000*vbes[k]
      echo "fine: run $tag at $&tk C, vbe $&vbe_mv mV"
    end
  end
  delete all
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Span and drift
* ----------------------------------------------------------------------------
* A ring that stopped leaves no figure, so the bench fails.
if missing > 0
  echo "fine: missed ring edges in $&missing of the runs"
  quit 1
end
if same > 0
  let ratios[1] = ratios[same]
end

* VBE falls by about 65 mV for every 50 K, so a sweep whose temperature did
* not take fails here.
if (vbes[2] - vbes[3] < 0.04) | (vbes[3] - vbes[4] < 0.04)
  echo "fine: vbe does not fall from 0 to 50 to 100 C"
  quit 1
end

let fine_ratio_m20      = ratios[0]
let fine_ratio_p20      = ratios[1]
let fine_ratio_p20_0c   = ratios[2]
let fine_ratio_p20_50c  = ratios[3]
let fine_ratio_p20_100c = ratios[4]
let fine_span_counts    = fine_ratio_p20 - fine_ratio_m20

* spread of the sweep
let ratio_high = ratios[2]
let ratio_low  = ratios[2]
let k = 3
while k < 5
  if ratios[k] > ratio_high
    let ratio_high = ratios[k]
  end
  if ratios[k] < ratio_low
    let ratio_low = ratios[k]
  end
  let k = k + 1
end
let fine_drift_counts = ratio_high - ratio_low
echo "fine_ratio_m20 = $&fine_ratio_m20"
echo "fine_ratio_p20 = $&fine_ratio_p20"
echo "fine_span_counts = $&fine_span_counts"
echo "fine_ratio_p20_0c = $&fine_ratio_p20_0c"
echo "fine_ratio_p20_50c = $&fine_ratio_p20_50c"
echo "fine_ratio_p20_100c = $&fine_ratio_p20_100c"
echo "fine_drift_counts = $&fine_drift_counts"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
