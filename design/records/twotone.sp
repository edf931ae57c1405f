* Dolvik branch in code 00, two RF tones at a 700 MHz LO: the transistors' IM3 beside the model's

.include cells/dolvik.sp
.include cells/dolvik_iq.sp
.include benches/harness/rf.sp
.include benches/harness/branches.sp

* as the vcg bench
.options method=trap reltol=1e-3 rshunt=1e12

* TWO TONES
* the harness's RF source at 705 MHz and its baseband source moved to 705.5 MHz, both 25 mV a side from
* the 100 Ohm source: the model's IM3 figure takes two 50 mV differential tones at its source, and the
* model's IF-equivalent input is the RF input at the pins
.csparam tstop={30n+2u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) v(ifp) v(ifn)
alterparam code1=0
alterparam code0=0
alterparam arf=25m
alterparam abb=25m
alterparam fbb=705.5e6
reset
* 30 ns to settle, as the vcg bench, then 2 us: one period of the tone spacing, 10 and 11 IF periods
tran 20p $&tstop 30n 20p
wrdata twotone.dat v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
