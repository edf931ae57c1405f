.param code1=1 code0=1

* CONTROL PINS
* both branches parked straight, LO pins held low
vg1 g1b 0 {code1*vdd}
vg0 g0b 0 {code0*vdd}
rg1 g1b g1 200
rg0 g0b g0 200
rlop lop 0 50
rlon lon 0 50
rloqp loqp 0 50
rloqn loqn 0 50
