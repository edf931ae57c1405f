bias block: saturation margins of the reference's cascodes and mirrors, and gm*R_B of the core
.include cells/bias.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xb vdd 0 vbp vpg vbn vcm bias

* CONSUMER LOADS
* one VBP unit and one VBN unit into 0.6 V, as the Gm tail and the OTA and CMFB sinks load them
vup up 0 0.6
xup up vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
vun un 0 0.6
xun un vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
* one unit of a Gm side's fixed half: tail unit, PMOS from VPG, NMOS self-biased
xrt rt vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xrp ro vpg rt vdd sg13_lv_pmos w=4u l=0.25u ng=2
xrn ro ro 0 0 sg13_lv_nmos w=2u l=0.5u ng=2

* R_B REPLICA
xq1 q0 q1 0 rppd w=1u l=7.5u b=0
xq2 q1 q2 0 rppd w=1u l=7.5u b=0
xq3 q2 0 0 rppd w=1u l=7.5u b=0
vq q0 0 1

.control
set num_threads=1
op

* margins V_DS - V_DSsat in mV; magnitudes for the PMOS. xmp3 and xmp4 are diode and mirror of VBP
* (drains VBP and VBN); xmn2c is the one cascode, which the K device's drain sits under
let m_xmn1 = (v(vbn) - @n.xb.xmn1.nsg13_lv_nmos[vdss])*1e3
let m_xmn2 = (v(xb.d2) - v(xb.rbp) - @n.xb.xmn2.nsg13_lv_nmos[vdss])*1e3
let m_xmp3 = (v(vdd) - v(vbp) - @n.xb.xmp3.nsg13_lv_pmos[vdss])*1e3
let m_xmp4 = (v(vdd) - v(vbn) - @n.xb.xmp4.nsg13_lv_pmos[vdss])*1e3
let m_xmp5 = (v(vdd) - v(xb.vcn) - @n.xb.xmp5.nsg13_lv_pmos[vdss])*1e3
let m_xmnr = (v(vpg) - @n.xb.xmnr.nsg13_lv_nmos[vdss])*1e3
let m_xmn2c = (v(vbp) - v(xb.d2) - @n.xb.xmn2c.nsg13_lv_nmos[vdss])*1e3
echo "mirror_xmn1_mv = $&m_xmn1"
echo "mirror_xmn2_mv = $&m_xmn2"
echo "mirror_xmp3_mv = $&m_xmp3"
echo "mirror_xmp4_mv = $&m_xmp4"
echo "mirror_xmp5_mv = $&m_xmp5"
echo "casc_xmn2c_mv = $&m_xmn2c"
* least of each kind: min(a, b) = (a + b - |a - b|)/2
let mm = m_xmn1
foreach dev m_xmn2 m_xmp3 m_xmp4 m_xmp5
  let mm = (mm + $dev - abs(mm - $dev))/2
end
let cm = m_xmn2c
echo "mirror_margin_mv = $&mm"
echo "casc_margin_mv = $&cm"
* the VPG replica's sink, a VBN copy whose drain is VPG: apart, since the Gm stack sets VPG, not the
* reference
echo "vpg_sink_margin_mv = $&m_xmnr"

* gm*R_B of the core device, and (gm_n + gm_p)*R of the replica inverter at the Gm's density
* R_B is eight strings of the replica's three units; the replica inverter is one VBP unit of the eight
let runit = 1/abs(i(vq))
let rb = runit/8
let gmr_core = @n.xb.xmn1.nsg13_lv_nmos[gm]*rb
let gmr_inv = (@n.xrn.nsg13_lv_nmos[gm] + @n.xrp.nsg13_lv_pmos[gm])*runit
let iref_ua = (v(xb.rbp) - v(xb.rbn))/rb*1e6
let iunit_vbp_ua = abs(i(vup))*1e6
echo "gmr_core = $&gmr_core"
echo "gmr_inv = $&gmr_inv"
echo "iref_ua = $&iref_ua"
echo "iunit_vbp_ua = $&iunit_vbp_ua"
* node voltages, for the design notes
let v_rbp = v(xb.rbp)
let v_d2 = v(xb.d2)
let v_vcn = v(xb.vcn)
let v_vbp = v(vbp)
let v_vbn = v(vbn)
let v_vpg = v(vpg)
let v_rt = v(rt)
echo "rbp_v = $&v_rbp"
echo "d2_v = $&v_d2"
echo "vcn_v = $&v_vcn"
echo "vbp_v = $&v_vbp"
echo "vbn_v = $&v_vbn"
echo "vpg_v = $&v_vpg"
let v_tsd = v(vdd) - v(rt)
echo "tail_vsd_v = $&v_tsd"
.endc
.end
