* Dolvik branch in RF mode at one IF: the VCG against the IF, LO running, RF = LO + IF

.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* the vcg bench's settings with 30 ps steps in place of 20: gains within 0.06 dB of those steps
* (docs/failures.md, CI cost), a small part of the fall that this record reads
.options method=trap reltol=2e-3 trtol=20 rshunt=1e12

* CASE
* the runner sets the IF and the code; 30 ns to settle, as the vcg bench, then one IF period, which holds
* whole LO and RF periods at every IF of the record
.param fif=5e6 case1=1 case0=1
.csparam tstop={30n+1/fif}
.csparam rfcase={flo+fif}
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
alterparam frf=$&rfcase
reset
tran 20p $&tstop 30n 30p
wrdata ifresp.dat v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
