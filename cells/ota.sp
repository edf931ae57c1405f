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
* nmos_tt L=1 gm/ID=8: 9.08 uA/um, 300 uA. Their Vth mismatch reaches the input times gm3/gm1,
* so L=1 at a low gm/ID halves it against L=0.5 (0.5 mV sigma with the pair's 0.23 mV)
XM3P D1P XM VSS VSS sg13_lv_nmos w=32u l=1u ng=16
XM3N D1N XM VSS VSS sg13_lv_nmos w=32u l=1u ng=16
XR1P D1P XM VSS rhigh w=1u l=28u b=0
XR1N D1N XM VSS rhigh w=1u l=28u b=0

* SECOND STAGE
* true mirrors of the loads, same L and finger width: 2.5x, 720 uA at VDS 0.3 V against the
* loads' 0.49 V; the ratio moves under 3% over the corners, so the CMFB only trims
XM5P OUTP D1P VSS VSS sg13_lv_nmos w=80u l=1u ng=40
XM5N OUTN D1N VSS VSS sg13_lv_nmos w=80u l=1u ng=40
* CM control, 29x the CMFB diode: 390 uA; L=0.5 as the diode, so that its V_DS of VCM against the
* diode's V_GS costs less of the ratio than at L=0.25
XM6P OUTP CMC VSS VSS sg13_lv_nmos w=36u l=0.5u ng=18
XM6N OUTN CMC VSS VSS sg13_lv_nmos w=36u l=0.5u ng=18
* 52 VBP units, 1040 uA; pmos_tt L=0.5 gm/ID=10: 2.69 uA/um
XM7P OUTP VBP VDD VDD sg13_lv_pmos w=416u l=0.5u ng=208
XM7N OUTN VBP VDD VDD sg13_lv_pmos w=416u l=0.5u ng=208

* MILLER COMPENSATION
* 2.5 pF and 1 kOhm: the L=1 second stage loads D1 with about 1 pF more, which lowers its pole; the
* larger Cc lowers GBW to keep the drawn core's margin (1.5 pF with 1.2 kOhm gave 47 deg extracted)
XCCP D1P ZP cap_cmim w=41u l=41u
XCCN D1N ZN cap_cmim w=41u l=41u
XRZP ZP OUTP VSS rppd w=2u l=7.5u b=0
XRZN ZN OUTN VSS rppd w=2u l=7.5u b=0
.ends ota
