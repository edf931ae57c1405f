bias block: operating point, tracking, start-up and dead-state recovery
.include cells/bias.sp

* SUPPLY
* 10 us ramp from 0 V, then held; the dead state is forced at 40 us and released at 45 us
vdd vdd 0 pwl(0 0 10u {vdd})
xb vdd 0 vbp vpg vbn vcm bias

* DEAD-STATE FORCING
vkill kill 0 pwl(0 0 40u 0 40.05u 1.2 45u 1.2 45.05u 0)
s1 vbp vdd kill 0 swdead
s2 vbn 0 kill 0 swdead
.model swdead sw vt=0.6 vh=0.1 ron=10 roff=1e12

* CONSUMER LOADS
* gate loads of the Gm tail, OTA and CMFB units
xcvbp vbp vdd cparasitic c=3p
xcvbn vbn 0 cparasitic c=1p
xcvpg vpg 0 cparasitic c=0.5p
* one VBP unit and one VBN unit into 0.6 V, reading the unit currents
vup up 0 0.6
xup up vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
vun un 0 0.6
xun un vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2

* REPLICA INVERTER
* one unit of a Gm side's fixed half (8.5 units): tail unit, PMOS from VPG, NMOS self-biased
xrt rt vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xrp ro vpg rt vdd sg13_lv_pmos w=4u l=0.25u ng=2
xrn ro ro 0 0 sg13_lv_nmos w=2u l=0.5u ng=2

* R_B REPLICA
xq1 q0 q1 0 rppd w=1u l=7.5u b=0
xq2 q1 q2 0 rppd w=1u l=7.5u b=0
xq3 q2 0 0 rppd w=1u l=7.5u b=0
vq q0 0 1

.save v(vdd) v(vbp) v(vbn) v(vpg) v(vcm) v(xb.rbp) v(xb.rbn) v(rt) v(ro) i(vdd) i(vup) i(vun) i(vq)
.save @n.xb.xmn1.nsg13_lv_nmos[gm] @n.xrn.nsg13_lv_nmos[gm] @n.xrp.nsg13_lv_pmos[gm]
.save @n.xrt.nsg13_lv_pmos[ids] @n.xrt.nsg13_lv_pmos[vdss] @n.xrp.nsg13_lv_pmos[vdss]
.save @n.xb.xmsw5.nsg13_lv_pmos[ids] @n.xb.xmsi.nsg13_lv_nmos[ids]
.save v(xb.d2) @n.xb.xmn2c.nsg13_lv_nmos[vdss] v(xb.a3) @n.xb.xmp3c.nsg13_lv_pmos[vdss]

.control
set num_threads=1
tran 5n 80u

* DERIVED WAVEFORMS
* R_B is eight parallel strings of the replica's three units; the replica inverter is one VBP unit
let runit = 1/abs(i(vq))
let rb = runit/8
let iref = (v(xb.rbp)-v(xb.rbn))/rb
let g1r = @n.xb.xmn1.nsg13_lv_nmos[gm]*rb
let gnr = @n.xrn.nsg13_lv_nmos[gm]*runit
let gpr = @n.xrp.nsg13_lv_pmos[gm]*runit
let tmarg = v(vdd)-v(rt)-@n.xrt.nsg13_lv_pmos[vdss]
let pmarg = v(rt)-v(ro)-@n.xrp.nsg13_lv_pmos[vdss]
let vdsk = v(xb.d2)-v(xb.rbp)
let cmarg = v(vbp)-v(xb.d2)-@n.xb.xmn2c.nsg13_lv_nmos[vdss]
let pcmarg = v(xb.a3)-v(vbp)-@n.xb.xmp3c.nsg13_lv_pmos[vdss]
let istart = abs(@n.xb.xmsw5.nsg13_lv_pmos[ids])+abs(@n.xb.xmsi.nsg13_lv_nmos[ids])
* bias current: the supply less the bench's VBP unit and replica inverter
let ibias = -i(vdd)-abs(i(vup))-abs(@n.xrt.nsg13_lv_pmos[ids])

* SETTLED, 35..40 us
meas tran a_vdd_v avg v(vdd) from=35u to=40u
meas tran a_vbp avg v(vbp) from=35u to=40u
meas tran a_vbn avg v(vbn) from=35u to=40u
meas tran a_vpg avg v(vpg) from=35u to=40u
meas tran a_vcm avg v(vcm) from=35u to=40u
meas tran a_rb_ohm avg rb from=35u to=40u
meas tran a_pcasc_margin_v avg pcmarg from=35u to=40u
meas tran a_iref_a avg iref from=35u to=40u
meas tran a_iunitp_a avg i(vup) from=35u to=40u
meas tran a_iunitn_a avg i(vun) from=35u to=40u
meas tran a_gmr_core avg g1r from=35u to=40u
meas tran a_gmr_n avg gnr from=35u to=40u
meas tran a_gmr_p avg gpr from=35u to=40u
meas tran a_tail_margin_v avg tmarg from=35u to=40u
meas tran a_pmos_margin_v avg pmarg from=35u to=40u
meas tran a_istart_a avg istart from=35u to=40u
meas tran a_vds_k avg vdsk from=35u to=40u
meas tran a_cascode_margin_v avg cmarg from=35u to=40u
meas tran a_ibias_a avg ibias from=35u to=40u

* POWER-UP AND DEAD STATE
* settling: reference current within 1% of its final value, from 90% of the supply ramp
meas tran a_iref_30 avg iref from=39.5u to=40u
meas tran a_iref_dead avg iref from=44u to=45u
meas tran a_iref_rec avg iref from=75u to=80u
let ierr = abs(iref/a_iref_a-1)
meas tran a_t_up when ierr=0.01 fall=last from=1u to=40u
meas tran a_t_rec when ierr=0.01 fall=last from=45.1u to=80u

let vcm_ratio = a_vcm/a_vdd_v
let iref_ua = a_iref_a*1e6
let iunit_vbp_ua = abs(a_iunitp_a)*1e6
let iunit_vbn_ua = abs(a_iunitn_a)*1e6
let gmr = a_gmr_n+a_gmr_p
let istart_na = a_istart_a*1e9
let istart_ppm = a_istart_a/a_iref_a*1e6
let ibias_ua = a_ibias_a*1e6
let iref_30us_ua = a_iref_30*1e6
let settle_up_us = (a_t_up-9u)*1e6
let iref_dead_ua = a_iref_dead*1e6
let iref_rec_ua = a_iref_rec*1e6
let settle_rec_us = (a_t_rec-45u)*1e6
echo "vbp = $&a_vbp"
echo "vbn = $&a_vbn"
echo "vpg = $&a_vpg"
echo "vcm = $&a_vcm"
echo "vcm_ratio = $&vcm_ratio"
echo "rb_ohm = $&a_rb_ohm"
echo "iref_ua = $&iref_ua"
echo "iunit_vbp_ua = $&iunit_vbp_ua"
echo "iunit_vbn_ua = $&iunit_vbn_ua"
echo "gmr_core = $&a_gmr_core"
echo "gmr_n = $&a_gmr_n"
echo "gmr_p = $&a_gmr_p"
echo "gmr = $&gmr"
echo "tail_margin_v = $&a_tail_margin_v"
echo "pmos_margin_v = $&a_pmos_margin_v"
echo "core_vds_k_v = $&a_vds_k"
echo "cascode_margin_v = $&a_cascode_margin_v"
echo "pmos_cascode_margin_v = $&a_pcasc_margin_v"
echo "istart_na = $&istart_na"
echo "istart_ppm = $&istart_ppm"
echo "ibias_ua = $&ibias_ua"
echo "iref_30us_ua = $&iref_30us_ua"
echo "settle_up_us = $&settle_up_us"
echo "iref_dead_ua = $&iref_dead_ua"
echo "iref_rec_ua = $&iref_rec_ua"
echo "settle_rec_us = $&settle_rec_us"
.endc
.end
