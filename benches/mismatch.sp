* Dolvik conversion gain, steps and test-mode prediction with the kit's mismatch models

.lib cornerMOSlv.lib mos_tt_mismatch

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* KLU: 35% faster on the branch with the extracted TIA, VCG code 11 unchanged to 0.0001 dB at tt
.options method=gear reltol=1e-3 klu

.include benches/harness/vcg_runs.sp

.end
