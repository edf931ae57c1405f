.subckt gm VDD VSS RFP RFN OUTP OUTN G1 VBP VPG

* TAIL
* four equal fingers of 20 VBP units (400 uA at tt): xmt1 feeds the fixed half of both sides,
* xmt2..4 the switched half
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (VBP unit density, 2.5 uA/um)
xmt1 tf VBP VDD VDD sg13_lv_pmos w=160u l=0.5u ng=80
xmt2 ts vbs VDD VDD sg13_lv_pmos w=160u l=0.5u ng=80
xmt3 ts vbs VDD VDD sg13_lv_pmos w=160u l=0.5u ng=80
xmt4 ts vbs VDD VDD sg13_lv_pmos w=160u l=0.5u ng=80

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
* 20 fingers rather than 17 (12.8 mS) put code 11 at 24 dB after the conversion loss, centred between
* its low-supply hot corners and ff/-40 C/1.32 V (19 fingers left it 0.4 dB low of that centre).
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (core density 10 uA/um, 200 uA a fixed side)
* pmos_tt L=0.25 gm/ID=10: 4.95 uA/um (replica xmpr density, 5 uA/um)
xmnfp op gnfp VSS VSS sg13_lv_nmos w=20u l=0.5u ng=20
xmpfp op gpfp tf VDD sg13_lv_pmos w=40u l=0.25u ng=20
xmnfn on gnfn VSS VSS sg13_lv_nmos w=20u l=0.5u ng=20
xmpfn on gpfn tf VDD sg13_lv_pmos w=40u l=0.25u ng=20
xmnsp op gnsp VSS VSS sg13_lv_nmos w=60u l=0.5u ng=60
xmpsp op gpsp ts VDD sg13_lv_pmos w=120u l=0.25u ng=60
xmnsn on gnsn VSS VSS sg13_lv_nmos w=60u l=0.5u ng=60
xmpsn on gpsn ts VDD sg13_lv_pmos w=120u l=0.25u ng=60

* INPUT COUPLING
* bottom plates on the RF pins; 3 pF an NMOS and 2 pF a PMOS fixed gate (over 100x its C_gd of
* 8 and 16 fF), three such caps a switched gate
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
* NMOS gates from their own outputs: 5 MOhm x 3.1 pF = 16 us for the fixed half, so that the self-bias
* loop stays overdamped and its corner below 0.1 MHz at fast_hot, where rhigh is 38% low, and
* 0.64 MOhm x 9.4 pF for the switched half. In its linear range the loop settles in RC/(1 + gm r_o),
* about 1 us. Only a gate far from its point is slow, so the precharge below closes each gate on its
* output at power-up and at each rising G1.
* PMOS gates from VPG with no loop, through 0.25 MOhm x 2.1 pF and 80 kOhm x 6.4 pF (0.5 us, a 0.3 MHz
* corner and 0.02 dB at the 5 MHz test tone), so that they follow VPG while the supply ramps. The
* switched pair's resistors reach VPG through xmvs, which G1=0 opens while the clamps hold those gates
* at VDD (else 12 uA a side would pull VPG up). nmos_tt L=0.13 gm/ID=4: 168 uA/um (switch)
xmvs VPG G1 vpgs VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrnfp op gnfp VSS rhigh w=0.5u l=338u b=4
xrnfn on gnfn VSS rhigh w=0.5u l=338u b=4
xrnsp op gnsp VSS rhigh w=0.5u l=72u b=2
xrnsn on gnsn VSS rhigh w=0.5u l=72u b=2
xrpfp VPG gpfp VSS rhigh w=0.5u l=26u b=2
xrpfn VPG gpfn VSS rhigh w=0.5u l=26u b=2
xrpsp vpgs gpsp VSS rhigh w=0.5u l=8u b=2
xrpsn vpgs gpsn VSS rhigh w=0.5u l=8u b=2

* PRECHARGE TIMING
* alb precharges the fixed half. It stays high until the reference has run for about 1 us, the time
* a 1/8 VBP copy takes to charge 3 pF against 1 MOhm (which holds al low while the reference is dead).
* pres precharges the switched half while G1 is high and either alb is high or G1 rose under 1 us
* ago, so that a code change leaves the fixed half amplifying.
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (VBP unit density)
xmda al VBP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xral al VSS VSS rhigh w=0.5u l=103u b=2
xcal al VSS cap_cmim w=45u l=45u
* G1 delayed by 1 MOhm x 1 pF
xrgd G1 g1r VSS rhigh w=0.5u l=103u b=2
xcgd g1r VSS cap_cmim w=26u l=26u
* logic: minimum-length inverters and NANDs, pmos 2x nmos
xial1p alb al VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xial1n alb al VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xial2p alg alb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xial2n alg alb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xig1p g1rb g1r VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xig1n g1rb g1r VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* edge = NAND(G1, g1rb), low for 1 us after G1 rises
xne1p edgeb G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xne2p edgeb g1rb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xne1n edgeb G1 ne1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xne2n ne1 g1rb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* pre = NAND(edgeb, alg), high for 1 us after G1 rises or while the reference is new
xnp1p pre edgeb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnp2p pre alg VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xnp1n pre edgeb np1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnp2n np1 alg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* pres = pre AND G1, for the switched half
xns1p presb pre VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xns2p presb G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xns1n presb pre ns1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xns2n ns1 G1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xisp pres presb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xisn pres presb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PRECHARGE SWITCHES
* NMOS gates onto their outputs and PMOS gates onto VPG. L=0.5 keeps the charge that a switch injects
* into its gate under 1 mV, at a few kOhm on (tens of ns on the switched NMOS gates).
xsnfp op alb gnfp VSS sg13_lv_nmos w=2u l=0.5u ng=1
xsnfn on alb gnfn VSS sg13_lv_nmos w=2u l=0.5u ng=1
xspfp VPG alb gpfp VSS sg13_lv_nmos w=2u l=0.5u ng=1
xspfn VPG alb gpfn VSS sg13_lv_nmos w=2u l=0.5u ng=1
xsnsp op pres gnsp VSS sg13_lv_nmos w=4u l=0.5u ng=2
xsnsn on pres gnsn VSS sg13_lv_nmos w=4u l=0.5u ng=2
xspsp VPG pres gpsp VSS sg13_lv_nmos w=4u l=0.5u ng=2
xspsn VPG pres gpsn VSS sg13_lv_nmos w=4u l=0.5u ng=2

* OUTPUT COUPLING
* Cc = 70 pF a side, bottom plate (MINUS) on the inverter output. With r_o = 1.8 kOhm in code 11
* the corner is 1.27 MHz (0.26 dB at 5 MHz; 1.9 MHz and 0.58 dB at fast_hot, r_o = 1.3 kOhm).
* C_RF = plate 326 fF + drains and precharge switches, 0.46 pF a side:
* 1/(4 f_LO C_RF) = 0.78 kOhm, which with r_o leaves 0.54 kOhm against the 40 Ohm switch path.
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
