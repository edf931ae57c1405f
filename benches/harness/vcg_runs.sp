.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* RF MODE, FOUR CODES
* with iq11=1 (the mismatch bench's .csparam) the Q LO runs in quadrature in code 11, so that the one transient
* gives the I/Q balance too; otherwise the Q branch is parked as the RF load
save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) v(ifqp) v(ifqn) v(xiq.xcore.vcm)
foreach code 00 01 10 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  if $code = 11
    alterparam qrun=$&iq11
  end
  reset
  * 60 ns to settle, then 50 ns that the post fits with every tone named (docs/records/window.md)
  tran 20p 110n 60n 20p
  wrdata rf_{$code}.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) v(ifqp) v(ifqn) v(xiq.xcore.vcm)
  destroy all
end
alterparam qrun=0

* PARKED LOSS SPLIT
* LO static, switches parked straight: RF drive, then a test current at the TIA inputs, at the
* 5 MHz IF and at the 705 MHz RF
alterparam tm=1
alterparam lodelay=1
alterparam arf=0
save v(rfp) v(rfn) v(ifp) v(ifn) v(xiq.xcore.xi.tip) v(xiq.xcore.xi.tin)
foreach code 00 01 10 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  alterparam vac=1
  alterparam iac=0
  reset
  ac lin 3 5meg 705meg
  let hr = real((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
  let hi = imag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
  let tr = real((v(xiq.xcore.xi.tip)-v(xiq.xcore.xi.tin))/(v(rfp)-v(rfn)))
  let ti = imag((v(xiq.xcore.xi.tip)-v(xiq.xcore.xi.tin))/(v(rfp)-v(rfn)))
  wrdata split_rf_{$code}.dat hr hi tr ti
  destroy all
  alterparam vac=0
  alterparam iac=1
  reset
  ac lin 3 5meg 705meg
  let hr = real(v(ifp)-v(ifn))
  let hi = imag(v(ifp)-v(ifn))
  let tr = real(v(xiq.xcore.xi.tip)-v(xiq.xcore.xi.tin))
  let ti = imag(v(xiq.xcore.xi.tip)-v(xiq.xcore.xi.tin))
  wrdata split_inj_{$code}.dat hr hi tr ti
  destroy all
end

* TEST MODE, LO STATIC
* the sequencer steps 00, 01, 10, 11, each in PSEL 0 then 1, on a start pulse (benches/harness/testmode.sp);
* the record holds the eight steps, each hold_count cycles of the 50 MHz tester clock
alterparam code1=0
alterparam code0=0
alterparam vac=0
alterparam iac=0
alterparam abb=5m
alterparam tm=1
alterparam seq=1
reset
echo "tm_hold_count = $&tm_hold_count"
* the bridges are XSPICE devices, which make ngspice lower trtol from 7 to 1 for the whole circuit; 7 keeps
* the step control of the other runs (gains within 0.01 dB of trtol 1, 8% less CPU, tt)
set xtrtol=7
save v(rfp) v(rfn) v(ifp) v(ifn) v(g1) v(g0) v(psel) v(park) v(tbusy)
tran 4n $&tm_stop $&tm_rec 4n
wrdata tm.dat v(rfp) v(rfn) v(ifp) v(ifn) v(g1) v(g0) v(psel) v(park) v(tbusy)
.endc
