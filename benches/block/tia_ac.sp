* TIA transimpedance, output CM, supply current and first-stage CM margin
.include cells/tia.sp

* SUPPLY AND BIAS STAND-INS
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
IBP VBP 0 20u
XMBP VBP VBP VDDB VDDB sg13_lv_pmos w=8u l=0.5u ng=4
IBN VDDB VBN 20u
XMBN VBN VBN 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
VCMS VCMS 0 {0.25*vdd}
RCM VCMS VCM 10k
VG0 G0 0 0

* SOURCE STAND-IN, PER SIDE, WITH THE SIGNAL CURRENT
* gm output r_o (1.6 kOhm, code 1x) with 0.5 pF, Cc 80 pF, closed switch 30 Ohm;
* VMP/VMN read the current that enters the TIA.
IGP 0 GP dc 0 ac 0.5
RGP GP 0 1.6k
CGP GP 0 0.5p
CCP GP SP 80p
RSWP SP MP 30
VMP MP INP 0
IGN 0 GN dc 0 ac -0.5
RGN GN 0 1.6k
CGN GN 0 0.5p
CCN GN SN 80p
RSWN SN MN 30
VMN MN INN 0

* DEVICE AND IF LOAD
XT VDD 0 INP INN OUTP OUTN OUTP OUTN G0 VBP VBN VCM tia
CLP OUTP 0 2p
CLN OUTN 0 2p

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(vcm) i(vmp) i(vmn) i(vdd)
save v(xt.xa.tail) v(xt.xa.d1p) v(xt.xa.d1n)
save @n.xt.xa.xm1p.nsg13_lv_pmos[vdss] @n.xt.xa.xmt.nsg13_lv_pmos[vdss]
save @n.xt.xc.xmt.nsg13_lv_pmos[ids]
op
let vsup = v(vdd)
* first-stage CM margin: saturation headroom of the input pair and of its tail
let vsd1 = v(xt.xa.tail) - v(xt.xa.d1p)
let m1 = (vsd1 - @n.xt.xa.xm1p.nsg13_lv_pmos[vdss]) * 1000
let mt = (v(vdd) - v(xt.xa.tail) - @n.xt.xa.xmt.nsg13_lv_pmos[vdss]) * 1000
echo "cm1_v = $&v(xt.xa.d1p)"
echo "cm1_margin_mv = $&m1"
echo "tail_margin_mv = $&mt"
set vsupv = $&vsup
foreach g0 0 1
  if $g0 = 0
    alter vg0 dc = 0
  else
    alter vg0 dc = $vsupv
  end
  op
  let outcm = (v(outp) + v(outn)) / 2
  let cmerr_mv = (outcm - v(vcm)) * 1000
  echo "outcm_v = $&outcm"
  echo "outcm_err_mv = $&cmerr_mv"
  ac dec 40 100k 1g
  let z = (v(outp) - v(outn)) / (i(vmp) - i(vmn))
  let zmag = abs(z)
  meas ac rt find zmag at = 1e6 > /dev/null
  meas ac zpk max zmag > /dev/null
  let zlim = zpk / sqrt(2)
  meas ac fbw when zmag = zlim fall = 1 > /dev/null
  let bw = fbw / 1e6
  echo "rtia_ohm = $&rt"
  echo "bw_mhz = $&bw"
end
tran 1n 2u
meas tran itot avg i(vdd) from = 1u to = 2u > /dev/null
meas tran icmfb avg @n.xt.xc.xmt.nsg13_lv_pmos[ids] from = 1u to = 2u > /dev/null
let i_cmfb = icmfb * 1e3
let i_ota = -itot * 1e3 - i_cmfb
echo "i_ota_ma = $&i_ota"
echo "i_cmfb_ma = $&i_cmfb"
.endc
.end
