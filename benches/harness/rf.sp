.param flo=700e6 frf={flo+5e6} fbb=5e6 tedge={0.042/flo}
.param arf=5m abb=0 vac=0 lodelay=0 code1=1 code0=1 tm=0 seq=0 qrun=0 pselac=0

* RF SOURCE
* 100 Ohm differential; the 5 MHz part is the tester's baseband tone in test mode
vrfp sp1 0 dc 0 ac {0.5*vac} sin(0 {arf} {frf})
vbbp sp sp1 sin(0 {abb} {fbb})
vrfn sn1 0 dc 0 ac {0.5*vac} 180 sin(0 {-arf} {frf})
vbbn sn sn1 sin(0 {-abb} {fbb})
rsp sp rfp 50
rsn sn rfn 50

* I LO
* square wave with 60 ps edges at 700 MHz from 50 Ohm; a delay past the run's end holds LOP low and
* LON high with no breakpoints, which would otherwise cap every time step at the LO edges
vlop lops 0 pulse(0 {vddlo} {0.5/flo+lodelay} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lons 0 pulse({vddlo} 0 {0.5/flo+lodelay} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lops lop 50
rlon lons lon 50

* Q LO
* qrun=0 holds LOQP high and LOQN low, which parks the Q switches straight as the RF load;
* qrun=1 runs the Q LO a quarter period after the I LO
vloqp loqps 0 pulse({(1-qrun)*vddlo} {qrun*vddlo} {qrun*0.75/flo+1-qrun} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vloqn loqns 0 pulse({qrun*vddlo} {(1-qrun)*vddlo} {qrun*0.75/flo+1-qrun} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rloqp loqps loqp 50
rloqn loqns loqn 50

* CONTROL PINS
* static code levels, parked with tm=1, PSEL from pselac; with seq=1 the sequencer drives the pins instead
* (benches/harness/testmode.sp)
.if (seq == 0)
vg1 g1b 0 {code1*vdd}
vg0 g0b 0 {code0*vdd}
vpsel pselb 0 {pselac*vdd}
vpark parkb 0 {tm*vdd}
.endif
rg1 g1b g1 200
rg0 g0b g0 200
rpsel pselb psel 200
rpark parkb park 200

* I/Q PAIR
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn g1 g0 park psel vddi vddq vloi vloq 0 dolvik_iq

* TIA INPUT PROBE
* differential test current at the I TIA's inputs, used only by the parked .ac of the loss split
.param iac=0
iinp 0 xiq.xcore.xi.tip dc 0 ac {0.5*iac}
iinn 0 xiq.xcore.xi.tin dc 0 ac {0.5*iac} 180
