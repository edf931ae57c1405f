.subckt bias VDD VSS VBP VPG VBN VCM

* CONSTANT-GM CORE
* NMOS-core beta multiplier at eight VBN/VBP units (160 uA at tt): gm(xmn1)*R_B about 1.2 at the
* three corners. Every Gm NMOS copies xmn1's L and current density, so its gm follows 1/R_B the
* same way. Eight units rather than one: the core's V_T mismatch moves every tail finger of both
* branches. With I and Q on one unit the code-11 gain sigma was 0.32 dB at slow_cold (spread
* bench, 20 samples, I and Q 98% correlated, so nearly all of it the reference).
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (eight VBN units, 160 uA in 16u)
xmn1 VBN VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=16
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um; K = 112/16 fingers, set for 160 uA at tt with the cascode
xmn2 d2 VBN rbp VSS sg13_lv_nmos w=112u l=0.5u ng=112
* xmn2's drain would follow VBP, and so VDD: with gm*r_o = 26 at L=0.5 that moved gm*R_B by 8% from
* 1.08 to 1.32 V. The cascode holds it near two V_GS and leaves 3% (tt). At 1.08 V it sits in triode.
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (160 uA in 16u)
xmn2c VBP vcn d2 VSS sg13_lv_nmos w=16u l=0.5u ng=16
* cascode gate from two VBN-density diodes at 5 uA, fed by a quarter VBP unit. The 1 MOhm pull-up
* holds vcn high while the reference is dead, so that the cascode never blocks the start-up.
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (quarter VBP unit); nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (diodes)
xmp5 vcn VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
xmd2 vcn vcn vcd VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmd1 vcd vcd VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xrcn VDD vcn VSS rhigh w=0.5u l=103u b=2
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (eight VBP units, 160 uA in 64u)
xmp3 VBP VBP VDD VDD sg13_lv_pmos w=64u l=0.5u ng=32
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um
xmp4 VBN VBP VDD VDD sg13_lv_pmos w=64u l=0.5u ng=32

* R_B
* eight parallel strings of three rppd units, 0.75 kOhm at tt: the reference runs eight units
xrb1a rbp rb11 VSS rppd w=1u l=7.5u b=0
xrb1b rb11 rb12 VSS rppd w=1u l=7.5u b=0
xrb1c rb12 rbn VSS rppd w=1u l=7.5u b=0
xrb2a rbp rb21 VSS rppd w=1u l=7.5u b=0
xrb2b rb21 rb22 VSS rppd w=1u l=7.5u b=0
xrb2c rb22 rbn VSS rppd w=1u l=7.5u b=0
xrb3a rbp rb31 VSS rppd w=1u l=7.5u b=0
xrb3b rb31 rb32 VSS rppd w=1u l=7.5u b=0
xrb3c rb32 rbn VSS rppd w=1u l=7.5u b=0
xrb4a rbp rb41 VSS rppd w=1u l=7.5u b=0
xrb4b rb41 rb42 VSS rppd w=1u l=7.5u b=0
xrb4c rb42 rbn VSS rppd w=1u l=7.5u b=0
xrb5a rbp rb51 VSS rppd w=1u l=7.5u b=0
xrb5b rb51 rb52 VSS rppd w=1u l=7.5u b=0
xrb5c rb52 rbn VSS rppd w=1u l=7.5u b=0
xrb6a rbp rb61 VSS rppd w=1u l=7.5u b=0
xrb6b rb61 rb62 VSS rppd w=1u l=7.5u b=0
xrb6c rb62 rbn VSS rppd w=1u l=7.5u b=0
xrb7a rbp rb71 VSS rppd w=1u l=7.5u b=0
xrb7b rb71 rb72 VSS rppd w=1u l=7.5u b=0
xrb7c rb72 rbn VSS rppd w=1u l=7.5u b=0
xrb8a rbp rb81 VSS rppd w=1u l=7.5u b=0
xrb8b rb81 rb82 VSS rppd w=1u l=7.5u b=0
xrb8c rb82 rbn VSS rppd w=1u l=7.5u b=0
* ground strap, 0.8 Ohm: rbn stays a net of its own so that V(rbp,rbn) reads the reference current
xrbs rbn VSS VSS rsil w=20u l=1u b=0

* START-UP
* Dead (VBP at VDD, VBN at 0): xmsk is off, the weak leg lifts su and xmsi drives VBP down, VBN up.
* Alive: xmsk holds su at 0 and xmsi sits at V_GS = -VBN; only the weak leg's current flows.
* weak leg beyond the tables (L > 1u): 50u of 0.15u at V_SG = VDD/2, 11 nA tt, 24 nA fast_hot
xmsw1 VDD vh sw1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmsw2 sw1 vh sw2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmsw3 sw2 vh sw3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmsw4 sw3 vh sw4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmsw5 sw4 vh su VDD sg13_lv_pmos w=0.15u l=10u ng=1
* kill, beyond the tables (L=10u): a 1/267 copy of a VBN unit, 5 to 17 times the weak leg once alive,
* so it pulls su down only when the reference is at about a fifth of its current
xmsk su VBN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
* buffer: the injector stays fully on until su crosses the threshold, then off at once
* (a kill that balances the weak leg left the core creeping at 0.2 uA for 4 us at slow_cold)
xmb1p sub su VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmb1n sub su VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xmb2p sux sub VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmb2n sux sub VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
* injector, nmos_tt L=0.13 gm/ID=4: 168 uA/um (switch)
xmsi VBP sux VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1
* supply-ramp kick, 30 fF
xcsk VDD su cap_cmim w=4.5u l=4.5u

* VPG REPLICA
* xmpr is one Gm PMOS at the Gm's density, diode-connected on a tail replica xmtr that shares
* its gate; the real tail then sits at xmtr's V_SD. xmtr's width splits the stack's headroom
* between tail and PMOS: at 1.5u a unit both keep 50 mV over V_DSsat at the 1.08 V corners (tail at
* slow_cold, PMOS at 105 C); at 1u the PMOS had 17 mV at ff/105 C/1.08 V.
* Four VBN units (80 uA at tt): at each rising G1 both branches' switched PMOS gates (6.4 pF a
* side) leave their VDD clamps for VPG and put about 20 pC on it, which only xmnr's current takes
* away; one unit (20 uA) held the code change at slow_cold to 2.9 us with I and Q on this line.
* pmos_tt L=0.25 gm/ID=10: 4.95 uA/um (80 uA in 16u, as the Gm PMOS)
xmpr VPG VPG vtr VDD sg13_lv_pmos w=16u l=0.25u ng=8
* pmos_tt L=0.75 gm/ID=4: 12.2 uA/um; at 13 uA/um it runs in triode on purpose
xmtr vtr VPG VDD VDD sg13_lv_pmos w=6u l=0.75u ng=4
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (four VBN unit sinks)
xmnr VPG VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8

* VCM DIVIDER
* four equal rhigh units (100 kOhm), taps at VDD/4 and VDD/2, 3 uA
xrc1 VDD rc1 VSS rhigh w=0.5u l=36u b=0
xrc2 rc1 vh VSS rhigh w=0.5u l=36u b=0
xrc3 vh VCM VSS rhigh w=0.5u l=36u b=0
xrc4 VCM VSS VSS rhigh w=0.5u l=36u b=0
.ends bias
