* Dolvik IF bandwidth with the switches parked

.include cells/tia.sp
.include cells/dolvik.sp

.param code1=1 code0=1

* SUPPLIES
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* RF SOURCE
* 100 Ohm differential, 1 V differential AC
vrfp sp 0 dc 0 ac 0.5
vrfn sn 0 dc 0 ac 0.5 180
rsp sp rfp 50
rsn sn rfn 50

* CONTROL PINS
* parked straight, LO pins held low
vg1 g1b 0 {code1*vdd}
vg0 g0b 0 {code0*vdd}
rg1 g1b g1 200
rg0 g0b g0 200
rlop lop 0 50
rlon lon 0 50

* BRANCHES
xi rfp rfn lop lon ifp ifn g1 g0 vddi 0 vddi vloi 0 dolvik
xq rfp rfn 0 0 ifqp ifqn g1 g0 vddq 0 vddq vloq 0 dolvik

* IF LOADS
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn)

alterparam code1=0
alterparam code0=0
reset
ac dec 40 10k 1g
let h = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
wrdata ac_00.dat h
destroy all
alterparam code0=1
reset
ac dec 40 10k 1g
let h = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
wrdata ac_01.dat h
destroy all
alterparam code1=1
alterparam code0=0
reset
ac dec 40 10k 1g
let h = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
wrdata ac_10.dat h
destroy all
alterparam code0=1
reset
ac dec 40 10k 1g
let h = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
wrdata ac_11.dat h
.endc

.end
