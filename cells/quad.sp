* NMOS passive switching quad with LO buffers and PARK/PSEL gating

* Switch on: PARK=0 and (LOP or !LON), or PARK=1 and !PSEL (straight pair, gate ga);
* the crossed pair (gate gb) is the mirror image. A switch turns on with the first
* of its two LO conditions and off only with the second, one slow inverter later,
* so the pairs overlap at each crossing above the switch threshold (VCM + V_T, 78% of
* VDDLO at slow_cold) and never leave INP/INN floating; any static LO level (00, 11,
* or one pin stuck) keeps at least one pair on. PARK and PSEL reach the gating as
* overlapping pairs, both high for a while at each edge, so those edges make before
* they break too.

.subckt qinv a y vp vn
xp y a vp vp sg13_lv_pmos w=2u l=0.13u ng=1   ; pmos_tt L=0.13 sized 2x nmos for equal edges
xn y a vn vn sg13_lv_nmos w=1u l=0.13u ng=1   ; nmos_tt L=0.13 minimum-length logic
.ends qinv

.subckt qinvd a y vp vn
* LO complement: L=0.17 rather than 0.13, for 8 ps of overlap above the switch threshold at slow_cold
xp y a vp vp sg13_lv_pmos w=2u l=0.17u ng=1
xn y a vn vn sg13_lv_nmos w=1u l=0.17u ng=1
.ends qinvd

.subckt qnand a b y vp vn
xpa y a vp vp sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vp vp sg13_lv_pmos w=2u l=0.13u ng=1
xna y a mid vn sg13_lv_nmos w=2u l=0.13u ng=1  ; stacked pair at 2x for the inverter's pull-down
xnb mid b vn vn sg13_lv_nmos w=2u l=0.13u ng=1
.ends qnand

.subckt qdrv a y vp vn
* tapered x3 to the switch gates (2 x 63 fF gate + 10 fF wire), twice the first cut's width:
* sharp edges keep the overlap above the switch threshold, which is 78% of VDDLO at slow_cold
xp1 m a vp vp sg13_lv_pmos w=8u l=0.13u ng=4
xn1 m a vn vn sg13_lv_nmos w=4u l=0.13u ng=2
xp2 y m vp vp sg13_lv_pmos w=24u l=0.13u ng=8
xn2 y m vn vn sg13_lv_nmos w=12u l=0.13u ng=4
.ends qdrv

.subckt qmbb a y yb vp vn
* y = a and yb = !a, each rising with a's edge and falling six inverter delays later, so both
* are high for a while at every edge of a; no feedback, so the operating point is plain logic
xd1 a d1 vp vn qinv
xd2 d1 d2 vp vn qinv
xd3 d2 d3 vp vn qinv
xd4 d3 d4 vp vn qinv
xd5 d4 d5 vp vn qinv
xd6 d5 d6 vp vn qinv
xd7 d6 d7 vp vn qinv
xny d1 d7 y vp vn qnand                 ; a or a delayed
xnyb a d6 yb vp vn qnand                ; !a or !a delayed
.ends qmbb

.subckt quad VDD VDDLO VSS INP INN OUTP OUTN LOP LON PARK PSEL

* CONTROL PAIRS
xmpark PARK pk pkb VDDLO VSS qmbb
xmpsel PSEL ps psb VDDLO VSS qmbb

* LO INPUT STAGE
xilop LOP lopb VDDLO VSS qinvd
xilon LON lonb VDDLO VSS qinvd

* GATING
xna1 lopb LON sa_lo VDDLO VSS qnand     ; LOP or !LON
xnb1 lonb LOP sb_lo VDDLO VSS qnand     ; LON or !LOP
xna2 pkb sa_lo sa_run VDDLO VSS qnand
xnb2 pkb sb_lo sb_run VDDLO VSS qnand
xna3 pk psb sa_park VDDLO VSS qnand
xnb3 pk ps sb_park VDDLO VSS qnand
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
