* Dolvik branch at a 700 MHz LO in one code, the transistors that the model is held to

.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* as the vcg bench
.options method=trap reltol=2e-3 trtol=20 rshunt=1e12

* CODE
* the bench sets it; each code runs as its own ngspice process in its own folder
.param case1=1 case0=1
.csparam c1={case1}
.csparam c0={case0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn)
alterparam code1=$&c1
alterparam code0=$&c0
reset
* as the vcg bench: 60 ns to settle, then 50 ns that the post fits with every tone named
tran 20p 110n 60n 20p
wrdata rf.dat v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
