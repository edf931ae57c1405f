* Dolvik branch in code 11 at a 700 MHz LO, the transistors that the model is held to

.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* as the vcg bench
.options method=trap reltol=1e-3 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn)
alterparam code1=1
alterparam code0=1
reset
tran 20p 230n 30n 20p
wrdata rf_11.dat v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
