* Dolvik gain droop: code 11 at a 700 MHz and a 2.6 GHz LO

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* KLU: 35% faster on the branch with the extracted TIA, VCG code 11 unchanged to 0.0001 dB at tt
.options method=gear reltol=1e-3 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)

* LO 700 MHZ
tran 20p 240n 40n 20p
wrdata lo_700.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)
destroy all

* LO 2.6 GHZ
* RF 5 MHz above, edges 4.2% of the period as at 700 MHz
alterparam flo=2.6e9
reset
tran 6p 240n 40n 6p
wrdata lo_2600.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)
.endc

.end
