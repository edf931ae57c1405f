.subckt gm VDD VSS RFP RFN OUTP OUTN G1 VBP VPG

* TAIL
* four equal fingers of 19 VBP units (380 uA at tt): xmt1 feeds the fixed half of both sides,
* xmt2..4 the switched half
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (VBP unit density, 2.5 uA/um)
xmt1 tf VBP VDD VDD sg13_lv_pmos w=152u l=0.5u ng=76
xmt2 ts vbs VDD VDD sg13_lv_pmos w=152u l=0.5u ng=76
xmt3 ts vbs VDD VDD sg13_lv_pmos w=152u l=0.5u ng=76
xmt4 ts vbs VDD VDD sg13_lv_pmos w=152u l=0.5u ng=76

* G1 COMPLEMENT
* pmos_tt L=0.13 gm/ID=4: 68 uA/um; nmos_tt L=0.13 gm/ID=4: 168 uA/um (logic)
xmgp g1b G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmgn g1b G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* SWITCHED TAIL GATES
* VBP through a transmission gate, or VDD; L=0.13 gm/ID=4 entries as above (switches)
xmbn VBP G1 vbs VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmbp VBP g1b vbs VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmbu vbs G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* switched tail node to VDD when off: otherwise only leakage defines it and the op fails to converge
xmtu ts G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SWITCHED GATE CLAMPS
* G1=0: NMOS gates to VSS, PMOS gates to VDD; L=0.13 gm/ID=4 entries as above (switches)
xmcnp gnsp g1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmcnn gnsn g1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmcpp gpsp G1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmcpn gpsn G1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* INVERTERS
* Gm is set by the fixed-half widths: xmnf* w, xmpf* w and one tail finger w scale together at
* constant density; the switched half is three times each, so the code step is a count.
* 19 fingers rather than 17 (12.8 mS) put code 11 at 24 dB after the conversion loss.
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (core density 10 uA/um, 190 uA a fixed side)
* pmos_tt L=0.25 gm/ID=10: 4.95 uA/um (replica xmpr density, 5 uA/um)
xmnfp op gnfp VSS VSS sg13_lv_nmos w=19u l=0.5u ng=19
xmpfp op gpfp tf VDD sg13_lv_pmos w=38u l=0.25u ng=19
xmnfn on gnfn VSS VSS sg13_lv_nmos w=19u l=0.5u ng=19
xmpfn on gpfn tf VDD sg13_lv_pmos w=38u l=0.25u ng=19
xmnsp op gnsp VSS VSS sg13_lv_nmos w=57u l=0.5u ng=57
xmpsp op gpsp ts VDD sg13_lv_pmos w=114u l=0.25u ng=57
xmnsn on gnsn VSS VSS sg13_lv_nmos w=57u l=0.5u ng=57
xmpsn on gpsn ts VDD sg13_lv_pmos w=114u l=0.25u ng=57

* INPUT COUPLING
* bottom plates on the RF pins; 3 pF an NMOS and 2 pF a PMOS fixed gate (over 100x its C_gd of
* 7 and 14 fF), three such caps a switched gate
xcnfp gnfp RFP cap_cmim w=44.7u l=44.7u
xcpfp gpfp RFP cap_cmim w=36.5u l=36.5u
xcnfn gnfn RFN cap_cmim w=44.7u l=44.7u
xcpfn gpfn RFN cap_cmim w=36.5u l=36.5u
xcnsp1 gnsp RFP cap_cmim w=44.7u l=44.7u
xcnsp2 gnsp RFP cap_cmim w=44.7u l=44.7u
xcnsp3 gnsp RFP cap_cmim w=44.7u l=44.7u
xcpsp1 gpsp RFP cap_cmim w=36.5u l=36.5u
xcpsp2 gpsp RFP cap_cmim w=36.5u l=36.5u
xcpsp3 gpsp RFP cap_cmim w=36.5u l=36.5u
xcnsn1 gnsn RFN cap_cmim w=44.7u l=44.7u
xcnsn2 gnsn RFN cap_cmim w=44.7u l=44.7u
xcnsn3 gnsn RFN cap_cmim w=44.7u l=44.7u
xcpsn1 gpsn RFN cap_cmim w=36.5u l=36.5u
xcpsn2 gpsn RFN cap_cmim w=36.5u l=36.5u
xcpsn3 gpsn RFN cap_cmim w=36.5u l=36.5u
* bottom plates, 7 aF/um2 x 13300 um2 a pin
xcbp RFP VSS cparasitic c=93f
xcbn RFN VSS cparasitic c=93f

* GATE BIAS
* Fixed half, NMOS from its own output: 5 MOhm x 3.1 pF = 16 us, so that the self-bias loop stays
* overdamped and its corner below 0.1 MHz at fast_hot, where rhigh is 38% low; PMOS from VPG:
* 3 MOhm x 2.1 pF = 6.4 us.
* Switched half: 0.64 MOhm x 9.4 pF (NMOS) and 0.94 MOhm x 6.4 pF (PMOS), both 6 us, because these
* gates start from the rails each time G1 rises and the test mode must wait for them (6 tau, 36 us).
xrnfp op gnfp VSS rhigh w=0.5u l=338u b=4
xrnfn on gnfn VSS rhigh w=0.5u l=338u b=4
xrnsp op gnsp VSS rhigh w=0.5u l=72u b=2
xrnsn on gnsn VSS rhigh w=0.5u l=72u b=2
xrpfp VPG gpfp VSS rhigh w=0.5u l=338u b=2
xrpfn VPG gpfn VSS rhigh w=0.5u l=338u b=2
xrpsp VPG gpsp VSS rhigh w=0.5u l=106u b=2
xrpsn VPG gpsn VSS rhigh w=0.5u l=106u b=2

* OUTPUT COUPLING
* Cc = 70 pF a side, bottom plate (MINUS) on the inverter output. With r_o = 2.0 kOhm in code 11
* the corner is 1.16 MHz (0.22 dB at 5 MHz; 1.9 MHz and 0.58 dB at fast_hot, r_o = 1.3 kOhm).
* C_RF = plate 326 fF + drains (overlap 84 fF, junction about 28 fF) = 0.44 pF a side:
* 1/(4 f_LO C_RF) = 0.81 kOhm, which with r_o leaves 0.58 kOhm against the 40 Ohm switch path.
xccp1 OUTP op cap_cmim w=57.7u l=57.7u
xccp2 OUTP op cap_cmim w=57.7u l=57.7u
xccp3 OUTP op cap_cmim w=57.7u l=57.7u
xccp4 OUTP op cap_cmim w=57.7u l=57.7u
xccp5 OUTP op cap_cmim w=57.7u l=57.7u
xccp6 OUTP op cap_cmim w=57.7u l=57.7u
xccp7 OUTP op cap_cmim w=57.7u l=57.7u
xccp8 OUTP op cap_cmim w=57.7u l=57.7u
xccp9 OUTP op cap_cmim w=57.7u l=57.7u
xccp10 OUTP op cap_cmim w=57.7u l=57.7u
xccp11 OUTP op cap_cmim w=57.7u l=57.7u
xccp12 OUTP op cap_cmim w=57.7u l=57.7u
xccp13 OUTP op cap_cmim w=57.7u l=57.7u
xccp14 OUTP op cap_cmim w=57.7u l=57.7u
xccn1 OUTN on cap_cmim w=57.7u l=57.7u
xccn2 OUTN on cap_cmim w=57.7u l=57.7u
xccn3 OUTN on cap_cmim w=57.7u l=57.7u
xccn4 OUTN on cap_cmim w=57.7u l=57.7u
xccn5 OUTN on cap_cmim w=57.7u l=57.7u
xccn6 OUTN on cap_cmim w=57.7u l=57.7u
xccn7 OUTN on cap_cmim w=57.7u l=57.7u
xccn8 OUTN on cap_cmim w=57.7u l=57.7u
xccn9 OUTN on cap_cmim w=57.7u l=57.7u
xccn10 OUTN on cap_cmim w=57.7u l=57.7u
xccn11 OUTN on cap_cmim w=57.7u l=57.7u
xccn12 OUTN on cap_cmim w=57.7u l=57.7u
xccn13 OUTN on cap_cmim w=57.7u l=57.7u
xccn14 OUTN on cap_cmim w=57.7u l=57.7u
* bottom plates, 7 aF/um2 x 46600 um2
xcop op VSS cparasitic c=326f
xcon on VSS cparasitic c=326f
.ends gm
