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
* Sparse 1.3 with a 1 TOhm shunt on every node (1 pA/V), not KLU: with KLU the branch's operating point
* stalled in ngspice's transient op (singular pivots on the kit resistors' internal nodes and the PSP noise
* nodes); Sparse reaches it by source stepping. The code-11 transient costs 11% more CPU than with KLU and
* its IF swing is unchanged to 1e-7 (tt)
.options method=trap reltol=1e-3 rshunt=1e12

.include benches/harness/vcg_runs.sp

.end
