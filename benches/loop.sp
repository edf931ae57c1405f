* Dolvik OTA loops: differential and common-mode loop gain at the OTA outputs, switches parked

.include cells/tia.sp
.include cells/dolvik.sp

.param code1=1 code0=1 dm=0 cm=0 vinj=0 iinj=0

* SUPPLIES
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* RF SOURCE
* 100 Ohm differential, no signal
rsp rfp 0 50
rsn rfn 0 50

* CONTROL PINS
* parked straight, so that the TIA sees the Gm's output through Cc and a closed switch
vg1 g1b 0 {code1*vdd}
vg0 g0b 0 {code0*vdd}
rg1 g1b g1 200
rg0 g0b g0 200
rlop lop 0 50
rlon lon 0 50

* BRANCHES
xi rfp rfn lop lon ifp ifn snsp snsn g1 g0 vddi 0 vddi vloi 0 dolvik_core
xq rfp rfn 0 0 ifqp ifqn g1 g0 vddq 0 vddq vloq 0 dolvik

* IF LOADS
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u

* LOOP PROBE
* series voltage from the OTA output to the feedback and sense side, current into that side;
* dm and cm set the sign on the N side, vinj and iinj choose the run
vtp snsp ifp dc 0 ac {vinj*0.5}
vtn snsn ifn dc 0 ac {vinj*0.5*(cm-dm)}
itp 0 snsp dc 0 ac {iinj*0.5}
itn 0 snsn dc 0 ac {iinj*0.5*(cm-dm)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(snsp) v(snsn) i(vtp) i(vtn)

* CODE 00
alterparam code1=0
alterparam code0=0
alterparam dm=1
alterparam cm=0
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) - v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata dm_v_00.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) - i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata dm_i_00.dat xr xi
destroy all
alterparam dm=0
alterparam cm=1
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) + v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata cm_v_00.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) + i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata cm_i_00.dat xr xi
destroy all

* CODE 01
alterparam code1=0
alterparam code0=1
alterparam dm=1
alterparam cm=0
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) - v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata dm_v_01.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) - i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata dm_i_01.dat xr xi
destroy all
alterparam dm=0
alterparam cm=1
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) + v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata cm_v_01.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) + i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata cm_i_01.dat xr xi
destroy all

* CODE 10
alterparam code1=1
alterparam code0=0
alterparam dm=1
alterparam cm=0
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) - v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata dm_v_10.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) - i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata dm_i_10.dat xr xi
destroy all
alterparam dm=0
alterparam cm=1
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) + v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata cm_v_10.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) + i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata cm_i_10.dat xr xi
destroy all

* CODE 11
alterparam code1=1
alterparam code0=1
alterparam dm=1
alterparam cm=0
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) - v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata dm_v_11.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) - i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata dm_i_11.dat xr xi
destroy all
alterparam dm=0
alterparam cm=1
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 100k 5g
let x = v(snsp) + v(snsn)
let xr = real(x)
let xi = imag(x)
wrdata cm_v_11.dat xr xi
destroy all
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100k 5g
let x = -(i(vtp) + i(vtn))
let xr = real(x)
let xi = imag(x)
wrdata cm_i_11.dat xr xi
destroy all
.endc

.end
