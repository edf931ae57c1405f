.param flo=700e6 frf={flo+5e6} fbb=5e6 tedge={0.042/flo} tctl=100p
.param arf=5m abb=0 vac=0 lodelay=0 code1=1 code0=1 tm=0
.param hold=1u holdg1=3u
.param e1={hold} e2={2*hold} e3={3*hold} e4={4*hold}
.param e5={4*hold+holdg1} e6={5*hold+holdg1} e7={6*hold+holdg1} tend={7*hold+holdg1}

* RF SOURCE
* 100 Ohm differential; the 5 MHz part is the tester's baseband tone in test mode
vrfp sp1 0 dc 0 ac {0.5*vac} sin(0 {arf} {frf})
vbbp sp sp1 sin(0 {abb} {fbb})
vrfn sn1 0 dc 0 ac {0.5*vac} 180 sin(0 {-arf} {frf})
vbbn sn sn1 sin(0 {-abb} {fbb})
rsp sp rfp 50
rsn sn rfn 50

* LO
* square wave with 60 ps edges at 700 MHz from 50 Ohm; a delay past the run's end holds LOP low and
* LON high with no breakpoints, which would otherwise cap every time step at the LO edges
vlop lops 0 pulse(0 {vddlo} {0.5/flo+lodelay} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lons 0 pulse({vddlo} 0 {0.5/flo+lodelay} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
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

* I BRANCH
xi rfp rfn lop lon ifp ifn g1 g0 park psel vddi vloi 0 dolvik

* TIA INPUT PROBE
* differential test current at the TIA inputs, used only by the parked .ac of the loss split
.param iac=0
iinp 0 xi.xcore.tip dc 0 ac {0.5*iac}
iinn 0 xi.xcore.tin dc 0 ac {0.5*iac} 180
