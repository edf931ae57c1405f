* NMOS passive switching quad with LO buffers and PARK/PSEL gating

* Switch on: PARK=0 and (LOP or !LON), or PARK=1 and !PSEL (straight pair, gate ga);
* the crossed pair (gate gb) is the mirror image. A switch turns on with the first
* of its two LO conditions and off only with the second, so the pairs overlap by
* one inverter delay at each crossing and never leave INP/INN floating, and any
* static LO level (00, 11, or one pin stuck) keeps at least one pair on.

.subckt qinv a y vp vn
xp y a vp vp sg13_lv_pmos w=2u l=0.13u ng=1   ; pmos_tt L=0.13 sized 2x nmos for equal edges
xn y a vn vn sg13_lv_nmos w=1u l=0.13u ng=1   ; nmos_tt L=0.13 minimum-length logic
.ends qinv

.subckt qnand a b y vp vn
xpa y a vp vp sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vp vp sg13_lv_pmos w=2u l=0.13u ng=1
xna y a mid vn sg13_lv_nmos w=2u l=0.13u ng=1  ; stacked pair at 2x for the inverter's pull-down
xnb mid b vn vn sg13_lv_nmos w=2u l=0.13u ng=1
.ends qnand

.subckt qdrv a y vp vn
* tapered x3 to the switch gates (2 x 63 fF gate + 10 fF wire)
xp1 m a vp vp sg13_lv_pmos w=4u l=0.13u ng=2
xn1 m a vn vn sg13_lv_nmos w=2u l=0.13u ng=1
xp2 y m vp vp sg13_lv_pmos w=12u l=0.13u ng=4
xn2 y m vn vn sg13_lv_nmos w=6u l=0.13u ng=2
.ends qdrv

.subckt quad VDD VDDLO VSS INP INN OUTP OUTN LOP LON PARK PSEL

* CONTROL COMPLEMENTS
xipark PARK parkb VDD VSS qinv
xipsel PSEL pselb VDD VSS qinv

* LO INPUT STAGE
xilop LOP lopb VDDLO VSS qinv
xilon LON lonb VDDLO VSS qinv

* GATING
xna1 lopb LON sa_lo VDDLO VSS qnand     ; LOP or !LON
xnb1 lonb LOP sb_lo VDDLO VSS qnand     ; LON or !LOP
xna2 parkb sa_lo sa_run VDDLO VSS qnand
xnb2 parkb sb_lo sb_run VDDLO VSS qnand
xna3 PARK pselb sa_park VDDLO VSS qnand
xnb3 PARK PSEL sb_park VDDLO VSS qnand
xna4 sa_run sa_park sa VDDLO VSS qnand
xnb4 sb_run sb_park sb VDDLO VSS qnand

* GATE DRIVERS
xda sa ga VDDLO VSS qdrv
xdb sb gb VDDLO VSS qdrv
xwga ga VSS cparasitic c=10f            ; 40 um of gate line
xwgb gb VSS cparasitic c=10f

* SWITCHES
* nmos_tt L=0.13 W=24u measured 51 Ohm at VGS 0.9 V, VDS 0: W=40u gives about 31 Ohm;
* each INP/INN node then carries two drains (about 8 fF each) plus 5 fF of wire: C_RF about 21 fF
xsp1 INP ga OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=10
xsp2 INN ga OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=10
xsx1 INP gb OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=10
xsx2 INN gb OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=10
xwinp INP VSS cparasitic c=5f
xwinn INN VSS cparasitic c=5f

.ends quad
