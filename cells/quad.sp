* NMOS passive switching quad with LO gating and gate drivers

* Switch on: PARK=0 and (LOP or !LON), or PARK=1 and !PSEL (straight pair, gate ga);
* the crossed pair (gate gb) is the mirror image. Each gate sees the LO in two stages, a
* complex gate and a NAND driver, and both are skewed: the gate rises with the direct LO
* pin through the fast edges and falls only with the LO complement through the slow
* ones, so the pairs overlap at each crossing above the switch threshold (VCM + V_T, 79%
* of VDDLO at slow_cold) and never leave INP/INN floating. The overlap comes from edge
* skew, not from a delay line, so it stays near 20 ps from 0.7 to 2.6 GHz and the gates
* still swing rail to rail in a 192 ps half period at slow_cold. Any static LO level (00,
* 11, or one pin stuck) keeps at least one pair on. PARK and PSEL reach the gating as
* overlapping pairs, both high for a while at each edge, so those edges make before they
* break too.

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

.subckt qlob a y vp vn
* LO complement: its fall ends the other pin's pair, so a strong pull-down keeps the overlap
* near 20 ps; its rise only repeats what the direct pin has already done
xp y a vp vp sg13_lv_pmos w=4u l=0.13u ng=1    ; backs up the direct pin and holds a static level
xn y a vn vn sg13_lv_nmos w=24u l=0.13u ng=6   ; 26 um of complex-gate input; sets the overlap, 19 ps at tt
.ends qlob

.subckt qaoi lo lob run y vp vn
* y = !(run and (lo or lob)); falls fast with the direct pin, rises slowly through the
* PMOS pair once the complement has fallen too (135 ps 10-90% at slow_cold), which sets
* the overlap; the LO devices sit next to the output
xnlo y lo m1 vn sg13_lv_nmos w=16u l=0.13u ng=4     ; turn-on edge into 64 um of driver
xnlob y lob m1 vn sg13_lv_nmos w=2u l=0.13u ng=1    ; static LO levels only
xnrun m1 run vn vn sg13_lv_nmos w=32u l=0.13u ng=8  ; held on while running: 2x, so the stack costs the LO device little
xplo m2 lo vp vp sg13_lv_pmos w=24u l=0.13u ng=6    ; on first at turn-off, so m2 is at VDDLO when the complement falls
xplob y lob m2 vp sg13_lv_pmos w=24u l=0.13u ng=6   ; turn-off edge: 1.5x the NMOS for a slow rise; 26 um loses the VDDLO-low overlap at slow_cold
xprun y run vp vp sg13_lv_pmos w=4u l=0.13u ng=1    ; holds y high when parked, static
.ends qaoi

.subckt qdrv a sel y vp vn
* y = !(a and sel) into 2 x 63 fF of switch gate and 10 fF of wire; sel low parks the gate high
xpa y a vp vp sg13_lv_pmos w=32u l=0.13u ng=8       ; turn-on: 40 ps 10-90% at tt, 52 ps at slow_cold
xpsel y sel vp vp sg13_lv_pmos w=12u l=0.13u ng=3   ; parked rise inside the PARK and PSEL pairs' overlap
xna y a m vn sg13_lv_nmos w=32u l=0.13u ng=8        ; turn-off: as fast as the rise, so the skew stays in qaoi
xnsel m sel vn vn sg13_lv_nmos w=32u l=0.13u ng=8   ; held on while running, sized as the LO device
.ends qdrv

.subckt quad VDD VDDLO VSS INP INN OUTP OUTN LOP LON PARK PSEL

* CONTROL PAIRS
xmpark PARK pk pkb VDDLO VSS qmbb
xmpsel PSEL ps psb VDDLO VSS qmbb
xnsa pk psb sela VDDLO VSS qnand        ; parked and straight
xnsb pk ps selb VDDLO VSS qnand         ; parked and crossed

* LO COMPLEMENTS
* each LO pin carries one complement and one complex gate, 68 um of gate (about 110 fF)
xclop LOP lopb VDDLO VSS qlob
xclon LON lonb VDDLO VSS qlob

* GATING
xga LOP lonb pkb na VDDLO VSS qaoi      ; LOP or !LON, while running
xgb LON lopb pkb nb VDDLO VSS qaoi      ; LON or !LOP, while running

* GATE DRIVERS
xda na sela ga VDDLO VSS qdrv
xdb nb selb gb VDDLO VSS qdrv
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
