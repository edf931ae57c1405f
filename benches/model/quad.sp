* Quad block for the model: conversion of an RF current into IF current at a 700 MHz LO, into the TIA

* The quad drives its next stage, the tia cell with its bias from the bias cell, G0 set by the code and
* its IF outputs loaded as in the branch benches. The Gm stays a Norton equivalent from the gm block run
* at this corner. The bench sets the IF; the run is 20 ns to settle, then one IF period.
.param flo=700e6 fif=5e6 frf={flo+fif} tedge={0.042/flo} tsettle=20n
.csparam tstart={tsettle}
.csparam tstop={tsettle+1/fif}
.param irf=74u ro=1.4k co=0.6p vin=0.3 code0=1

* as the vcg bench
.options method=trap reltol=2e-3 trtol=20 rshunt=1e12

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}

* LO
* square wave with 60 ps edges at 700 MHz from 50 Ohm
vlop lops 0 pulse(0 {vddlo} {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lons 0 pulse({vddlo} 0 {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lops lop 50
rlon lons lon 50
xwlop lop 0 cparasitic c=7.5f           ; wire loads as in cells/dolvik.sp
xwlon lon 0 cparasitic c=7.5f

* CONTROL PINS
* running: PARK low; G0 from the code
rpark park 0 200
rpsel psel 0 200
vg0 g0s 0 {code0*vdd}
rg0 g0s g0 200
xwpark park 0 cparasitic c=15f
xwpsel psel 0 cparasitic c=15f
xwg0 g0 0 cparasitic c=15f

* GM OUTPUT
* Norton current at the RF with the Gm's output resistance and capacitance, returned to the switch level
* that the TIA's inputs set (the TIA block's operating point). The capacitance is the kit's cparasitic,
* a linear capacitance that takes the measured value (divided by the corner's cap_cpara, which the kit
* multiplies back); a cap_cmim would add its series resistance and need a drawn size for the value.
vsw swdc 0 {vin}
ignp swdc gmp sin(0 {irf} {frf})
ignn swdc gmn sin(0 {-irf} {frf})
rgp gmp swdc {ro}
rgn gmn swdc {ro}
xcgp gmp swdc cparasitic c={co/cap_cpara}
xcgn gmn swdc cparasitic c={co/cap_cpara}
xwgmp gmp 0 cparasitic c=4.5f           ; 30 um Cc top plate to switch drains
xwgmn gmn 0 cparasitic c=4.5f

xq vdd vddlo 0 gmp gmn qp qn lop lon park psel quad

* TIA
* ammeters between the switch sources and the TIA inputs, then the TIA with its bias; its feedback and
* sense ends join its outputs as in cells/dolvik.sp
vmp qp tip 0
vmn qn tin 0
xwtip qp 0 cparasitic c=6f              ; 40 um switch sources to TIA inputs
xwtin qn 0 cparasitic c=6f
xb vdd 0 vbp vpg vbn vcm bias
xt vdd 0 tip tin ifp ifn ifp ifn g0 vbp vbn vcm tia
xwvbp vbp 0 cparasitic c=30f            ; 200 um bias bus to gm and tia
xwvbn vbn 0 cparasitic c=30f
xwvpg vpg 0 cparasitic c=15f            ; 100 um bias to gm
xwvcm vcm 0 cparasitic c=30f            ; 200 um bias to tia

* IF LOADS
* wire to the pins, then the next stage's sampling input, 2 pF a side
xwifp ifp 0 cparasitic c=15f
xwifn ifn 0 cparasitic c=15f
xlip ifp 0 cap_cmim w=36.5u l=36.5u
xlin ifn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vmp) i(vmn)
tran 20p $&tstop $&tstart 20p
let id = i(vmp)-i(vmn)
wrdata quad_tran.dat id
.endc
.end
