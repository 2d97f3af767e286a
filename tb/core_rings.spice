* KLARO core ring frequencies at Ve = -60, 0 and +50 mV
* ============================================================================
* core_rings.spice  Ring frequencies and code estimate of the core
* ============================================================================

.param itail = 4u
.param ve    = 0
.param code  = 16
.param vcm   = 0.25

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* This deck sweeps the tail current to find the tail that the core needs, so
* the bias is a bench current into a kit diode and not klaro_ref. No row of
* the sign-off reads it. The bias diode and the restorers have their own
* supplies, so idd_core_ua holds the core alone.
vdd      vdd      0  {vdd}
vddr     vddr     0  {vdd}
vddb     vddb     0  {vdd}
xdiode   vbp vbp vddb vddb sg13_lv_pmos w=8u l=2u
ibias    vbp      0  {itail}

* ----------------------------------------------------------------------------
* Inputs through the divider impedance
* ----------------------------------------------------------------------------
vsin     src_in   0  {vcm+ve}
vsref    src_ref  0  {vcm}
xrin     src_in  vin  0 rppd w=0.5u l=50u
xrref    src_ref vref 0 rppd w=0.5u l=50u

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
vtrim0   trim0    0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1   trim1    0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2   trim2    0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3   trim3    0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4   trim4    0  {vdd*(floor(code/16) - 2*floor(code/32))}

* ----------------------------------------------------------------------------
* Core, restorers and counter inputs
* ----------------------------------------------------------------------------
xcore    vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd 0 klaro_core
xrest_p  p4 p5 clk_p vddr 0 klaro_restore
xrest_n  n4 n5 clk_n vddr 0 klaro_restore
xload_p  clk_p 0 cap_cmim w=2.5u l=2.5u
xload_n  clk_n 0 cap_cmim w=2.5u l=2.5u

* Node 4 of each ring starts low, so neither ring rests at its metastable point.
.ic v(p4)=0 v(n4)=0

.control
set num_threads=1
let cycles  = 10
let missing = 0
* tag c15 is Ve = 0 at trim code 15
set tags    = ( m60 0 p50 c15 )
compose ves   values -0.06 0 0.05 0
compose codes values 16 16 16 15
let k       = 0

foreach tag $tags
  let vv = ves[k]
  let cc = codes[k]
  alterparam ve = $&vv
  alterparam code = $&cc
  reset

  * alterparam and reset drop the save list, so it is given again here.
  * A 0.5 ns step moved code_est_0 by 0.1 count, so the step stays at 0.1 ns.
  save v(vdd) v(clk_p) v(clk_n) i(vdd) i(vddr)
  tran 0.1n 2u
  let vmid = 0.5*v(vdd)[0]

  * ring periods over ten cycles
  let tp1 = -1
  let tp2 = -1
  let tn1 = -1
  let tn2 = -1
  meas tran tp1 when v(clk_p)=vmid rise=1 td=0.6u
  meas tran tp2 when v(clk_p)=vmid rise=11 td=0.6u
  meas tran tn1 when v(clk_n)=vmid rise=1 td=0.6u
  meas tran tn2 when v(clk_n)=vmid rise=11 td=0.6u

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
    echo "f_p_mhz_$tag = $&fp"
    echo "f_n_mhz_$tag = $&fn"
    echo "code_est_$tag = $&est"
  end

  * supply current at Ve = 0
  if k = 1
    meas tran icore avg i(vdd) from=0.6u to=2u
    meas tran irest avg i(vddr) from=0.6u to=2u
    let idd_core = -icore*1e6
    let idd_rest = -irest*1e6
    echo "idd_core_ua = $&idd_core"
    echo "idd_restore_ua = $&idd_rest"
  end
  let k = k + 1
end

echo "meas_missing = $&missing"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
