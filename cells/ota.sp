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
* nmos_tt L=1 gm/ID=11: 4.6 uA/um, 300 uA; 4 um fingers as the second stage. Their Vth mismatch
* reaches the input times gm3/gm1; 64 um2 of gate keeps it under the L=0.5 loads' share. The density
* is the second stage's headroom (below); V_GS 0.35 V at fast_hot leaves the input pair 140 mV
XM3P D1P XM VSS VSS sg13_lv_nmos w=64u l=1u ng=16
XM3N D1N XM VSS VSS sg13_lv_nmos w=64u l=1u ng=16
XR1P D1P XM VSS rhigh w=1u l=28u b=0
XR1N D1N XM VSS rhigh w=1u l=28u b=0

* SECOND STAGE
* true mirrors of the loads, same L and finger width: 2.5x, 750 uA, so the CMFB only trims.
* V_DS is the output CM, VDD/4: at gm/ID=8 V_DSsat was 0.29 V against 0.33 V at fast_hot and the
* 80 mV IF swing drove it into triode (code 11 lost 0.9 dB); at gm/ID=11 the margin is 90 mV
XM5P OUTP D1P VSS VSS sg13_lv_nmos w=160u l=1u ng=40
XM5N OUTN D1N VSS VSS sg13_lv_nmos w=160u l=1u ng=40
* CM control, 29x the CMFB diode: 390 uA; L=0.5 as the diode, so that its V_DS of VCM against the
* diode's V_GS costs less of the ratio than at L=0.25
XM6P OUTP CMC VSS VSS sg13_lv_nmos w=36u l=0.5u ng=18
XM6N OUTN CMC VSS VSS sg13_lv_nmos w=36u l=0.5u ng=18
* 52 VBP units, 1040 uA; pmos_tt L=0.5 gm/ID=10: 2.69 uA/um
XM7P OUTP VBP VDD VDD sg13_lv_pmos w=416u l=0.5u ng=208
XM7N OUTN VBP VDD VDD sg13_lv_pmos w=416u l=0.5u ng=208

* MILLER COMPENSATION
* 2.5 pF: the L=1 second stage loads D1 with about 2 pF, which lowers its pole, and the larger Cc
* lowers GBW to hold the margin. 0.7 kOhm puts the zero just above the unity-gain frequency: with
* 1 kOhm the 160 um second stage's zero lifted the loop gain there (53 deg extracted, slow_cold)
XCCP D1P ZP cap_cmim w=41u l=41u
XCCN D1N ZN cap_cmim w=41u l=41u
XRZP ZP OUTP VSS rppd w=2u l=5.25u b=0
XRZN ZN OUTN VSS rppd w=2u l=5.25u b=0
.ends ota
