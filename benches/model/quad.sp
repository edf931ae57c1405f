* Quad block for the model: conversion of an RF current into IF current, LO 700 MHz, IF 20 MHz

* The Gm's Norton equivalent at the RF and the TIA's input at the IF and at the LO rate come from the
* block runs at this corner. A 20 MHz IF keeps the run to 70 ns; the stand-in holds the TIA's 5 MHz input
* impedance at that IF.
.param flo=700e6 fif=20e6 frf={flo+fif} tedge={0.042/flo}
.param irf=74u ro=1.4k co=0.6p vin=0.3 chf=13p rvg=18 lvg=0.8u rdamp=100

* as the vcg bench
.options method=trap reltol=1e-3 klu

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
vin tiadc 0 {vin}

* LO
* square wave with 60 ps edges at 700 MHz from 50 Ohm
vlop lops 0 pulse(0 {vddlo} {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lons 0 pulse({vddlo} 0 {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lops lop 50
rlon lons lon 50
xwlop lop 0 cparasitic c=7.5f
xwlon lon 0 cparasitic c=7.5f

* CONTROL PINS
* running: PARK low
rpark park 0 200
rpsel psel 0 200

* GM OUTPUT STAND-IN
* Norton current at the RF with the Gm's output resistance and capacitance, returned to the switch level
ignp tiadc gmp sin(0 {irf} {frf})
ignn tiadc gmn sin(0 {-irf} {frf})
rgp gmp tiadc {ro}
rgn gmn tiadc {ro}
cgp gmp tiadc {co}
cgn gmn tiadc {co}
xwgmp gmp 0 cparasitic c=4.5f
xwgmn gmn 0 cparasitic c=4.5f

xq vdd vddlo 0 gmp gmn qp qn lop lon park psel quad

* TIA INPUT STAND-IN
* ammeter, then the input capacitance beside the virtual ground: a resistance, and the inductance that
* the loop gain's fall gives, damped where the loop gain runs out
vmp qp tip 0
vmn qn tin 0
xwtip tip 0 cparasitic c=6f
xwtin tin 0 cparasitic c=6f
chp tip tiadc {chf}
chn tin tiadc {chf}
rvp tip vgp {rvg}
rvn tin vgn {rvg}
lvp vgp tiadc {lvg}
lvn vgn tiadc {lvg}
rdp vgp tiadc {rdamp}
rdn vgn tiadc {rdamp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vmp) i(vmn)
tran 20p 70n 20n 20p
let id = i(vmp)-i(vmn)
wrdata quad_tran.dat id
.endc
.end
