.include cells/ota.sp
.include cells/cmfb.sp

.subckt tia VDD VSS INP INN OUTP OUTN SNSP SNSN G0 VBP VBN VCM
XA VDD VSS INP INN OUTP OUTN CMC VBP VBN ota
XC VDD VSS SNSP SNSN VCM CMC VBP VBN cmfb

* G0 COMPLEMENT
* static gate drive of the four feedback switches; minimum-length logic devices
XMGP G0B G0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMGN G0B G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* INPUT CAPS
* 10 pF each input to VSS: takes the LO-rate current and sets the loop's feedback factor
* (about 0.4 at G0=0, 0.25 at G0=1 above the IF band); four units a side, common-centroid in the layout
XCIP1 INP VSS cap_cmim w=40.75u l=40.75u
XCIP2 INP VSS cap_cmim w=40.75u l=40.75u
XCIP3 INP VSS cap_cmim w=40.75u l=40.75u
XCIP4 INP VSS cap_cmim w=40.75u l=40.75u
XCIN1 INN VSS cap_cmim w=40.75u l=40.75u
XCIN2 INN VSS cap_cmim w=40.75u l=40.75u
XCIN3 INN VSS cap_cmim w=40.75u l=40.75u
XCIN4 INN VSS cap_cmim w=40.75u l=40.75u

* FEEDBACK, INP TO SNSN
* fixed leg: one 2 kOhm unit
XRAP INP SNSN VSS rppd w=1u l=7.5u b=0
* switched leg, on at G0=0: two units in parallel, switch, two units in parallel
XRB1P INP RBP1 VSS rppd w=1u l=7.5u b=0
XRB2P INP RBP1 VSS rppd w=1u l=7.5u b=0
* triode at 0.3 V: 16 Ohm (tt) to 33 Ohm (slow_cold), under 2% of the leg; nmos_tt L=0.13 vth=0.45 V
XSRP RBP1 G0B RBP2 VSS sg13_lv_nmos w=80u l=0.13u ng=40
XRB3P RBP2 SNSN VSS rppd w=1u l=7.5u b=0
XRB4P RBP2 SNSN VSS rppd w=1u l=7.5u b=0
* 3.3 pF fixed and 3.3 pF switched, bottom plates on the output side; two units each, common-centroid
XCAP1 INP SNSN cap_cmim w=46.8u l=23.4u
XCAP2 INP SNSN cap_cmim w=46.8u l=23.4u
* switch on the virtual-ground side: 26-66 Ohm, so with 3.3 pF its corner lies above 700 MHz
XSCP INP G0B CBP VSS sg13_lv_nmos w=40u l=0.13u ng=20
XCBP1 CBP SNSN cap_cmim w=46.8u l=23.4u
XCBP2 CBP SNSN cap_cmim w=46.8u l=23.4u
* 1 MOhm across the switch holds the off cap's plate at the input's DC level (else it floats and the
* op does not converge); its 48 kHz corner with 3.3 pF leaves the off leg open at the IF.
* Five straight units in series: the kit's LVS deck measures a bent rhigh longer than its PCell draws it.
XRKP1 INP RKP1 VSS rhigh w=0.5u l=72.5u b=0
XRKP2 RKP1 RKP2 VSS rhigh w=0.5u l=72.5u b=0
XRKP3 RKP2 RKP3 VSS rhigh w=0.5u l=72.5u b=0
XRKP4 RKP3 RKP4 VSS rhigh w=0.5u l=72.5u b=0
XRKP5 RKP4 CBP VSS rhigh w=0.5u l=72.5u b=0

* FEEDBACK, INN TO SNSP
XRAN INN SNSP VSS rppd w=1u l=7.5u b=0
XRB1N INN RBN1 VSS rppd w=1u l=7.5u b=0
XRB2N INN RBN1 VSS rppd w=1u l=7.5u b=0
XSRN RBN1 G0B RBN2 VSS sg13_lv_nmos w=80u l=0.13u ng=40
XRB3N RBN2 SNSP VSS rppd w=1u l=7.5u b=0
XRB4N RBN2 SNSP VSS rppd w=1u l=7.5u b=0
XCAN1 INN SNSP cap_cmim w=46.8u l=23.4u
XCAN2 INN SNSP cap_cmim w=46.8u l=23.4u
XSCN INN G0B CBN VSS sg13_lv_nmos w=40u l=0.13u ng=20
XCBN1 CBN SNSP cap_cmim w=46.8u l=23.4u
XCBN2 CBN SNSP cap_cmim w=46.8u l=23.4u
XRKN1 INN RKN1 VSS rhigh w=0.5u l=72.5u b=0
XRKN2 RKN1 RKN2 VSS rhigh w=0.5u l=72.5u b=0
XRKN3 RKN2 RKN3 VSS rhigh w=0.5u l=72.5u b=0
XRKN4 RKN3 RKN4 VSS rhigh w=0.5u l=72.5u b=0
XRKN5 RKN4 CBN VSS rhigh w=0.5u l=72.5u b=0
.ends tia
