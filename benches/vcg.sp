* Dolvik conversion gain at a 700 MHz LO, test-mode prediction, power and the parked loss split

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp
.include benches/harness/testmode.sp

* Trapezoidal at reltol 1e-3 and 20 ps steps: a quarter faster than gear on the branch transient, VCG
* moved by at most 0.023 dB in any code at the three corners. Code 11 at fast_hot: 24.673 dB trapezoidal
* and 24.650 gear, against 24.658 and 24.653 at reltol 1e-4 and 10 ps.
* Then reltol 2e-3 and trtol 20 at the same 20 ps steps: 11 to 19% less CPU on a branch transient, VCG
* moved by +0.001 to +0.032 dB (codes 00 and 11 at the three corners); 30 ps steps saved 29 to 40% but moved
* VCG by -0.036 to +0.055 dB, and 25 ps read 0.04 dB off 30 ps, so the step stays at 20 ps
* (docs/failures.md, CI cost)
* Sparse 1.3 with a 1 TOhm shunt on every node (1 pA/V), not KLU: with KLU the branch's operating point
* stalled in ngspice's transient op (singular pivots on the kit resistors' internal nodes and the PSP noise
* nodes); Sparse reaches it by source stepping. The code-11 transient costs 11% more CPU than with KLU and
* its IF swing is unchanged to 1e-7 (tt)
.options method=trap reltol=2e-3 trtol=20 rshunt=1e12

* Q branch parked as the RF load in every code
.csparam iq11=0
.include benches/harness/vcg_runs.sp

.end
