* Dolvik branch parked: the pins against the 100 Ohm source at the RF, per code, for the model's input

.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn)
* the vcg bench's pins and loads with the LO static and the switches parked straight: 1 V differential
* AC at the source, so the pins read the divider that the source sees
alterparam tm=1
alterparam lodelay=1
alterparam arf=0
alterparam vac=1
foreach code 00 01 10 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  reset
  ac lin 3 695meg 715meg
  let hr = real(v(rfp)-v(rfn))
  let hi = imag(v(rfp)-v(rfn))
  wrdata zin_{$code}.dat hr hi
  destroy all
end
.endc
.end
