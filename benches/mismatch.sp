* Dolvik conversion gain, steps and test-mode prediction with the kit's mismatch models

.lib cornerMOSlv.lib mos_tt_mismatch

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

.options method=gear reltol=1e-3

.include benches/harness/vcg_runs.sp

.end
