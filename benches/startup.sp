* Dolvik start-up: fast and slow supply ramps, a forced dead bias, and a CM kick from PARK

.include cells/tia.sp
.include cells/dolvik.sp
.include cells/dolvik_iq.sp

.param tramp=10u dead=0 tpark=50u abb=0 fbb=5e6

* SUPPLIES
* dead=1 holds the supply up from the start; otherwise it ramps from 0 over tramp
vddi vddi 0 pwl(0 {dead*vdd} {tramp} {vdd})
vloi vloi 0 pwl(0 {dead*vddlo} {tramp} {vddlo})
vddq vddq 0 pwl(0 {dead*vdd} {tramp} {vdd})
vloq vloq 0 pwl(0 {dead*vddlo} {tramp} {vddlo})

* CONTROL PINS
* powered up parked in code 11; PARK falls at tpark with the LO static (LOP low, LON high)
vpark parkb 0 pwl(0 {dead*vdd} {tramp} {vdd} {tpark} {vdd} {tpark+100n} 0)
vlon lons 0 pwl(0 {dead*vddlo} {tramp} {vddlo})
rpark parkb park 200
rg1 vddi g1 200
rg0 vddi g0 200
rlon lons lon 50
rlop lop 0 50
rloqn lons loqn 50
rloqp loqp 0 50

* RF SOURCE
* 100 Ohm differential; a 5 MHz tone (abb) in the last case only
vbbp sp 0 sin(0 {abb} {fbb})
vbbn sn 0 sin(0 {-abb} {fbb})
rsp sp rfp 50
rsn sn rfn 50

* I/Q PAIR
* both branches on the one reference, the Q LO static as the I LO
xiq rfp rfn lop lon loqp loqn ifp ifn ifqp ifqn g1 g0 park 0 vddi vddq vloi vloq 0 dolvik_iq
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u

* DEAD STATE
* holds the reference's PMOS gates at the supply and its NMOS gates at ground through the op
.ic v(xiq.xcore.vbp)={dead*vdd} v(xiq.xcore.vbn)=0

* R_B REPLICA
* three rppd units in series, as R_B in the bias cell, read at 10 uA
irb 0 rbr 10u
xrr1 rbr rr1 0 rppd w=1u l=7.5u b=0
xrr2 rr1 rr2 0 rppd w=1u l=7.5u b=0
xrr3 rr2 0 0 rppd w=1u l=7.5u b=0

* A 1 TOhm shunt on every node (1 pA/V, a thousandth of the start-up leg's few nA): without it the
* supply-ramp transient stopped at slow_cold at the PARK fall (timestep too small on G1).
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vddi) v(ifp) v(ifn) v(park) v(rfp) v(rfn) v(xiq.xcore.xbias.rbp) v(xiq.xcore.xbias.rbn) v(rbr)

* R_B AT THIS CORNER
op
let rbr = v(rbr)/10u
echo "rb_replica_ohm = $&rbr"
echo "$&rbr" > rb_ohm.txt

* 10 US RAMP, THEN PARK RELEASED
tran 20n 80u 0 50n uic
let rb = v(xiq.xcore.xbias.rbp)-v(xiq.xcore.xbias.rbn)
wrdata st_fast.dat v(vddi) rb v(ifp) v(ifn) v(park)
destroy all

* 1 MS RAMP
alterparam tramp=1m
alterparam tpark=2m
reset
tran 1u 1.04m 0 1u uic
let rb = v(xiq.xcore.xbias.rbp)-v(xiq.xcore.xbias.rbn)
wrdata st_slow.dat v(vddi) rb v(ifp) v(ifn) v(park)
destroy all

* FORCED DEAD STATE WITH THE SUPPLY UP
alterparam tramp=10u
alterparam tpark=1m
alterparam dead=1
reset
tran 20n 40u 0 50n
let rb = v(xiq.xcore.xbias.rbp)-v(xiq.xcore.xbias.rbn)
wrdata st_dead.dat v(vddi) rb v(ifp) v(ifn) v(park)
destroy all

* 10 US RAMP WITH THE 5 MHZ TONE, PARKED
* the parked gain of the whole branch through the Gm's start-up; 4 ns steps for the tone
alterparam dead=0
alterparam tpark=1m
alterparam abb=5m
reset
tran 4n 30u 0 4n uic
wrdata st_tone.dat v(vddi) v(rfp) v(rfn) v(ifp) v(ifn)
.endc

.end
