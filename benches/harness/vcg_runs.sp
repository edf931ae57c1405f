.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* RF MODE, FOUR CODES
save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) v(xi.xcore.vcm)
foreach code 00 01 10 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  reset
  * 30 ns to settle, then one IF period: VCG within 0.004 dB of 40 ns in codes 00 and 11 at the
  * three corners
  tran 20p 230n 30n 20p
  wrdata rf_{$code}.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) v(xi.xcore.vcm)
  destroy all
end

* PARKED LOSS SPLIT
* LO static, switches parked straight: RF drive, then a test current at the TIA inputs, at the
* 5 MHz IF and at the 705 MHz RF
alterparam tm=1
alterparam lodelay=1
alterparam arf=0
save v(rfp) v(rfn) v(ifp) v(ifn) v(xi.xcore.tip) v(xi.xcore.tin)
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
  let tr = real((v(xi.xcore.tip)-v(xi.xcore.tin))/(v(rfp)-v(rfn)))
  let ti = imag((v(xi.xcore.tip)-v(xi.xcore.tin))/(v(rfp)-v(rfn)))
  wrdata split_rf_{$code}.dat hr hi tr ti
  destroy all
  alterparam vac=0
  alterparam iac=1
  reset
  ac lin 3 5meg 705meg
  let hr = real(v(ifp)-v(ifn))
  let hi = imag(v(ifp)-v(ifn))
  let tr = real(v(xi.xcore.tip)-v(xi.xcore.tin))
  let ti = imag(v(xi.xcore.tip)-v(xi.xcore.tin))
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
