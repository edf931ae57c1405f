* Dolvik gain droop: code 11 at a 700 MHz and a 2.6 GHz LO

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* Trapezoidal at reltol 1e-3 and 20 ps steps: a quarter faster than gear on the branch transient, VCG
* moved by at most 0.023 dB in any code at the three corners. Code 11 at fast_hot: 24.673 dB trapezoidal
* and 24.650 gear, against 24.658 and 24.653 at reltol 1e-4 and 10 ps.
* KLU: 35% faster on the branch with the extracted TIA, VCG code 11 unchanged to 0.0001 dB at tt
.options method=trap reltol=1e-3 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) i(vloi)

* LO 700 MHZ
* 30 ns to settle, then one IF period, as in the vcg bench
tran 20p 230n 30n 20p
wrdata lo_700.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) i(vloi)
destroy all

* LO 2.6 GHZ
* RF 5 MHz above, edges 4.2% of the period as at 700 MHz; 10 ps steps moved VCG by +0.010 dB at tt and
* -0.011 dB at fast_hot against 6 ps, and saved a quarter of this run
alterparam flo=2.6e9
reset
tran 10p 230n 30n 10p
wrdata lo_2600.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq) i(vloi)
.endc

.end
