* TIA differential and common-mode loop gain, Middlebrook double injection at the OTA outputs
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

* SOURCE STAND-IN, PER SIDE
* gm output r_o (6.4 kOhm, code 0x: the higher feedback factor) with 0.5 pF, Cc 80 pF, closed switch 30 Ohm
RGP GP 0 6.4k
CGP GP 0 0.5p
CCP GP SP 80p
RSWP SP INP 30
RGN GN 0 6.4k
CGN GN 0 0.5p
CCN GN SN 80p
RSWN SN INN 30

* DEVICE AND IF LOAD
XT VDD 0 INP INN OUTP OUTN SNSP SNSN G0 VBP VBN VCM tia
CLP OUTP 0 2p
CLN OUTN 0 2p

* LOOP PROBE
* V(SNSx) - V(OUTx) = VTx; ITx injects into SNSx; the OTA sees its own load on the OUTx side.
VTP SNSP OUTP dc 0 ac 0
VTN SNSN OUTN dc 0 ac 0
ITP 0 SNSP dc 0 ac 0
ITN 0 SNSN dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(snsp) v(snsn) v(outp) v(outn) v(inp) v(inn) i(vtp) i(vtn)
op
let vsup = v(vdd)
set vsupv = $&vsup
foreach g0 0 1
  if $g0 = 0
    alter vg0 dc = 0
  else
    alter vg0 dc = $vsupv
  end
  op
  echo "outcm_v = $&v(outp)"
  * differential: voltage run, then current run
  alter vtp acmag = 0.5
  alter vtn acmag = -0.5
  ac dec 40 100k 5g
  let v1 = v(snsp) - v(snsn)
  set pv = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 0.5
  alter itn acmag = -0.5
  ac dec 40 100k 5g
  let j2 = -(i(vtp) - i(vtn))
  let t = -({$pv}.v1 + j2) / (1 + {$pv}.v1 + j2)
  let tmag = abs(t)
  let tph = cph(t) * 180 / pi
  meas ac ugf_dm when tmag = 1 fall = 1 > /dev/null
  meas ac ph_dm find tph at = ugf_dm > /dev/null
  meas ac t0_dm find tmag at = 1e5 > /dev/null
  let pm_dm = 180 + ph_dm
  echo "pm_dm_deg = $&pm_dm"
  let ugf_dm_mhz = ugf_dm / 1e6
  echo "ugf_dm_mhz = $&ugf_dm_mhz"
  echo "tdm_100k = $&t0_dm"
  alter itp acmag = 0
  alter itn acmag = 0
  * common mode: voltage run, then current run
  alter vtp acmag = 0.5
  alter vtn acmag = 0.5
  ac dec 40 100k 5g
  let v1 = v(snsp) + v(snsn)
  set pv = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 0.5
  alter itn acmag = 0.5
  ac dec 40 100k 5g
  let j2 = -(i(vtp) + i(vtn))
  let t = -({$pv}.v1 + j2) / (1 + {$pv}.v1 + j2)
  let tmag = abs(t)
  let tph = cph(t) * 180 / pi
  meas ac ugf_cm when tmag = 1 fall = 1 > /dev/null
  meas ac ph_cm find tph at = ugf_cm > /dev/null
  meas ac t0_cm find tmag at = 1e5 > /dev/null
  let pm_cm = 180 + ph_cm
  echo "pm_cm_deg = $&pm_cm"
  let ugf_cm_mhz = ugf_cm / 1e6
  echo "ugf_cm_mhz = $&ugf_cm_mhz"
  echo "tcm_100k = $&t0_cm"
  alter itp acmag = 0
  alter itn acmag = 0
end
.endc
.end
