* Dolvik branch parked, the ifbw bench's .ac: the IF response without the LO, codes 00 and 11

.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/parked.sp
.include benches/harness/branches.sp

* RF SOURCE
* 100 Ohm differential, 1 V differential AC
vrfp sp 0 dc 0 ac 0.5
vrfn sn 0 dc 0 ac 0.5 180
rsp sp rfp 50
rsn sn rfn 50

* I/Q PAIR
* both parked straight, as in the ifbw bench
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn g1 g0 vddi 0 vddi vddq vloi vloq 0 dolvik_iq

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn)
foreach code 00 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  reset
  ac dec 40 10k 1g
  let h = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
  wrdata ac_{$code}.dat h
  destroy all
end
.endc

.end
