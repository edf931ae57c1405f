* Dolvik conversion gain, steps and test-mode prediction at the crossings held as rows of their own
* (signoff's `at` rows): the vcg bench's four RF-mode codes and parked loss split, with the test-mode gains
* from a parked .ac in each code and PSEL state in place of the sequencer's transient, which the vcg bench
* runs at the three corners

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* the vcg bench's integration settings (benches/vcg.sp gives their reasons)
.options method=trap reltol=2e-3 trtol=20 rshunt=1e12

* Q branch parked as the RF load in every code
.csparam iq11=0
.include benches/harness/parked_tm_runs.sp

.end
