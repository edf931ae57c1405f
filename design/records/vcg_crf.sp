* Dolvik vcg bench with 0.2 pF more on each Gm output, for the loss-split record

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp
.include benches/harness/testmode.sp

* EXTRA C_RF
* 0.2 pF of wire on each Gm output, the quad's RF side
xcxp xi.xcore.gmp 0 cparasitic c=200f
xcxn xi.xcore.gmn 0 cparasitic c=200f

* Trapezoidal at reltol 1e-3 and 20 ps steps: a quarter faster than gear on the branch transient, VCG
* moved by at most 0.023 dB in any code at the three corners. Code 11 at fast_hot: 24.673 dB trapezoidal
* and 24.650 gear, against 24.658 and 24.653 at reltol 1e-4 and 10 ps.
* KLU: 35% faster on the branch with the extracted TIA, VCG code 11 unchanged to 0.0001 dB at tt
.options method=trap reltol=1e-3 klu

.include benches/harness/vcg_runs.sp

.end
