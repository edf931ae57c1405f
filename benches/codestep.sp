* Dolvik code-change settling: parked, LO static, 5 MHz tone, G1 and G0 stepped both ways

.include cells/tia.sp
.include cells/dolvik.sp

.param fbb=5e6 abb=5m tctl=100p seg=5u
.param e1={seg} e2={2*seg} e3={3*seg} e4={4*seg} e5={5*seg} tend={6*seg}

* BASEBAND SOURCE
* 100 Ohm differential, the tester's 5 MHz tone
vbbp sp 0 sin(0 {abb} {fbb})
vbbn sn 0 sin(0 {-abb} {fbb})
rsp sp rfp 50
rsn sn rfn 50

* LO
* static: LOP low and LON high from 50 Ohm
vlop lops 0 0
vlon lons 0 {vddlo}
rlop lops lop 50
rlon lons lon 50

* CODE SEQUENCE
* 01, then G1 up (11), G0 down (10), G1 down (00), G0 up (01), and G1 up with G0 down (10)
vg1 g1b 0 pwl(0 0 {e1} 0 {e1+tctl} {vdd} {e3} {vdd} {e3+tctl} 0 {e5} 0 {e5+tctl} {vdd})
vg0 g0b 0 pwl(0 {vdd} {e2} {vdd} {e2+tctl} 0 {e4} 0 {e4+tctl} {vdd} {e5} {vdd} {e5+tctl} 0)
vpark parkb 0 {vdd}
rg1 g1b g1 200
rg0 g0b g0 200
rpark parkb park 200

* I BRANCH
xi rfp rfn lop lon ifp ifn g1 g0 park 0 vddi vloi 0 dolvik

.include benches/harness/branches.sp

* Sparse 1.3 with a 1 TOhm shunt on every node (1 pA/V), not KLU: with KLU the branch's operating point
* stalled in ngspice's transient op (singular pivots on the kit resistors' internal nodes and the PSP noise
* nodes); Sparse reaches it by source stepping. The code-11 transient costs 11% more CPU than with KLU and
* its IF swing is unchanged to 1e-7 (tt)
.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn) v(g1) v(g0)
tran 4n 30u 0 4n
wrdata cs.dat v(rfp) v(rfn) v(ifp) v(ifn) v(g1) v(g0)
.endc

.end
