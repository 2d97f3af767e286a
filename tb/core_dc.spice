* KLARO core headroom and restorer overdrive at Ve = +-60 mV
* ============================================================================
* core_dc.spice  Pair, tail and restorer headroom of the core
* ============================================================================

.param ve    = 0.06
.param code  = 16
.param vcm   = 0.25

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
ven      en       0  pwl(0 0 100n {vdd})
xref     vbp vpa vbe vr vtb en vdd 0 klaro_ref
xamp     vpa vbe vr vtb en vdd 0 klaro_amp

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
xrest_p  p4 p5 clk_p vdd 0 klaro_restore
xrest_n  n4 n5 clk_n vdd 0 klaro_restore
xload_p  clk_p 0 cap_cmim w=2.5u l=2.5u
xload_n  clk_n 0 cap_cmim w=2.5u l=2.5u

.ic v(p4)=0 v(n4)=0

* The rings have a metastable DC point with every stage at its trip voltage,
* where crowbar current sets a rail about 160 mV above the running one. The
* rails are therefore taken from a transient, averaged over whole ring cycles.
.control
set num_threads=1
set tags    = ( m60 p60 )
compose ves values -0.06 0.06
let missing      = 0
let k            = 0
let tail_min     = 1e6
let pair_min     = 1e6
let headroom_min = 1e6
let restore_min  = 1e6

foreach tag $tags
  let vv = ves[k]
  alterparam ve = $&vv
  reset

  * alterparam and reset drop the save list, so it is given again here
  save v(vdd) v(clk_p) v(clk_n) v(vin) v(vref) v(xcore.tail) v(xcore.rail_p) v(xcore.rail_n)
  save @n.xcore.xtail.nsg13_lv_pmos[vdss]
  save @n.xcore.xpair_p.nsg13_lv_pmos[vdss] @n.xcore.xpair_p.nsg13_lv_pmos[vth]
  save @n.xcore.xpair_n.nsg13_lv_pmos[vdss] @n.xcore.xpair_n.nsg13_lv_pmos[vth]
  save @n.xrest_p.xina.nsg13_lv_nmos[vth] @n.xrest_n.xina.nsg13_lv_nmos[vth]
  tran 0.1n 2u
  let vmid = 0.5*v(vdd)[0]

  let tp1 = -1
  let tp2 = -1
  let tn1 = -1
  let tn2 = -1
  meas tran tp1 when v(clk_p)=vmid rise=1 td=1u
  meas tran tp2 when v(clk_p)=vmid rise=8 td=1u
  meas tran tn1 when v(clk_n)=vmid rise=1 td=1u
  meas tran tn2 when v(clk_n)=vmid rise=8 td=1u

  if (tp1 < 0) | (tp2 < 0) | (tn1 < 0) | (tn2 < 0)
    let missing = missing + 1
  else
    meas tran vsource  avg v(xcore.tail) from=1u to=2u
    meas tran tailsat  avg @n.xcore.xtail.nsg13_lv_pmos[vdss] from=1u to=2u
    meas tran railp    avg v(xcore.rail_p) from=tp1 to=tp2
    meas tran railn    avg v(xcore.rail_n) from=tn1 to=tn2
    meas tran sourcep  avg v(xcore.tail) from=tp1 to=tp2
    meas tran sourcen  avg v(xcore.tail) from=tn1 to=tn2
    meas tran gatep    avg v(vref) from=tp1 to=tp2
    meas tran gaten    avg v(vin) from=tn1 to=tn2
    meas tran satp     avg @n.xcore.xpair_p.nsg13_lv_pmos[vdss] from=tp1 to=tp2
    meas tran satn     avg @n.xcore.xpair_n.nsg13_lv_pmos[vdss] from=tn1 to=tn2
    meas tran vtp      avg @n.xcore.xpair_p.nsg13_lv_pmos[vth] from=tp1 to=tp2
    meas tran vtn      avg @n.xcore.xpair_n.nsg13_lv_pmos[vth] from=tn1 to=tn2
    meas tran vtrp     avg @n.xrest_p.xina.nsg13_lv_nmos[vth] from=tp1 to=tp2
    meas tran vtrn     avg @n.xrest_n.xina.nsg13_lv_nmos[vth] from=tn1 to=tn2

    let tail_mv   = (v(vdd)[0] - vsource - tailsat)*1e3
    let pairp_mv  = (sourcep - railp - satp)*1e3
    let pairn_mv  = (sourcen - railn - satn)*1e3
    let headroomp_mv = (gatep + abs(vtp) - railp)*1e3
    let headroomn_mv = (gaten + abs(vtn) - railn)*1e3
    let railp_mv  = railp*1e3
    let railn_mv  = railn*1e3
    let restp_mv  = (railp - vtrp)*1e3
    let restn_mv  = (railn - vtrn)*1e3
    echo "tail_sat_mv_$tag = $&tail_mv"
    echo "pair_p_sat_mv_$tag = $&pairp_mv"
    echo "pair_n_sat_mv_$tag = $&pairn_mv"
    echo "rail_p_headroom_mv_$tag = $&headroomp_mv"
    echo "rail_n_headroom_mv_$tag = $&headroomn_mv"
    echo "rail_p_mv_$tag = $&railp_mv"
    echo "rail_n_mv_$tag = $&railn_mv"
    echo "restore_p_od_mv_$tag = $&restp_mv"
    echo "restore_n_od_mv_$tag = $&restn_mv"

    if railp < railn
      let restslow_mv = restp_mv
    else
      let restslow_mv = restn_mv
    end
    if tail_mv < tail_min
      let tail_min = tail_mv
    end
    if pairp_mv < pair_min
      let pair_min = pairp_mv
    end
    if pairn_mv < pair_min
      let pair_min = pairn_mv
    end
    if headroomp_mv < headroom_min
      let headroom_min = headroomp_mv
    end
    if headroomn_mv < headroom_min
      let headroom_min = headroomn_mv
    end
    if restslow_mv < restore_min
      let restore_min = restslow_mv
    end
  end
  let k = k + 1
end

* KLARO architecture, section 4: tail_sat_mv and rail_headroom_mv at least
* 50, restore_od_mv (slow ring) at least 100
echo "tail_sat_mv = $&tail_min"
echo "pair_sat_mv = $&pair_min"
echo "rail_headroom_mv = $&headroom_min"
echo "restore_od_mv = $&restore_min"
echo "meas_missing = $&missing"

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
