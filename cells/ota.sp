.subckt ota VDD VSS INP INN OUTP OUTN CMC VBP VBN
* VBN is not used here: the OTA is biased from VBP and the first-stage loads.

* VBP DECOUPLING
* 134 unit gates hang on VBP; 2 pF keeps the output CM kick through their Cgd off the shared bias line.
XCVB VBP VDD cap_cmim w=36u l=36u

* FIRST-STAGE TAIL
* 30 VBP units, 600 uA; pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (unit 2.5 uA/um)
XMT TAIL VBP VDD VDD sg13_lv_pmos w=240u l=0.5u ng=120

* INPUT PAIR
* bulk at source for tail headroom at 0.27 V input CM; pmos_tt L=0.5 gm/ID=16: 0.79 uA/um, 300 uA.
* The OTA's noise reaches the IF with a gain of about 6 while the LO runs, and at 1 MHz it is mostly
* flicker: L=0.5 and 1.5x the current of a 0.25 um pair halve it.
XM1P D1P INP TAIL TAIL sg13_lv_pmos w=378u l=0.5u ng=42
XM1N D1N INN TAIL TAIL sg13_lv_pmos w=378u l=0.5u ng=42

* FIRST-STAGE LOADS
* gates at the midpoint of R1P/R1N: diodes for CM, current sinks for DM
* nmos_tt L=0.5 gm/ID=10: 9.77 uA/um, 300 uA; L=0.5 for flicker noise, at the density that puts
* V_GS within 7 mV of the second stage's L=0.25 gm/ID=12 entry at tt
XM3P D1P XM VSS VSS sg13_lv_nmos w=30u l=0.5u ng=15
XM3N D1N XM VSS VSS sg13_lv_nmos w=30u l=0.5u ng=15
XR1P D1P XM VSS rhigh w=1u l=28u b=0
XR1N D1N XM VSS rhigh w=1u l=28u b=0

* SECOND STAGE
* mirrors of the loads by V_GS: 740 uA at VDS 0.3 V; nmos_tt L=0.25 gm/ID=12: 9.77 uA/um
XM5P OUTP D1P VSS VSS sg13_lv_nmos w=84u l=0.25u ng=42
XM5N OUTN D1N VSS VSS sg13_lv_nmos w=84u l=0.25u ng=42
* CM control, 18x the CMFB diode: 360 uA; nmos_tt L=0.25 gm/ID=12: 9.77 uA/um
XM6P OUTP CMC VSS VSS sg13_lv_nmos w=36u l=0.25u ng=18
XM6N OUTN CMC VSS VSS sg13_lv_nmos w=36u l=0.25u ng=18
* 52 VBP units, 1040 uA; pmos_tt L=0.5 gm/ID=10: 2.69 uA/um
XM7P OUTP VBP VDD VDD sg13_lv_pmos w=416u l=0.5u ng=208
XM7N OUTN VBP VDD VDD sg13_lv_pmos w=416u l=0.5u ng=208

* MILLER COMPENSATION
* 1.5 pF keeps GBW = gm1/Cc where it was with the 200 uA pair; 1.2 kOhm puts the zero in the left
* half-plane, on the second-stage pole, which the L=0.5 loads lower at slow_cold
XCCP D1P ZP cap_cmim w=31.8u l=31.8u
XCCN D1N ZN cap_cmim w=31.8u l=31.8u
XRZP ZP OUTP VSS rppd w=2u l=9u b=0
XRZN ZN OUTN VSS rppd w=2u l=9u b=0
.ends ota
