* Dolvik vcg bench with 0.2 pF more on each Gm output, for the loss-split record

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* EXTRA C_RF
* 0.2 pF of wire on each Gm output, the quad's RF side
xcxp xi.xcore.gmp 0 cparasitic c=200f
xcxn xi.xcore.gmn 0 cparasitic c=200f

* KLU: 35% faster on the branch with the extracted TIA, VCG code 11 unchanged to 0.0001 dB at tt
.options method=gear reltol=1e-3 klu

.include benches/harness/vcg_runs.sp

.end
