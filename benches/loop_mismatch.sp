* Dolvik OTA loops and IF output offset with the kit's mismatch models, switches parked

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch

.include cells/tia.sp
.include cells/dolvik.sp
.include benches/harness/parked.sp
.include benches/harness/branches.sp

.param side=-1 vinj=0 iinj=0

* RF SOURCE
* 100 Ohm differential, no signal
rsp rfp 0 50
rsn rfn 0 50

* I BRANCH
* the core alone, so that the feedback and sense ends can be broken from the OTA outputs
xi rfp rfn lop lon ifp ifn snsp snsn g1 g0 vddi 0 vddi vloi 0 dolvik_core

* LOOP PROBE
* series voltage from the OTA output to the feedback and sense side, current into that side;
* side sets the N side's sign (-1 differential, +1 common mode), vinj and iinj choose the run
vtp snsp ifp dc 0 ac {vinj*0.5}
vtn snsn ifn dc 0 ac {vinj*0.5*side}
itp 0 snsp dc 0 ac {iinj*0.5}
itn 0 snsn dc 0 ac {iinj*0.5*side}

.include benches/harness/loop_runs.sp

.end
