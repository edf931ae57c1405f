* Dolvik OTA noise gain with the LO running: a 1 MHz tone in series with the OTA inputs, code 11

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp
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
rloqp vloq loqp 50
rloqn loqn 0 50

* I/Q PAIR
* the bench copy with the injection sources in the I TIA; the Q LO held static (LOQP high)
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn g1 g0 park psel vddi vddq vloi vloq 0 dolvik_iq_inject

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
save v(ifp) v(ifn) v(xiq.xcore.xi.xtia.inpx) v(xiq.xcore.xi.xtia.innx) v(xiq.xcore.xi.tip) v(xiq.xcore.xi.tin)
tran 20p 1.2u 0.2u 20p
let vo = v(ifp)-v(ifn)
let vj = v(xiq.xcore.xi.xtia.inpx)-v(xiq.xcore.xi.xtia.innx)-v(xiq.xcore.xi.tip)+v(xiq.xcore.xi.tin)
wrdata inject.dat vo vj
.endc

.end
