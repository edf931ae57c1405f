* Dolvik conversion gain at a 700 MHz LO, test-mode prediction, power and the parked loss split

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* gear at reltol 1e-3 and 20 ps steps moved code 11 by 0.01 dB against reltol 1e-4 and 10 ps,
* in half the time
* KLU: 35% faster on the branch with the extracted TIA, VCG code 11 unchanged to 0.0001 dB at tt
.options method=gear reltol=1e-3 klu

.include benches/harness/vcg_runs.sp

.end
