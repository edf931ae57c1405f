* Dolvik quad gate edges: switch-gate overlap at LO crossings and at PARK and PSEL edges, code 11

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp

.param flo=700e6 tedge={0.042/flo} tctl=100p tlo={1/flo} ctl=1
.param tpk1={2.25*tlo} tps1={3.25*tlo} tps2={4.25*tlo} tpk2={5.25*tlo}
.param tps3={6.25*tlo} tpk3={7.75*tlo} tpk4={8.75*tlo}

* RF SOURCE
* 100 Ohm differential, no signal
rsp rfp 0 50
rsn rfn 0 50

* LO
* square wave with edges 4.2% of the period (60 ps at 700 MHz) from 50 Ohm; LOP rises at half
* periods, falls at whole ones
vlop lops 0 pulse(0 {vddlo} {0.5*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
vlon lons 0 pulse({vddlo} 0 {0.5*tlo} {tedge} {tedge} {0.5*tlo-tedge} {tlo})
rlop lops lop 50
rlon lons lon 50

* CONTROL PINS
* PARK edges a quarter period from the LO's, each into the LO state that moves the switches:
* parks straight from crossed, runs from straight, PSEL toggled parked and running,
* parks crossed from straight, runs from crossed; ctl=0 holds both low for the LO-only runs
vpark parks 0 pwl(0 0 {tpk1} 0 {tpk1+tctl} {ctl*vdd} {tpk2} {ctl*vdd} {tpk2+tctl} 0 {tpk3} 0 {tpk3+tctl}
+ {ctl*vdd} {tpk4} {ctl*vdd} {tpk4+tctl} 0)
vpsel psels 0 pwl(0 0 {tps1} 0 {tps1+tctl} {ctl*vdd} {tps2} {ctl*vdd} {tps2+tctl} 0 {tps3} 0 {tps3+tctl}
+ {ctl*vdd})
rpark parks park 200
rpsel psels psel 200
rg1 vddi g1 200
rg0 vddi g0 200

* I/Q PAIR
* the Q LO held static (LOQP high, LOQN low)
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn g1 g0 park psel vddi vddq vloi vloq 0 dolvik_iq
rloqp vloq loqp 50
rloqn loqn 0 50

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

* SWITCH THRESHOLD
* the conducting switch's source level plus its threshold with that source-bulk voltage
save all @n.xiq.xcore.xi.xquad.xsx1.nsg13_lv_nmos[vth]
op
let vt_gate = v(xiq.xcore.xi.tin)+@n.xiq.xcore.xi.xquad.xsx1.nsg13_lv_nmos[vth]
let gb_op = v(xiq.xcore.xi.xquad.gb)
echo "vt_gate_v = $&vt_gate" > threshold.txt
echo "gb_op_v = $&gb_op" >> threshold.txt
destroy all

save v(xiq.xcore.xi.xquad.ga) v(xiq.xcore.xi.xquad.gb) v(lop) v(lon) v(park) v(psel)
tran 1p 15.2n 0 2p
wrdata gates.dat v(xiq.xcore.xi.xquad.ga) v(xiq.xcore.xi.xquad.gb) v(lop) v(lon) v(park) v(psel)
destroy all

* LO ONLY
* PARK and PSEL held low; one LO period to settle, then at least six crossings. VDDLO 10% above
* and below the corner's VDD, at 700 MHz and 2.6 GHz
alterparam ctl=0
alterparam flo=2.6e9
reset
tran 1p 2.7n 0 2p
wrdata lo_2600.dat v(xiq.xcore.xi.xquad.ga) v(xiq.xcore.xi.xquad.gb) v(lop) v(lon)
destroy all
alterparam vddlo={1.1*vdd}
reset
tran 1p 2.7n 0 2p
wrdata lo_2600_lohi.dat v(xiq.xcore.xi.xquad.ga) v(xiq.xcore.xi.xquad.gb) v(lop) v(lon)
destroy all
alterparam vddlo={0.9*vdd}
reset
tran 1p 2.7n 0 2p
wrdata lo_2600_lolo.dat v(xiq.xcore.xi.xquad.ga) v(xiq.xcore.xi.xquad.gb) v(lop) v(lon)
destroy all
alterparam flo=700e6
reset
tran 1p 6.8n 0 2p
wrdata lo_700_lolo.dat v(xiq.xcore.xi.xquad.ga) v(xiq.xcore.xi.xquad.gb) v(lop) v(lon)
destroy all
alterparam vddlo={1.1*vdd}
reset
tran 1p 6.8n 0 2p
wrdata lo_700_lohi.dat v(xiq.xcore.xi.xquad.ga) v(xiq.xcore.xi.xquad.gb) v(lop) v(lon)
.endc

.end
