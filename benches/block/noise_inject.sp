* Dolvik OTA noise gain with the LO running: a 1 MHz tone in series with the OTA inputs, code 11

.include cells/tia.sp
.include cells/dolvik.sp
.include build/inject/branch_inject.sp

.param flo=700e6 tedge=60p ainj=1m finj=1e6

* SUPPLIES
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* RF SOURCE
* 100 Ohm differential, no signal
rsp rfp 0 50
rsn rfn 0 50

* LO
* square wave with 60 ps edges from 50 Ohm
vlop lops 0 pulse(0 {vddlo} {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lons 0 pulse({vddlo} 0 {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lops lop 50
rlon lons lon 50

* CONTROL PINS
* code 11, running
rg1 vddi g1 200
rg0 vddi g0 200
rpark park 0 200
rpsel psel 0 200

* BRANCHES
* I is the bench copy with the injection sources; Q parked on the same input
xi rfp rfn lop lon ifp ifn g1 g0 park psel vddi vloi 0 dolvik_inject
xq rfp rfn 0 0 ifqp ifqn g1 g0 vddq 0 vddq vloq 0 dolvik

* IF LOADS
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* 200 ns to settle, then one period of the tone
save v(ifp) v(ifn) v(xi.xcore.xtia.inpx) v(xi.xcore.xtia.innx) v(xi.xcore.tip) v(xi.xcore.tin)
tran 20p 1.2u 0.2u 20p
let vo = v(ifp)-v(ifn)
let vj = v(xi.xcore.xtia.inpx)-v(xi.xcore.xtia.innx)-v(xi.xcore.tip)+v(xi.xcore.tin)
wrdata inject.dat vo vj
.endc

.end
