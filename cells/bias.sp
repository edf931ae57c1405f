.subckt bias VDD VSS VBP VPG VBN VCM

* CONSTANT-GM CORE
* NMOS-core beta multiplier at eight VBP units (160 uA at tt): gm(xmn1)*R_B = 1.16 at tt, 1.12 at
* slow_cold, 1.17 at fast_hot. Every Gm NMOS copies xmn1's L and current density, so its gm follows
* 1/R_B the same way. Eight units rather than one: the core's V_T mismatch moves every tail finger of
* both branches. With I and Q on this reference, one unit left the code-11 gain sigma at 0.32 dB
* at slow_cold (spread bench, 20 samples, I and Q 98% correlated, so nearly all of it the
* reference); eight take it to 0.08 dB at tt and 0.12 dB at slow_cold.
* The two V_DS that followed VDD are held: xmn2's by the cascode xmn2c, and the PMOS mirror's by
* the wide-swing cascodes xmp3c and xmp4c, so that xmp3 and xmp4 sit at equal V_SD at any supply.
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (eight VBN units, 160 uA in 16u)
xmn1 VBN VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=16
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um; K = 8 by finger count, for 80 uA at tt with xmn1 uncascoded
xmn2 d2 VBN rbp VSS sg13_lv_nmos w=128u l=0.5u ng=128
* cascode at 1/28 of the core density, L=1 so that DIBL does not carry VBP into d2;
* nmos_tt L=1 gm/ID=14: 2.1 uA/um is the least it runs over (160 uA in 448u, 0.36 uA/um)
xmn2c VBP vcn d2 VSS sg13_lv_nmos w=448u l=1u ng=224
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (eight VBP units, 160 uA in 64u)
xmp3 a3 VBP VDD VDD sg13_lv_pmos w=64u l=0.5u ng=32
xmp4 a4 VBP VDD VDD sg13_lv_pmos w=64u l=0.5u ng=32
* cascodes at 1/12 of the mirror density for the least V_DSsat, pmos_tt L=0.5 gm/ID=20: 0.39 uA/um
* (160 uA in 768u, 0.21 uA/um); 96u a unit gave 15 mV over V_DSsat at fast_hot, 32u gave none
xmp3c VBP vcp a3 VDD sg13_lv_pmos w=768u l=0.5u ng=384
xmp4c VBN vcp a4 VDD sg13_lv_pmos w=768u l=0.5u ng=384

* CASCODE GATES
* vcn: a quarter VBP unit through a replica of the K branch's foot at a quarter of its current:
* xmd2 copies xmn2c's density, xmd1 (triode, gate on vcn) stands for xmn2 and sets its V_DS,
* and four R_B units stand for R_B, so that d2 follows V(R_B) and xmn2's V_DSsat over PVT.
* The start-up pulls vcn high while the reference is dead, so that the cascode never blocks it.
* pmos_tt L=0.5 gm/ID=10: 2.69 uA/um (quarter VBP unit, 5 uA), cascoded as xmp3 so that the
* current holds at any supply; xmp5c at xmp3c's density
xmp5 a5 VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
xmp5c vcn vcp a5 VDD sg13_lv_pmos w=24u l=0.5u ng=12
* xmn2c's density, 5 uA in 14u
xmd2 vcn vcn xd VSS sg13_lv_nmos w=14u l=1u ng=7
* triode at L=0.5, width set so that xmn2 and xmn2c share the margin at ss/105 C/1.08 V (30 and
* 27 mV over V_DSsat): V_DS about 0.16 V at tt
xmd1 xd vcn xr VSS sg13_lv_nmos w=0.85u l=0.5u ng=1
* R_B at a thirty-second of its current: each unit is four R_B units (4 x 7.5 um), 24 kOhm at tt
xrd1 xr xr1 VSS rppd w=1u l=30u b=0
xrd2 xr1 xr2 VSS rppd w=1u l=30u b=0
xrd3 xr2 VSS VSS rppd w=1u l=30u b=0
* vcp: a quarter VBN unit out of the diode xmq at three times the mirror density, so that the
* mirror's V_SD = V_SG(xmq) - V_SG(xmp3c) follows V_DSsat over temperature as a V_GS difference
* does. The start-up pulls vcp low while the reference is dead.
* nmos_tt L=0.5 gm/ID=10: 9.8 uA/um (quarter VBN unit, 5 uA), cascoded at xmd2's density so that
* the current holds at any supply
xmn6 d6 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmn6c vcp vcn d6 VSS sg13_lv_nmos w=14u l=1u ng=7
* pmos_tt L=0.5 gm/ID=6: 8.3 uA/um (5 uA); width set so that the mirror and its cascode share
* the margin between slow_cold (mirror 18 mV) and fast_hot (cascode 15 mV)
xmq vcp vcp VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1

* R_B
* eight parallel strings of three rppd units, 0.75 kOhm at tt: the reference runs eight VBP units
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
* cascode gates to their rails while dead (sub low, sux high), off once alive
* pmos_tt L=0.13 gm/ID=4: 68 uA/um; nmos_tt L=0.13 gm/ID=4: 168 uA/um (switches)
xmscn vcn sub VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmscp vcp sux VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* injector, nmos_tt L=0.13 gm/ID=4: 168 uA/um (switch)
xmsi VBP sux VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1
* supply-ramp kick, 30 fF
xcsk VDD su cap_cmim w=4.5u l=4.5u

* VPG REPLICA
* xmpr is one Gm PMOS at the Gm's density, diode-connected on a tail replica xmtr that shares
* its gate; the real tail then sits at xmtr's V_SD. xmtr's width splits the stack's headroom
* between tail and PMOS: at 1.5u both keep 50 mV over V_DSsat at the 1.08 V corners (tail at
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
