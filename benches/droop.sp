* Dolvik gain droop: code 11 at a 700 MHz and a 2.6 GHz LO

.include cells/tia.sp
.include cells/dolvik.sp

.param flo=700e6 frf={flo+5e6} fbb=5e6 tedge={0.042/flo} tctl=100p
.param arf=5m abb=0 lodelay=0 code1=1 code0=1 tm=0
.param hold=2u holdg1=20u
.param e1={hold} e2={2*hold} e3={3*hold} e4={4*hold}
.param e5={4*hold+holdg1} e6={5*hold+holdg1} e7={6*hold+holdg1} tend={7*hold+holdg1}

* SUPPLIES
* I and Q each on their own sources, so that p11 is the I branch alone
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* RF SOURCE
* 100 Ohm differential; the 5 MHz part is the tester's baseband tone in test mode
vrfp sp1 0 sin(0 {arf} {frf})
vbbp sp sp1 sin(0 {abb} {fbb})
vrfn sn1 0 sin(0 {-arf} {frf})
vbbn sn sn1 sin(0 {-abb} {fbb})
rsp sp rfp 50
rsn sn rfn 50

* LO
* square wave with 60 ps edges from 50 Ohm
vlop lops 0 pulse(0 {vddlo} {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lons 0 pulse({vddlo} 0 {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lops lop 50
rlon lons lon 50

* CONTROL PINS
* static code plus the test-mode sequence (tm=1): 00, 01, 10, 11, each in PSEL 0 then 1
vg1s g1a 0 {code1*vdd}
vg1t g1b g1a pwl(0 0 {e4} 0 {e4+tctl} {tm*vdd})
vg0s g0a 0 {code0*vdd}
vg0t g0b g0a pwl(0 0 {e2} 0 {e2+tctl} {tm*vdd} {e4} {tm*vdd} {e4+tctl} 0 {e6} 0 {e6+tctl} {tm*vdd})
vpsel pselb 0 pwl(0 0 {e1} 0 {e1+tctl} {tm*vdd} {e2} {tm*vdd} {e2+tctl} 0 {e3} 0 {e3+tctl} {tm*vdd}
+ {e4} {tm*vdd} {e4+tctl} 0 {e5} 0 {e5+tctl} {tm*vdd} {e6} {tm*vdd} {e6+tctl} 0 {e7} 0 {e7+tctl} {tm*vdd})
vpark parkb 0 {tm*vdd}
rg1 g1b g1 200
rg0 g0b g0 200
rpsel pselb psel 200
rpark parkb park 200

* BRANCHES
xi rfp rfn lop lon ifp ifn g1 g0 park psel vddi vloi 0 dolvik
xq rfp rfn 0 0 ifqp ifqn g1 g0 vddq 0 vddq vloq 0 dolvik

* IF LOADS
* next stage's sampling input, 2 pF a side
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u

* gear at reltol 1e-3 and 20 ps steps moved code 11 by 0.01 dB against reltol 1e-4 and 10 ps,
* in half the time
.options method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)

* LO 700 MHZ
tran 20p 300n 100n 20p
wrdata lo_700.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)
destroy all

* LO 2.6 GHZ
alterparam flo=2.6e9
reset
tran 6p 300n 100n 6p
wrdata lo_2600.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi) i(vddq)
.endc

.end
