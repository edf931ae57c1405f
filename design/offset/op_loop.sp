* Dolvik offset trace, diagnostic: the loop_mismatch bench's netlist, its code-11 .op alone, so that its
* offset11_mv is read sample by sample beside the mismatch bench's order

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/parked.sp
.include benches/harness/branches.sp

.param side=-1 vinj=0 iinj=0

* RF SOURCE
* 100 Ohm differential, no signal
rsp rfp 0 50
rsn rfn 0 50

* I/Q PAIR
* the core of the pair, so that the I TIA's feedback and sense ends can be broken from its outputs;
* the Q TIA's join its outputs. PARK high, PSEL low
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn snsp snsn ifqp ifqn g1 g0 vddi 0 vddi vddq vloi vloq 0
+ dolvik_iq_core

* LOOP PROBE
* series voltage from the OTA output to the feedback and sense side, current into that side;
* side sets the N side's sign (-1 differential, +1 common mode), vinj and iinj choose the run
vtp snsp ifp dc 0 ac {vinj*0.5}
vtn snsn ifn dc 0 ac {vinj*0.5*side}
itp 0 snsp dc 0 ac {iinj*0.5}
itn 0 snsn dc 0 ac {iinj*0.5*side}


.control
set num_threads=1
option numdgt=9
alterparam code1=1
alterparam code0=1
reset
op
let offset = 1000*(v(ifp)-v(ifn))
echo "offset_loop_mv = $&offset"
.endc

.end
