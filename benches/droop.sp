* Dolvik gain droop: code 11 at a 700 MHz and a 2.6 GHz LO

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) i(vloi)

* LO 700 MHZ
* 60 ns to settle, then 50 ns, as in the vcg bench
tran 20p 110n 60n 20p
wrdata lo_700.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) i(vloi)
destroy all

* LO 2.6 GHZ
* RF 5 MHz above, edges 4.2% of the period as at 700 MHz; 10 ps steps moved VCG by +0.010 dB at tt and
* -0.011 dB at fast_hot against 6 ps, and saved a quarter of this run
alterparam flo=2.6e9
reset
* the whole IF period after 30 ns: the short window read 2.6 GHz up to 0.43 dB off it at slow_cold, where
* the IF output's slow settling is large against the weaker conversion (docs/records/window.md)
tran 10p 230n 30n 10p
wrdata lo_2600.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) i(vloi)
.endc

.end
