* ============================================================================
* ref_temp.spice  klaro_ref tail current against temperature
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply     vdd   0     {vdd}
vreplica    vddr  0     {vdd}
xen_res     vdd   en    0     rppd  w=0.5u l=20u

xref        vbp   vpa   vbe   vr    vtb   en    vdd   0     klaro_ref
xamp        vpa   vbe   vr    vtb   en    vdd   0     klaro_amp

* ----------------------------------------------------------------------------
* Replica of the core's vbp load
* ----------------------------------------------------------------------------
xtail       tail  vbp   vddr  vddr  sg13_lv_pmos w=80u l=2u ng=16
vtail       tail  tail_load 0
xtail_load  tail_load tail_load 0 0 sg13_lv_nmos w=4u  l=1u
* gate area of the 31 trim units
xtrim_gates vddr  vbp   vddr  vddr  sg13_lv_pmos w=10u l=2u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Tail current at four temperatures
* ----------------------------------------------------------------------------
foreach temperature 0 27 50 100
  option temp=$temperature
  op
  let tail_ua = i(vtail)*1e6
  echo "it_{$temperature}c_ua = $&tail_ua"
  if $temperature = 27
    let idd_ref_ua = -i(vsupply)*1e6
    let out_ua = @n.xref.xout_sink.nsg13_lv_nmos[ids]*1e6
    let idd_bias_ua = idd_ref_ua - out_ua
    echo "idd_ref_ua = $&idd_ref_ua"
    echo "idd_bias_ua = $&idd_bias_ua"
  end
end

* Own CPU time from /proc, because rusage reports wall time in this OpenMP build
let cpu_ticks = `cut "-d " -f14 /proc/$$/stat` + `cut "-d " -f15 /proc/$$/stat`
let cpu_s = cpu_ticks / 100
echo "cpu_s = $&cpu_s"
.endc

.end
