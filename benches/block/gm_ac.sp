gm block: transconductance per code at 5 MHz, tail margin, supply current, low-frequency response
.include cells/bias.sp
.include cells/gm.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xb vdd 0 vbp vpg vbn vcm bias
vg1 g1 0 0

* RF SOURCE
* differential, 50 Ohm a side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp rfp 50
rsn sn rfn 50

xg vdd 0 rfp rfn outp outn g1 vbp vpg gm

* SWITCH AND TIA STAND-IN
* closed switch plus virtual ground, about 40 Ohm a side to 0.3 V
xlp outp lp 0 rppd w=10u l=1.3u b=0
xln outn ln 0 rppd w=10u l=1.3u b=0
vlp lp 0 0.3
vln ln 0 0.3

* R UNIT REPLICA
xru ru 0 0 rppd w=1u l=7.5u b=0
vru ru 0 1

.control
set num_threads=1
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
foreach code 00 11
  if $code = 11
    alter vg1 dc = $vddv
  end

* OPERATING POINT
  op
  let runit = 1/abs(i(vru))
  set runitv = "$&runit"
  let vop = v(xg.op)
  let vtf = v(xg.tf)
  let vts = v(xg.ts)
  let vgpf = v(xg.gpfp)
  let vgns = v(xg.gnsp)
  let vvpg = v(vpg)
  echo "op_v$code = $&vop"
  echo "tf_v$code = $&vtf"
  echo "ts_v$code = $&vts"
  echo "vpg_v$code = $&vvpg"
  echo "gpf_v$code = $&vgpf"
  echo "gns_v$code = $&vgns"
  let igm = abs(@n.xg.xmt1.nsg13_lv_pmos[ids])+abs(@n.xg.xmt2.nsg13_lv_pmos[ids])+abs(@n.xg.xmt3.nsg13_lv_pmos[ids])+abs(@n.xg.xmt4.nsg13_lv_pmos[ids])
  let igm_ma = igm*1e3
  let itot_ma = -i(vdd)*1e3
  echo "igm_ma$code = $&igm_ma"
  echo "itot_ma$code = $&itot_ma"
  let mf = v(vdd)-v(xg.tf)-@n.xg.xmt1.nsg13_lv_pmos[vdss]
  let ms = v(vdd)-v(xg.ts)-@n.xg.xmt2.nsg13_lv_pmos[vdss]
  let mp = v(xg.tf)-v(xg.op)-@n.xg.xmpfp.nsg13_lv_pmos[vdss]
  let mps = v(xg.ts)-v(xg.op)-@n.xg.xmpsp.nsg13_lv_pmos[vdss]
  let vpre = v(xg.pres)
  echo "pre_v$code = $&vpre"
  echo "tail_margin_fixed_v$code = $&mf"
  if $code = 11
    echo "tail_margin_switched_v$code = $&ms"
  end
  echo "pmos_margin_v$code = $&mp"
  if $code = 11
    echo "pmos_margin_switched_v$code = $&mps"
  end
  let gdev = @n.xg.xmnfp.nsg13_lv_nmos[gm]+@n.xg.xmpfp.nsg13_lv_pmos[gm]+@n.xg.xmnsp.nsg13_lv_nmos[gm]+@n.xg.xmpsp.nsg13_lv_pmos[gm]
  let gds = @n.xg.xmnfp.nsg13_lv_nmos[gds]+@n.xg.xmpfp.nsg13_lv_pmos[gds]+@n.xg.xmnsp.nsg13_lv_nmos[gds]+@n.xg.xmpsp.nsg13_lv_pmos[gds]
  let gm_device_ms = gdev*1e3
  let ro_kohm = 1/gds/1e3
  echo "gm_device_ms$code = $&gm_device_ms"
  echo "ro_kohm$code = $&ro_kohm"
* C_gd of the fixed half, and C_RF: drain overlap and junction of the four output devices plus the plate
  let cgdn = @n.xg.xmnfp.nsg13_lv_nmos[cgdol]*1e15
  let cgdp = @n.xg.xmpfp.nsg13_lv_pmos[cgdol]*1e15
  let cdr = @n.xg.xmnfp.nsg13_lv_nmos[cgdol]+@n.xg.xmnfp.nsg13_lv_nmos[cjd]+@n.xg.xmpfp.nsg13_lv_pmos[cgdol]+@n.xg.xmpfp.nsg13_lv_pmos[cjd]
  let cdr = cdr+@n.xg.xmnsp.nsg13_lv_nmos[cgdol]+@n.xg.xmnsp.nsg13_lv_nmos[cjd]+@n.xg.xmpsp.nsg13_lv_pmos[cgdol]+@n.xg.xmpsp.nsg13_lv_pmos[cjd]
  let crf_ff = cdr*1e15+326
  echo "cgd_n_fixed_ff$code = $&cgdn"
  echo "cgd_p_fixed_ff$code = $&cgdp"
  echo "crf_ff$code = $&crf_ff"

* TRANSCONDUCTANCE
  ac dec 40 10k 30meg
  let gmag = abs((i(vlp)-i(vln))/(v(rfp)-v(rfn)))
  let gate = abs(v(xg.gnfp)/v(rfp))
  meas ac gm5 find gmag at=5meg
  meas ac gmtop max gmag from=0.1meg to=30meg
  meas ac gm100k find gmag at=0.1meg
  meas ac gate5 find gate at=5meg
  let gm30 = gmag[length(gmag)-1]
  let gate30 = gate[length(gate)-1]
  let g3 = gm30/sqrt(2)
  let g3g = gate30/sqrt(2)
  meas ac fhp when gmag=g3 rise=1
  meas ac fgate when gate=g3g rise=1
  let gm5_ms = gm5*1e3
  let gm_runit = gm5*$runitv
  let peak_db = 20*log10(gmtop/gm30)
  let droop5_db = 20*log10(gm30/gm5)
  let hp_corner_mhz = fhp/1e6
  let gate_corner_mhz = fgate/1e6
  let gm100k_ms = gm100k*1e3
  if $code = 00
    echo "gm00_ms = $&gm5_ms"
  else
    echo "gm11_ms = $&gm5_ms"
  end
  echo "gm_runit$code = $&gm_runit"
  echo "gate_division$code = $&gate5"
  echo "peak_db$code = $&peak_db"
  echo "droop5_db$code = $&droop5_db"
  echo "hp_corner_mhz$code = $&hp_corner_mhz"
  echo "gate_corner_mhz$code = $&gate_corner_mhz"
  echo "gm100k_ms$code = $&gm100k_ms"
end
.endc
.end
