* Dolvik conversion gain in code 11 at a 700 MHz LO against the supply: VDD = VDDLO = 1.08, 1.2, 1.32 V

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* the vcg bench's settings: trapezoidal at reltol 2e-3, trtol 20, 20 ps steps, Sparse with a 1 TOhm node shunt
.options method=trap reltol=2e-3 trtol=20 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* CODE 11, RF MODE, AT EACH SUPPLY
* both supplies move together; the corner's process and temperature stay
save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)
alterparam code1=1
alterparam code0=1
foreach supply 1.08 1.2 1.32
  alterparam vdd=$supply
  alterparam vddlo=$supply
  reset
  * 60 ns to settle, then 50 ns, as the vcg bench
  tran 20p 110n 60n 20p
  wrdata supply_{$supply}.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)
  destroy all
end
.endc

.end
