* ============================================================================
* klaro_core.spice  Input pair, trim DAC and two starved rings
* ============================================================================
* Sizing figures come from DC sweeps of the kit devices at tt, 27 C (gm/ID and
* V_T tables). Sizing notes sit on the line above each device, because the
* layout-versus-schematic reader takes an inline '$' as part of a name.
* Every finger is at most 10 um wide, the width range of the MOS model. A
* single 40 um finger reads 120 mV more abs(V_TP) than eight 5 um ones.

.subckt klaro_core vin vref vbp trim0 trim1 trim2 trim3 trim4 p4 p5 n4 n5 vdd vss

* ============================================================================
* Tail and input pair
* ============================================================================
* tail 10x the bias diode, gm/ID 11.3 at 40 uA, V_DSsat 0.17 V
xtail     tail   vbp    vdd    vdd    sg13_lv_pmos w=80u  l=2u   ng=16

* Pair bulks sit on the tail node. With the bulks at vdd the body effect added
* 45 mV to V_SG and left the tail 54 mV above V_DSsat at ss_cold, against 92 mV.
* pair gm/ID 12.3 at 20 uA, overdrive 125 mV, WL 100 um2 (gm/ID table)
xpair_p   rail_p vref   tail   tail   sg13_lv_pmos w=50u  l=2u   ng=10
xpair_n   rail_n vin    tail   tail   sg13_lv_pmos w=50u  l=2u   ng=10

* ============================================================================
* Trim DAC
* ============================================================================
* Bit k is 2^k fingers of the 0.5 um unit finger. Single devices of binary
* width do not scale, because narrow PMOS carry more current per width in this
* kit, and bits 0 to 3 then outweighed bit 4 and reversed the step at code 16.
* unit 32 nA at V_SG 0.49 V, W/L 1/40, for a 0.26 mV step and a +-4 mV range
xunit0    dac0   vbp    vdd    vdd    sg13_lv_pmos w=0.5u l=20u
xunit1    dac1   vbp    vdd    vdd    sg13_lv_pmos w=1u   l=20u  ng=2
xunit2    dac2   vbp    vdd    vdd    sg13_lv_pmos w=2u   l=20u  ng=4
xunit3    dac3   vbp    vdd    vdd    sg13_lv_pmos w=4u   l=20u  ng=8
xunit4    dac4   vbp    vdd    vdd    sg13_lv_pmos w=8u   l=20u  ng=16

* steering switches, 20 mV drop at the 0.5 uA of bit 4
xsteer_p0 rail_p trimb0 dac0   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_n0 rail_n trim0  dac0   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_p1 rail_p trimb1 dac1   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_n1 rail_n trim1  dac1   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_p2 rail_p trimb2 dac2   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_n2 rail_n trim2  dac2   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_p3 rail_p trimb3 dac3   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_n3 rail_n trim3  dac3   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_p4 rail_p trimb4 dac4   vdd    sg13_lv_pmos w=1u   l=0.5u
xsteer_n4 rail_n trim4  dac4   vdd    sg13_lv_pmos w=1u   l=0.5u

* static complements, minimum devices
xinvp0    trimb0 trim0  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
xinvn0    trimb0 trim0  vss    vss    sg13_lv_nmos w=0.3u l=0.13u
xinvp1    trimb1 trim1  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
xinvn1    trimb1 trim1  vss    vss    sg13_lv_nmos w=0.3u l=0.13u
xinvp2    trimb2 trim2  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
xinvn2    trimb2 trim2  vss    vss    sg13_lv_nmos w=0.3u l=0.13u
xinvp3    trimb3 trim3  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
xinvn3    trimb3 trim3  vss    vss    sg13_lv_nmos w=0.3u l=0.13u
xinvp4    trimb4 trim4  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
xinvn4    trimb4 trim4  vss    vss    sg13_lv_nmos w=0.3u l=0.13u

* ============================================================================
* Ring p
* ============================================================================
* The PMOS bulks sit on the rail, so abs(V_TP) carries no body effect.
* PMOS W/L 80 sets the rail at 0.43 V with 21 uA at tt, and the fast rail at
* ss_cold 71 mV under V_G + abs(V_TP) of the pair. L 0.5 um keeps V_T within
* 16 mV of L 2 um at a sixteenth of the gate area (V_T table)
* NMOS V_T 0.22 V at L 1 um against 0.25 V at L 0.5 um (V_T table)
xrp1p     p1     p5     rail_p rail_p sg13_lv_pmos w=40u  l=0.5u ng=8
xrp1n     p1     p5     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrp2p     p2     p1     rail_p rail_p sg13_lv_pmos w=40u  l=0.5u ng=8
xrp2n     p2     p1     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrp3p     p3     p2     rail_p rail_p sg13_lv_pmos w=40u  l=0.5u ng=8
xrp3n     p3     p2     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrp4p     p4     p3     rail_p rail_p sg13_lv_pmos w=40u  l=0.5u ng=8
xrp4n     p4     p3     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrp5p     p5     p4     rail_p rail_p sg13_lv_pmos w=40u  l=0.5u ng=8
xrp5n     p5     p4     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2

* 150 fF a node, 22 MHz at Ve = 0 at tt, 13 MHz at ss, 100 C, 22 uA
xcp1      p1     vss    cap_cmim w=10u l=10u
xcp2      p2     vss    cap_cmim w=10u l=10u
xcp3      p3     vss    cap_cmim w=10u l=10u
xcp4      p4     vss    cap_cmim w=10u l=10u
xcp5      p5     vss    cap_cmim w=10u l=10u

* restorer input replicas on nodes 1 to 3
xdp1      vss    p1     vss    vss    sg13_lv_nmos w=4u   l=2u
xdp2      vss    p2     vss    vss    sg13_lv_nmos w=4u   l=2u
xdp3      vss    p3     vss    vss    sg13_lv_nmos w=4u   l=2u

* ============================================================================
* Ring n
* ============================================================================
* same devices and loads as ring p
xrn1p     n1     n5     rail_n rail_n sg13_lv_pmos w=40u  l=0.5u ng=8
xrn1n     n1     n5     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrn2p     n2     n1     rail_n rail_n sg13_lv_pmos w=40u  l=0.5u ng=8
xrn2n     n2     n1     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrn3p     n3     n2     rail_n rail_n sg13_lv_pmos w=40u  l=0.5u ng=8
xrn3n     n3     n2     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrn4p     n4     n3     rail_n rail_n sg13_lv_pmos w=40u  l=0.5u ng=8
xrn4n     n4     n3     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2
xrn5p     n5     n4     rail_n rail_n sg13_lv_pmos w=40u  l=0.5u ng=8
xrn5n     n5     n4     vss    vss    sg13_lv_nmos w=10u  l=1u   ng=2

xcn1      n1     vss    cap_cmim w=10u l=10u
xcn2      n2     vss    cap_cmim w=10u l=10u
xcn3      n3     vss    cap_cmim w=10u l=10u
xcn4      n4     vss    cap_cmim w=10u l=10u
xcn5      n5     vss    cap_cmim w=10u l=10u

xdn1      vss    n1     vss    vss    sg13_lv_nmos w=4u   l=2u
xdn2      vss    n2     vss    vss    sg13_lv_nmos w=4u   l=2u
xdn3      vss    n3     vss    vss    sg13_lv_nmos w=4u   l=2u

.ends klaro_core
