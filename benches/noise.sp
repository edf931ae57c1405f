* Dolvik input-referred noise at a 1 MHz IF, code 11, estimated from parked-state .noise

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp

.param flo=700e6 tedge=60p fz=5e6 az=5m fpark=0 stage=0

* Three stages: the switching fixture alone (its transient, then its parked admittance), then the
* branches alone. With the fixture's reference and the pair's in one circuit the parked operating point
* failed gmin and source stepping at slow_cold; each alone reaches it by source stepping.
.if (stage == 2)

* SUPPLIES
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* RF SOURCE
* 100 Ohm differential; its resistors are left noiseless so that only the branch is counted
vrfp sp 0 dc 0 ac 0.5
vrfn sn 0 dc 0 ac 0.5 180
rsp sp rfp 50 noisy=0
rsn sn rfn 50 noisy=0

* CONTROL PINS
* code 11, both branches parked straight, LO pins held low
rg1 vddi g1 200
rg0 vddi g0 200
rlop lop 0 50
rlon lon 0 50
rloqp loqp 0 50
rloqn loqn 0 50

* I/Q PAIR
* the core of the pair, so that a probe can sit between the I OTA's outputs and its feedback side
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn snsp snsn ifqp ifqn g1 g0 vddi 0 vddi vddq vloi vloq 0
+ dolvik_iq_core

* IF LOADS
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u

* LOOP PROBE
* zero in every run but the noise-gain runs: series voltage from the OTA outputs to the feedback side
vtp snsp ifp dc 0 ac 0
vtn snsn ifn dc 0 ac 0 180

* SWITCHING EQUIVALENT
* Open until the switching quad has been measured. It then holds, across the TIA inputs, the
* admittance that the quad adds while the LO runs over what the parked path gives at 1 MHz.
* Noiseless: the quad's and Gm's own noise is counted elsewhere. A negative susceptance goes into
* leq, whose 1 F series cap keeps it off the operating point; req has its own 1 F cap for the same
* reason (with req across the inputs at DC, source stepping failed at slow_cold).
req xiq.xi.tip rqb 1e15 noisy=0
cqr rqb xiq.xi.tin 1
leq xiq.xi.tip lqb 1e9
cqb lqb xiq.xi.tin 1
ceq xiq.xi.tip xiq.xi.tin 1e-21

.endif

.if (stage < 2)

* SWITCHING QUAD FIXTURE
* bias, Gm (code 11) and quad of the branch with the LO running at 700 MHz; the TIA inputs are
* replaced by a 5 mV differential 5 MHz drive at VDD/4 (the TIA input level), and the current
* into the quad at 5 MHz gives its admittance
vddf vddf 0 {vdd}
vlof vlof 0 {vddlo}
xfbias vddf 0 fvbp fvpg fvbn fvcm bias
rfsp frfp 0 50
rfsn frfn 0 50
xfgm vddf 0 frfp frfn fgmp fgmn vddf fvbp fvpg gm
xfquad vddf vlof 0 fgmp fgmn ftip ftin flop flon fpark 0 quad
xfwgmp fgmp 0 cparasitic c=4.5f
xfwgmn fgmn 0 cparasitic c=4.5f
xfwtip ftip 0 cparasitic c=6f
xfwtin ftin 0 cparasitic c=6f
vflop flops 0 pulse(0 {vddlo} {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vflon flons 0 pulse({vddlo} 0 {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rflop flops flop 50
rflon flons flon 50
vfpark fparks 0 {fpark*vdd}
rfpark fparks fpark 200
vfzp ftip fzp 0
vfzn ftin fzn 0
vfdp fzp 0 dc {vdd/4} sin({vdd/4} {az/2} {fz}) ac 0.5
vfdn fzn 0 dc {vdd/4} sin({vdd/4} {-az/2} {fz}) ac 0.5 180

.endif

* gear at reltol 1e-3. A 5 MHz drive over 200 ns gave the quad's admittance within 0.01% of a 1 MHz
* drive over 1 us (tt, first-cut quad), at a quarter of the time. A 1 TOhm shunt on every node (1 pA/V,
* no noise of its own) lets the operating point converge by source stepping, as in the vcg bench; a
* 1 GOhm shunt starved the reference's start-up leg (tens of nA) and left the reference off.
.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* QUAD SWITCHING, 5 MHz ADMITTANCE
* 50 ns to settle, then one whole period; differential voltage and current into the quad
save v(ftip) v(ftin) i(vfzp) i(vfzn)
tran 20p 250n 50n 20p
let vd = v(ftip)-v(ftin)
let id = -(i(vfzp)-i(vfzn))/2
let wc = cos(2*pi*5e6*time)
let ws = sin(2*pi*5e6*time)
let vc = vd*wc
let vs = vd*ws
let ic = id*wc
let is = id*ws
meas tran a_vc integ vc from=50n to=250n
meas tran a_vs integ vs from=50n to=250n
meas tran a_ic integ ic from=50n to=250n
meas tran a_is integ is from=50n to=250n
let vmag2 = a_vc*a_vc+a_vs*a_vs
let g_sw = (a_ic*a_vc+a_is*a_vs)/vmag2
let b_sw = (a_ic*a_vs-a_is*a_vc)/vmag2
set gsw = "$&g_sw"
set bsw = "$&b_sw"
echo "g_sw = $gsw" > equivalent.txt
echo "b_sw = $bsw" >> equivalent.txt
wrdata quad_switching.dat vd id
destroy all

* QUAD PARKED, 1 MHz ADMITTANCE
alterparam fpark=1
alterparam stage=1
reset
save all
ac lin 1 1meg 1meg
let y = -(i(vfzp)-i(vfzn))/2/(v(ftip)-v(ftin))
let g_park = real(y)
let b_park = imag(y)
set gpark = "$&g_park"
set bpark = "$&b_park"
echo "g_park = $gpark" >> equivalent.txt
echo "b_park = $bpark" >> equivalent.txt

* THE BRANCHES ALONE
alterparam stage=2
reset
save all

* PARKED GAINS
* pins to IF at 5 MHz, which the TIA side's noise is referred through (times 2/pi, as in RF mode);
* pins to the TIA inputs at 705 MHz, where the Gm's noise is taken in RF mode
ac lin 1 5meg 5meg
let h5 = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
echo "h_if = $&h5" > gains.txt
destroy all
ac lin 1 705meg 705meg
let hrf = mag((v(xiq.xi.tip)-v(xiq.xi.tin))/(v(rfp)-v(rfn)))
echo "h_rf = $&hrf" >> gains.txt
destroy all

* NOISE AT THE RF, AT THE TIA INPUTS
noise v(xiq.xi.tip,xiq.xi.tin) vrfp lin 1 705meg 705meg 1
setplot noise1
print all > noise_rf.txt
destroy all

* NOISE AT THE IF, PARKED
* one summary point, so that every device's contribution is listed
noise v(ifp,ifn) vrfp lin 1 1meg 1meg 1
setplot noise1
print all > noise_if_parked.txt
destroy all

* NOISE GAIN, PARKED
* OTA outputs, OTA inputs and feedback side with 1 V in the probe and no RF signal
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
ac lin 1 1meg 1meg
let vo = v(ifp)-v(ifn)
let vi = v(xiq.xi.tip)-v(xiq.xi.tin)
let vf = v(snsp)-v(snsn)
let vor = real(vo)
let voi = imag(vo)
let vir = real(vi)
let vii = imag(vi)
let vfr = real(vf)
let vfi = imag(vf)
echo "vor = $&vor" > probe_parked.txt
echo "voi = $&voi" >> probe_parked.txt
echo "vir = $&vir" >> probe_parked.txt
echo "vii = $&vii" >> probe_parked.txt
echo "vfr = $&vfr" >> probe_parked.txt
echo "vfi = $&vfi" >> probe_parked.txt
destroy all

* SWITCHING EQUIVALENT IN PLACE
* differential G and B that the quad adds when switching; a negative B becomes an inductor
let g_eq = ( $gsw ) - ( $gpark )
let b_eq = ( $bsw ) - ( $bpark )
if g_eq > 0
  let r_eq = 1/g_eq
  alter req = $&r_eq
  if b_eq > 0
    let c_eq = b_eq/(2*pi*1e6)
    alter ceq = $&c_eq
  else
    let l_eq = -1/(2*pi*1e6*b_eq)
    alter leq = $&l_eq
  end
  echo "g_eq = $&g_eq" >> equivalent.txt
  echo "b_eq = $&b_eq" >> equivalent.txt
else
  echo "equivalent: switching conductance not above the parked one, none applied"
end

* NOISE GAIN, SWITCHING
ac lin 1 1meg 1meg
let vo = v(ifp)-v(ifn)
let vi = v(xiq.xi.tip)-v(xiq.xi.tin)
let vf = v(snsp)-v(snsn)
let vor = real(vo)
let voi = imag(vo)
let vir = real(vi)
let vii = imag(vi)
let vfr = real(vf)
let vfi = imag(vf)
echo "vor = $&vor" > probe_switching.txt
echo "voi = $&voi" >> probe_switching.txt
echo "vir = $&vir" >> probe_switching.txt
echo "vii = $&vii" >> probe_switching.txt
echo "vfr = $&vfr" >> probe_switching.txt
echo "vfi = $&vfi" >> probe_switching.txt
destroy all

* NOISE AT THE IF, SWITCHING EQUIVALENT
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
noise v(ifp,ifn) vrfp lin 1 1meg 1meg 1
setplot noise1
print all > noise_if.txt
.endc

.end
