* Dolvik input-referred noise at a 1 MHz IF, code 11, estimated from parked-state .noise

.include cells/tia.sp
.include cells/dolvik.sp

* SUPPLIES
vddi vddi 0 {vdd}
vloi vloi 0 {vddlo}
vddq vddq 0 {vdd}
vloq vloq 0 {vddlo}

* RF SOURCE
* 100 Ohm differential; its resistors are left noiseless so that only the branch is counted
vrfp sp 0 dc 0 ac 0.5
vrfn sn 0 dc 0 ac 0.5 180
rsp sp rfp 50 noisy=0
rsn sn rfn 50 noisy=0

* CONTROL PINS
* code 11, parked straight, LO pins held low
rg1 vddi g1 200
rg0 vddi g0 200
rlop lop 0 50
rlon lon 0 50

* BRANCHES
xi rfp rfn lop lon ifp ifn g1 g0 vddi 0 vddi vloi 0 dolvik
xq rfp rfn 0 0 ifqp ifqn g1 g0 vddq 0 vddq vloq 0 dolvik

* IF LOADS
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u
xlqp ifqp 0 cap_cmim w=36.5u l=36.5u
xlqn ifqn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* PARKED GAINS
* pins to IF at 5 MHz, which the TIA side's noise is referred through (times 2/pi, as in RF mode);
* pins to the TIA inputs at 705 MHz, where the Gm's noise is taken in RF mode
ac lin 1 5meg 5meg
let h5 = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
echo "h_if = $&h5" > gains.txt
destroy all
ac lin 1 705meg 705meg
let hrf = mag((v(xi.xcore.tip)-v(xi.xcore.tin))/(v(rfp)-v(rfn)))
echo "h_rf = $&hrf" >> gains.txt
destroy all

* NOISE AT THE IF
* one summary point, so that every device's contribution is listed
noise v(ifp,ifn) vrfp lin 1 1meg 1meg 1
setplot noise1
print all > noise_if.txt
destroy all

* NOISE AT THE RF, AT THE TIA INPUTS
noise v(xi.xcore.tip,xi.xcore.tin) vrfp lin 1 705meg 705meg 1
setplot noise1
print all > noise_rf.txt
.endc

.end
