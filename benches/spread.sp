* Dolvik code-11 gain spread with the kit's MOS, resistor and MIM mismatch models, switches parked

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/parked.sp
.include benches/harness/branches.sp

* RF SOURCE
* 100 Ohm differential, 1 V differential AC
vrfp sp 0 dc 0 ac 0.5
vrfn sn 0 dc 0 ac 0.5 180
rsp sp rfp 50
rsn sn rfn 50

* I/Q PAIR
* both parked straight (PARK high, PSEL low), code 11
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn g1 g0 vddi 0 vddi vddq vloi vloq 0 dolvik_iq

* gear at reltol 1e-3 with a 1 TOhm shunt on every node, as the other parked benches: at reltol 1e-4 the
* operating point at slow_cold was reached only through ngspice's transient fallback in 13 of 20 samples,
* and still in 7 with the shunt alone
.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
option numdgt=9

save v(rfp) v(rfn) v(ifp) v(ifn) v(ifqp) v(ifqn)

* PARKED GAIN AT THE 5 MHZ IF
* the test-mode path of both branches, times 2/pi as the test mode predicts the VCG
ac lin 1 5meg 5meg
let hi = 2/pi*mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
let hq = 2/pi*mag((v(ifqp)-v(ifqn))/(v(rfp)-v(rfn)))
let gi = 20*log10(hi)
let gq = 20*log10(hq)
echo "gain11_db = $&gi"
echo "gain11q_db = $&gq"

* REFERENCE CURRENT
* one of the eight units of the core's diode leg at the operating point of the .ac: a sample whose
* reference did not start reads nA
let iref_ua = @n.xiq.xcore.xbias.xmn1.nsg13_lv_nmos[ids]/8*1e6
echo "iref_ua = $&iref_ua"
.endc

.end
