* TIA differential and common-mode phase margins, Middlebrook double injection at the OTA outputs

.include cells/tia.sp

.param g0v=0

* SUPPLY AND BIAS STAND-INS
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
IBP VBP 0 20u
XMBP VBP VBP VDDB VDDB sg13_lv_pmos w=8u l=0.5u ng=4
IBN VDDB VBN 20u
XMBN VBN VBN 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
VCMS VCMS 0 {0.25*vdd}
XRCM VCMS VCM 0 rppd w=1u l=38u b=0
VG0 G0 0 {g0v*vdd}

* SOURCE STAND-IN, PER SIDE
* Gm output r_o (6.4 kOhm, code 0x: the higher feedback factor) with 0.5 pF, Cc 80 pF, closed switch 33 Ohm
XRGP GP 0 0 rppd w=1u l=24.5u b=0
XCGP GP 0 cap_cmim w=18.25u l=18.25u
XCCP GP SP cap_cmim w=230u l=230u
XRSWP SP INP 0 rppd w=10u l=1u b=0
XRGN GN 0 0 rppd w=1u l=24.5u b=0
XCGN GN 0 cap_cmim w=18.25u l=18.25u
XCCN GN SN cap_cmim w=230u l=230u
XRSWN SN INN 0 rppd w=10u l=1u b=0

* DEVICE AND IF LOAD
* the next stage's input, 2 pF a side
XT VDD 0 INP INN OUTP OUTN SNSP SNSN G0 VBP VBN VCM tia
XCLP OUTP 0 cap_cmim w=36.5u l=36.5u
XCLN OUTN 0 cap_cmim w=36.5u l=36.5u

* LOOP PROBE
* V(SNSx) - V(OUTx) = VTx; ITx injects into SNSx; the OTA sees its own load on the OUTx side.
VTP SNSP OUTP dc 0 ac 0
VTN SNSN OUTN dc 0 ac 0
ITP 0 SNSP dc 0 ac 0
ITN 0 SNSN dc 0 ac 0

.control
set num_threads=1
save v(snsp) v(snsn) v(outp) v(outn) i(vtp) i(vtn)
foreach g0 0 1
  alterparam g0v = $g0
  reset
  op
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
  meas ac ugf_dm when tmag = 1 fall = 1
  meas ac ph_dm find tph at = ugf_dm
  let pm_dm = 180 + ph_dm
  echo "pm_dm_deg = $&pm_dm"
  let ugf_dm_mhz = ugf_dm / 1e6
  echo "ugf_dm_mhz = $&ugf_dm_mhz"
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
  meas ac ugf_cm when tmag = 1 fall = 1
  meas ac ph_cm find tph at = ugf_cm
  let pm_cm = 180 + ph_cm
  echo "pm_cm_deg = $&pm_cm"
  alter itp acmag = 0
  alter itn acmag = 0
end
.endc
.end
