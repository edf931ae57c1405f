# Design failures

Each note gives what failed, why, and what changed. Runs are `signoff sim signoff/dolvik.toml BENCH --corner C`
unless a block bench is named.

## Bias

- **Start-up leg over 0.1% at fast_hot.** The leg drew 36 nA at 105 C because the injector's source sat on VSS
  and leaked 11 nA. The injector's source was moved to VBN, so it is held at V_GS = -VBN once the reference is
  alive, and the weak leg was lengthened.
- **Slow start-up at slow_cold.** The kill device balanced the weak leg early, so the injector was starved and
  the core crept at 0.2 uA for about 4 us before regenerating (startup bench, forced dead state, 12.7 us to a
  settled TIA common mode against the 10 us row). The kill device is now a weak 1/267 copy of the core and
  drives the injector through two inverters, so the injector stays fully on until the reference is at about a
  fifth of its current and then turns off at once. The forced dead state now settles in 0.7 us at slow_cold.
- **Reference current off target.** With K = 4 and three R_B units the reference gave 16.6 uA, not 20, because
  the core runs in moderate inversion where the square law does not hold. K = 5.5 by finger count gives 20.08 uA.
- **Reference gm·R_B moved with the supply.** The K device's drain sat on VBP, so its V_DS followed VDD, and
  with gm·r_o of only 26 at L=0.5 the core's gm·R_B rose 8% from 1.08 to 1.32 V at tt (bias_op). This was the
  larger half of the 2.06 dB spread of code 11 over the crossings. An NMOS cascode on the K device, with its
  gate two V_GS up, now leaves 3% (1.14 to 1.18), and K went from 5.5 to 7 to keep 20 uA at tt.
- **Cascode gate held the dead state.** Fed only from a VBP copy, the cascode gate sat at 0 V in the dead
  state and blocked the core: the forced dead state took 16.7 us to recover at slow_cold (bias_op). A 1 MOhm
  pull-up keeps the gate high while the reference is dead, and recovery is back to 3.6 us. A PMOS cascode on
  the mirror side was tried as well; it gained 0.04 dB of tracking, started just as badly, and was dropped.
- **Gain followed the supply.** Code 11 rose 0.52 dB from 1.08 to 1.32 V at tt with VDDLO held. The K
  device's cascode sat in triode at 1.08 V (its gate two V_GS up), and the PMOS mirror had no cascode, so
  xmp4's V_SD (VDD - VBN) and with it I_ref and every VBP copy followed VDD: I_ref 20.08 / 20.71 / 21.11 uA
  and the Gm's tail current 1.52 / 1.58 / 1.62 mA at 1.08 / 1.2 / 1.32 V (bias_op, gm_ac, tt). Fix: a
  wide-swing cascode on both PMOS mirror devices and a cascode on the K device whose gate is set from
  a replica of the K branch's foot (R_B units, a triode stand-in for xmn2, a copy of the cascode), so
  that its drain sits at V(R_B) plus V_DSsat. I_ref now moves 0.7% (19.59 / 19.66 / 19.73 uA a unit)
  and the tail current 1.7% (bias_margin, gm_ac at tt); the rest is the tail's own V_SD, which the VPG
  replica lets move 30 mV. Not yet enough: with VDD = VDDLO, code 11 reads 24.31 / 24.58 / 24.73 dB
  (supply bench, tt, 0.42 dB against the 0.2 dB aimed at). What is left is the tail's V_SD, the Gm's
  r_o (1.60 / 1.77 / 1.88 kOhm) and VDDLO at the quad.
- **Cascode bias lost the margin at 105 C.** The first cascode gates came from long triode devices
  (L = 2.6 and 1.3 um), whose V_DS rose 44% from tt to fast_hot while V_DSsat rose 25%: the core's
  NMOS cascode went 150 mV into triode at fast_hot (bias_margin). The NMOS gate now comes from an L=0.5
  triode device over R_B units, the PMOS gate from one dense PMOS diode (a V_GS difference, which
  follows V_DSsat over temperature better), and the PMOS cascodes run at 1/12 of the mirror's density.
  The least margin is now 15 mV (xmp3c at fast_hot) and 18 mV (xmp3 at slow_cold); at the 1.08 V
  corners every cascode and mirror device of the core keeps at least 17 mV.
- **Pull resistors on the cascode gates followed the supply.** A 1 MOhm rhigh from each cascode gate
  to its rail fed 0.5 to 0.7 uA, a tenth of the gate generator's current, and it moved with VDD. The
  start-up now pulls the gates to their rails through two small switches driven by its own inverters,
  off once the reference is alive.
- **Reference devices too small for matching.** The core pair (2u x 0.5u) and the VBP diode (8u x 0.5u)
  set every tail finger's current, and their V_T mismatch gave the code-11 Gm a sigma of 0.23 dB (gm_ac
  with the kit's MOS mismatch, 30 samples at tt). The reference now runs four VBP units (80 uA) at the
  same densities, with R_B as four parallel strings: sigma 0.11 dB, for 0.14 mW more.

## Gm

- **Tail out of saturation at slow_cold.** The tail's V_SD - V_DSsat came out at -6 mV with the tail replica
  at 2u/0.5u, because the replica was not dense enough and VPG sat too high. The replica is now 1u/0.75u, in
  triode on purpose, which gives +90 mV.
- **Cc too small.** With Cc = 30 pF, code 11 had a 2.1 MHz corner with r_o and lost 1 dB at 5 MHz in the parked
  path. Cc is 70 pF (1.2 MHz at tt).
- **Code 11 low.** The first cut with 17-unit fingers gave 22.9 dB in code 11 at tt (vcg bench), 1.1 dB under
  the 24.0 dB centre, from the Gm's r_o loading, the Cc corner and the conversion loss. The Gm was scaled to
  19-unit fingers at constant density, which keeps the mirror ratios as counts.
- **Operating point lost in code 0x.** The switched tail node floated in code 0x (tail fingers and switched
  PMOS both off). It is now pulled to VDD by a small PMOS when G1 is low.
- **Gm PMOS at the edge of saturation at 105 C and 1.08 V.** The tail replica gave the tail 107 mV over
  V_DSsat at ss/105 C/1.08 V and the PMOS 29 mV (17 mV at ff), so r_o and gm fell and code 11 read 22.49 dB
  there. The triode tail replica (xmtr) grew from 1u to 1.5u, which lifts VPG, and both now keep at least
  50 mV at every corner and crossing (gm_ac: 51 mV tail at slow_cold, 53 mV PMOS at ff/105 C/1.08 V).
- **Gain dead for tens of microseconds after power-up and after G1 rose.** The gates were biased through
  RCs of 16 us and 6 us from the rails: parked 5 MHz gain 25 dB low 15 us after power-up at slow_cold, and
  VCG 12.0 dB 2 us after G1 rose. In the linear range the NMOS self-bias loop settles in RC/(1 + gm·r_o),
  about 1 us, and only a gate far from its point is slow. Switches now close each NMOS gate on its output and
  each PMOS gate on VPG while the reference comes up and for about 1 us after G1 rises, and the PMOS bias
  RCs are 0.5 us. Start-up gain settles in 1.2 us (slow_cold) and a code change in 1.3 us.
- **Switched PMOS bias resistors pulled VPG up.** With the lower 80 kOhm resistors, the switched PMOS gates
  clamped to VDD in code 0x fed 12 uA a side into VPG, which rose from 0.27 to 0.54 V and took the fixed tail
  out of saturation (gm_ac, tail margin -75 mV in code 00). The resistors now reach VPG through a switch
  that G1 opens.
- **Precharge at a code change silenced the fixed half too.** The first cut precharged both halves at each
  rising G1, so the gain fell to nothing for the whole 0.8 us pulse. Only the switched half is precharged
  at a code change now; the fixed half is precharged at power-up alone.

## Noise estimate

- **Noise estimate low by a third.** The parked .noise referred the OTA's noise with the parked source impedance
  at the TIA inputs (Cc in series with the Gm's r_o, 4.0 kOhm a side at tt), which gives a noise gain of 1.7.
  With the LO running the inputs see r_o, the C_RF swap at every edge and the switch overlap instead (0.40 kOhm
  a side, measured on the switching quad at 700 MHz), and the noise gain is 5.7. The noise bench now measures
  that admittance at each corner and runs the IF-side .noise with a noiseless equivalent of it across the TIA
  inputs. The estimate went from 2.78 to 4.20 nV/rtHz at tt, under the specification's 5 but with less than 20%
  margin.
- **OTA flicker noise.** At 1 MHz most of the OTA's noise was flicker from the L=0.25 input pair and first-stage
  loads. Both moved to L=0.5 and the first stage to 1.5x the current, with Cc 1.5 pF so that the GBW holds. The
  estimate is 3.31 nV/rtHz at tt (noise bench).
- **Phase margin at slow_cold with the longer loads.** With L=0.5 loads the second-stage mirror no longer shares
  their length, so at slow_cold it runs about a quarter below its current and the second pole drops: the DM
  margin fell from 72.8 to 60.4 deg (loop bench). The nulling resistor went from 0.8 to 1.2 kOhm, which brings
  it back to 75 deg with the final sizes.
- **Switching admittance in the deck and in the post differ.** ngspice's meas integ and a trapezoid over the
  written points differ by 1.7% at slow_cold on the current spikes at the LO edges. The post checks the deck's
  figure against the record within 3%.

## Quad

- **Both pairs off at PARK and PSEL edges.** PARK and PSEL reached one gating NAND directly and the other through
  an inverter, so at the falling edges the pair going off broke one inverter delay before the other made: 42 to
  51 ps with both gates under the switch threshold at tt, 110 ps at slow_cold (edges bench). Each now enters
  through a pair of outputs that both stay high for six inverter delays at either edge.
- **No LO overlap at the switch threshold at slow_cold.** The LO overlap was one inverter delay at mid-rail, but
  the switch threshold (TIA input level plus V_T) sits at 78% of VDDLO at slow_cold: 12.8 ps with both gates
  below it at every LO crossing. The gate drivers are twice as strong, for sharper edges, and the LO
  complements come through a slower inverter (L=0.17). Overlap above the threshold is 8.5 / 21.3 / 30.4 ps at
  slow_cold / tt / fast_hot.
- **No conversion at a 2.6 GHz LO at slow_cold.** The L=0.17 complement, three NAND levels and a two-stage
  driver took the LO through six stages, and the overlap came from a delay that each level stretched: at
  2.6 GHz and slow_cold the gates stayed above 0.96 V all period and code 11 fell 27.2 dB from 700 MHz (droop
  bench). Each gate now sees the LO through two skewed stages: a complex gate, run and (LO or LO complement),
  that falls fast with the direct pin and rises slowly through its PMOS pair, and a NAND driver that also takes
  the parked-and-selected term. The overlap comes from the skew and the complement's pull-down, about 20 ps
  from 0.7 to 2.6 GHz, and the gates swing rail to rail in a 192 ps half period at slow_cold. With the
  complement's NMOS at 14 um: droop 2.34 dB at slow_cold (plo 0.64 / 2.32 mW at 0.7 / 2.6 GHz); edges
  overlap 21.3 ps at slow_cold (2.6 GHz 26.0, VDDLO 10% high 23.9, 10% low 12.2, at 2.6 GHz 24.9 and 34.3)
  and 21.6 ps at tt, gap 0. That raised the RF-only loss at tt to 0.30 to 0.56 dB from 0.28 to 0.53, so the
  NMOS went to 24 um (0.29 to 0.55 dB, VCG code 11 24.52 dB against 24.53; vcg bench, tt). At slow_cold that
  gives droop 2.31 dB (plo 0.65 / 2.38 mW) and overlap 17.9 ps (2.6 GHz 22.1, VDDLO high 21.0, low 7.9, at
  2.6 GHz 22.1 and 25.8), gap 0. Topologies tried
  first in a quad-only transient (not committed): a 3-PMOS-stack complex gate with a three-inverter taper,
  an OR-NAND into an AOI22 and an inverter, and heavily skewed inverters; at slow_cold each put 100 to 190 ps
  between turn-on and turn-off and left the gates high at 2.6 GHz.
- **vcg bench at slow_cold did not finish.** With the two-stage gating the vcg bench at slow_cold hung in the
  parked .ac's operating point (gmin stepping failed, then source stepping, code 10) and signoff stopped it
  after 30 minutes. Cause: ngspice's KLU operating point, not the quad; the benches now run Sparse with a
  1 TOhm node shunt, and the same quad finishes at slow_cold: VCG code 11 23.57 dB, steps 5.75 to 5.95 dB,
  prediction error 0.39 to 0.65 dB (vcg bench, slow_cold, extracted TIA).
- **RF-only loss above the earlier quad's.** The skewed gating loses 0.29 to 0.55 dB in RF mode at tt against
  0.28 to 0.53 with the six-stage LO path, and 0.39 to 0.67 against 0.37 to 0.63 at slow_cold, where its overlap
  above the switch threshold is 18 ps rather than 8.5. The overlap costs gain: a 32 um
  PMOS pair in the complex gate took the slow_cold overlap to 0 and code 11 up 0.027 dB (droop bench), ten
  times what the switching function alone predicts from the gate waveforms, so the TIA inputs shorted during the
  overlap are the likely loss. The overlap with VDDLO 10% low is the limit on cutting it: at slow_cold it is
  7.9 ps at 24 um, 0 at 26 um and at 28 um (nominal 12.4 and 7.4 ps; edges bench). Open: the pair stays at
  24 um; lowering the overlap needs sharper gate tails near VDDLO rather than less skew.
- **Control pair shorted to its own pin.** The first control pair named its outputs park and psel, which ngspice
  reads as the PARK and PSEL ports, so each pair drove its own input. The outputs are pk, pkb, ps, psb.
- **Operating point lost at slow_cold with cross-coupled control pairs.** A cross-coupled NAND pair with delayed
  feedback failed the .op at slow_cold (gmin and source stepping, then the transient op). The pairs are now
  feed-forward: the input ORed and NANDed with its own delayed copy.
- **More overlap, more noise.** Three inverters in the LO complements gave 57 ps of overlap at tt, which shorts the
  TIA inputs for longer and raises the OTA's noise gain. One inverter at L=0.17 was kept (since replaced by
  the skewed two-stage gating, whose noise gain has not been rerun). The overlap still
  raises the noise gain from 5.7 to 6.0 at tt and 5.9 to 6.6 at fast_hot.

## TIA

- **Output common mode 56 mV above VCM at tt.** The second-stage mirror runs at V_DS 0.3 V against 0.46 V on
  the first-stage loads, so it carried 10% less current, and a plain-diode CMFB gave a CM loop gain of only
  about 3. The mirror ratio is 4.2, and the CMFB loads are a VBN sink beside a small diode with an 18x mirror,
  for a CM loop gain of about 10.
- **slow_cold operating point stuck with the input pair off.** The CM control device could sink at most
  0.96 mA, less than the 1.01 mA second-stage PMOS, so the CMFB lost authority once the input pair starved. The
  larger mirror ratio raises the maximum sink to 2.5 mA.
- **Differential margin 61.8 deg at fast_hot, G0=0.** A nulling resistor of about 230 Ohm, close to 1/gm2, left
  the second-stage pole uncompensated. Rz is 0.8 kOhm with Cc 1.0 pF.
- **Gain step 5.80 dB at slow_cold.** The 20 um R_F switch was 66 Ohm at 0.26 V of overdrive. It is 80 um
  (33 Ohm).
- **Output CM off VCM by +41 mV at slow_cold and -23 mV at fast_hot.** The second stage (L=0.25) copied the
  first-stage loads (L=0.5) by V_GS, so its current ratio ran from 1.44 at slow_cold to 3.14 at fast_hot, and
  the CMFB had to supply the difference; at slow_cold its DS diode cut off. The second stage is now a true
  mirror of the loads (both L=1, same finger width, ratio 2.29 to 2.41 over the seven corners), the CM control
  and the CMFB diodes are both L=0.5, and the CMFB diode carries an eighth of its side current (tail 16
  units, sinks 7) with a 29x mirror. Parked .op of the branch (scratch deck, schematic TIA) then reads the
  CM -6.3 (fast_hot) to +5.8 mV (ss, -40 C, 1.08 V, bcs) from VCM, against -28 to +39 mV before. With the LO
  running (code-11 transient, extracted core) it reads -0.5 mV at tt (with Cc 1.5 pF) and -5.5 mV at fast_hot.
- **Differential margin 47 deg on the drawn core.** The L=1 second stage adds about 1 pF at D1 and lowers the
  second-stage pole: the tia_loop row read 46.7 deg at slow_cold extracted (56.1 on the schematic) with
  Cc 1.5 pF and Rz 1.2 kOhm. Cc is now 2.5 pF and Rz 1 kOhm (schematic 68.2 deg worst).
- **OTA offset 1.1 mV sigma.** The first-stage loads' Vth mismatch reached the input times gm3/gm1 at
  L=0.5 (about 0.9 mV of the 1 mV estimate). At L=1 the loads' share halves; the loop_mismatch .op offset
  over the 10 samples went from -1.06..2.25 mV (sigma 1.14) to -1.13..0.74 mV (sigma 0.58).
- **Code 11 at 23.08 dB at fast_hot with the true-mirror second stage.** The L=1 second stage ran at
  gm/ID=8, so its V_DSsat (0.29 V at fast_hot) sat 37 mV under its V_DS, the output CM of VDD/4 = 0.33 V
  (main's L=0.25 stage had 106 mV). The code-11 IF swing, about 80 mV a side, drove it into triode on every
  negative half: on the schematic branch the code-11 transient read 23.83 dB (scratch, fast_hot), 23.08 dB
  extracted. The closed-loop input impedance was a lesser part: at 5 MHz it read 24+j25 Ohm (G0=0) and
  36+j44 Ohm (G0=1) against main's 16+j12 and 25+j23 Ohm, from the lower GBW of Cc 2.5 pF and the lower
  second-stage gain; at 705 MHz both read about -j20 Ohm, C_IN's. Loads and second stage are now twice as
  wide at the same L=1 (64 and 160 um, 4 um fingers, same mirror ratio), gm/ID about 11: margin 89 mV at
  fast_hot, input pair margin 55 -> 143 mV, Z_in 18+j23 and 27+j42 Ohm; code 11 read 24.69 dB on the
  schematic branch at fast_hot. With the drawn core (vcg bench, extracted TIA) code 11 reads 24.58 / 23.85 /
  24.73 dB, steps 5.75 to 5.98 dB, prediction error -0.19 to 0.57 dB and cm11 -1.4 / +4.6 / -8.6 mV at
  tt / slow_cold / fast_hot.
- **Differential margin 53 deg after the wider second stage.** Twice the gate on D1 lowered the second
  pole, and with Rz 1 kOhm the zero lifted the loop gain near unity gain: tia_loop read 53.0 deg at
  slow_cold extracted (57.8 schematic); Rz 1.5 kOhm gave 36.8 and Cc 3 pF 59.0 (schematic). Rz is now
  0.7 kOhm with Cc 2.5 pF: 72.9 deg schematic, 65.7 deg extracted at slow_cold.
- **Codes x1 dead at slow_cold.** The switched C_F's plate floated when its switch was off (G0=1), the
  operating point did not converge, and ngspice's fallback transient op left the Gm outputs at VDD (ifbw bench,
  parked gain -36 dB in code 01). A 1 MOhm rhigh across each C_F switch now holds the plate at the input's DC
  level.

## Loss split

The vcg bench splits the parked path's gain into what RF mode and the test mode share, the RF-only loss and
the test-only loss (measure/branch.py, `loss_split`). Both exceed the 0.3 dB that rows rf_only_loss and
test_only_loss hold them to, so the test-mode prediction is right partly because the two cancel.

The attempts at both rows are patches in design/attempts/, each run on a copy of the project by `make attempts`
(`signoff sim signoff/dolvik.toml vcg --corner C` on the copy, schematic with the drawn TIA extracted), and each
has its record in docs/records/attempts/ beside the figures of the design as it is. An earlier round of the
same changes, run by hand at tt on the design before the drawn TIA, left no record and is superseded by these.

| attempt (record) | aimed at | worst of its row | as drawn | what else it costs |
|---|---|---|---|---|
| Cc plate removed, a bound (rf_plate_removed) | rf_only_loss, tt | 0.50 dB (tt, 105 C), 0.34 at tt | 0.70, 0.53 | none; no capacitor has no plate |
| switches 80 um (rf_switches_80um) | rf_only_loss, tt | 0.81 dB (tt, 105 C) | 0.70 | test-only loss up 0.03 dB |
| Cc 35 pF (rf_cc_35pf) | rf_only_loss, tt | 0.66 dB (tt, 105 C) | 0.70 | test-only loss 1.71 dB, prediction error -1.31 dB (row 0.8) |
| Cc 140 pF (test_cc_140pf) | test_only_loss, fast_hot and slow_cold | 0.26 dB (ff, 105 C, 1.08 V): met | 1.08 | prediction error 1.18 dB at slow_cold and 1.09 at ss, 105 C, 1.08 V (row 0.8); RF-only loss up to 1.06 dB |
| Cc 105 pF (test_cc_105pf) | test_only_loss, fast_hot and slow_cold | 0.49 dB (ff, 105 C, 1.08 V) | 1.08 | prediction error 0.84 dB at ss, 105 C, 1.08 V (row 0.8) |
| Gm NMOS L 1 um, W doubled (test_nmos_l1u) | test_only_loss, fast_hot | 0.89 dB (ff, 105 C, 1.08 V) | 1.08 | codes 0x lose 0.39 dB against 0.18; breaks the L of the constant-gm copy |
| Gm PMOS L 0.5 um, W doubled, replica alike (test_pmos_l05u) | test_only_loss, fast_hot and slow_cold | 1.06 dB (ff, 105 C, 1.08 V) | 1.08 | codes 0x lose 0.39 dB; code 11 0.5 dB lower |

- **RF-only loss out of reach with this Gm and quad.** With no Cc plate at all, a bound that no capacitor
  reaches, the loss is still 0.34 dB in code 11 at tt and 0.50 dB at tt and 105 C. What is left is the
  LO-rate shunt 1/(4·f_LO·C_RF) of the Gm and switch drains and the LO overlap: the Gm's drains are set by the
  gm that the gain plan needs at the reference's L, wider switches add drain capacitance faster than they cut
  R_on, and faster LO edges at the pins changed nothing in the hand round. A smaller Cc trades the RF-only
  loss for the test-only loss and breaks the prediction row. The row stays printed as unmet, marked out of
  reach with the three rf_ records.
- **Test-only loss out of reach with this Gm and quad.** It is the Cc·r_o high-pass at 5 MHz. Read as a first-order
  high-pass, the loss at ff, 105 C, 1.08 V puts the Gm's r_o in codes 1x at about 0.86 kOhm (1.8 kOhm at tt),
  so the row needs about twice the Cc·r_o of the design. Cc gets there at 140 pF, but its plate raises the RF-only loss and the parked path gains at
  slow_cold, so the prediction error reaches 1.18 dB against the specification's 0.8 dB; at 105 pF the loss
  still misses (0.49 dB) and the prediction error already does (0.84 dB at ss, 105 C, 1.08 V). Longer Gm
  devices, NMOS or PMOS, move the loss in codes 1x by at most 0.2 dB and raise it in codes 0x, where the
  longer gates' Miller capacitance at 5 MHz counts. No attempt meets the row without missing a row of the
  specification, so it stays printed as unmet, marked out of reach with test_cc_140pf, test_nmos_l1u and
  test_pmos_l05u. What would reach both rows is a change of topology, not of sizing: a Gm whose output is
  cascoded for r_o, so that a small Cc would do, which the 1.08 V supply leaves no headroom for.

## TIA layout

Runs are `make drc` and `make lvs` (the kit's KLayout decks) on the output of `make layout`, then
`signoff run signoff/tia.toml`.

- **Contacts off the gate strap (Cnt.d, Cnt.g, Cnt.h, M1.c, M1.c1).** The poly strap over the gate ends stopped
  at the last gate's edge, and a 0.16 um contact over a 0.13 um gate stuck out of it (12 places in the switch
  row). The strap and its Metal1 now run 0.15 um past the last gate.
- **Metal1 notch at the ring corners (M1.b).** The ring's sides were drawn each with its Metal1 inset, which left
  0.1 um notches at the corners. The vertical sides' Metal1 now overlaps the corners.
- **Input pair and CMFB wells too close (NW.b).** The TAIL and CT wells of the pair row were 0.5 um apart. Groups
  with a ring are now spaced so that their wells lie 3 um apart.
- **Every PMOS drain on VDD (LVS).** The first extraction joined OUTP, OUTN, D1P, D1N, TAIL, CT, DS, CMC and G0B
  to VDD. The pmos PCell draws some Metal1 columns twice, so taking every second column as a source took some
  drains too, and the source strap tied them to the sources. Shapes are now read once each.
- **Bent keeper measured long (LVS).** The kit's LVS deck reported the 1 MOhm keeper (rhigh, l = 72 um, b = 4)
  as l = 72.915 um against 72 um in the schematic, and it compares l exactly. Each keeper is now five straight
  72.5 um units in series, in the layout and in cells/tia.sp, which keeps the model's effective length
  (362.7 um bent, 362.5 um straight).
- **Capacitor units.** C_IN and C_F were split into equal units (four of 40.75 x 40.75 um a side for C_IN, two of
  46.8 x 23.4 um for each C_F) for common-centroid placement; cells/tia.sp draws the same units, and
  both LVS decks match them unit for unit.
- **Core wider after the offset and CM changes.** The L=1 loads and second stage, and the larger CMFB
  tail and pair, widen the NMOS and PMOS rows: the drawn core grows from 273 x 468 um to 350 x 472 um.
- **Second stage twice as wide.** M3 and M5 went to 4 um fingers at the same finger count, so the NMOS row
  grows in height only: 350 x 474 um, DRC 0, LVS match.
- **Branch benches seven times slower on the extracted TIA.** Magic extracts every finger of a drawn transistor
  as a device of its own, so the TIA came back as about a thousand PSP instances against the schematic's 24,
  and the loop bench took 3 min 54 s instead of 32 s at tt. layout/merge_fingers.py writes each transistor's
  fingers as one multi-finger device with the junction areas summed and drops the shorted dummies; the branch
  configuration simulates that netlist, with all of Magic's wiring capacitance. The loop bench then takes 32 s,
  and its margins differ from the per-finger netlist's by about 1 degree.

## CI cost

- **CI at 191 CPU minutes against 170.** With the drawn TIA in, the last clean-clone CI took 26 min 5 s on
  8 cores and 191 CPU minutes, of which the vcg, mismatch and droop benches took 160 (31, 104 for ten
  samples, and 25), nearly all in 700 MHz branch transients. One code-11 transient at tt took 137 s: 16254
  accepted and 2819 rejected time points, 4.1 Newton iterations each, about 2 ms an iteration. The parked Q
  branch, which the bench keeps as the RF load, is half of each iteration (50 s without it, measured once
  and not used). Gear's truncation error rejected one step in six; trapezoidal integration rejected one in
  twenty and took 104 s, and 30 ns of settling before the window does what 40 ns did. Fix: trapezoidal at
  reltol 1e-3 and 20 ps steps, and 230 ns transients. VCG moved by at most 0.023 dB in any code at the three
  corners (`signoff sim signoff/dolvik.toml vcg` at each, against the last CI's figures); code 11 at
  fast_hot reads 24.673 dB trapezoidal and 24.650 gear, against 24.658 and 24.653 at reltol 1e-4 and 10 ps;
  30 ns of settling moved codes 00 and 11 by at most 0.004 dB at the three corners.
- **CI at 31 min 43 s and 194.5 CPU minutes, over both budgets.** A clean-clone CI on the design of the
  last run, with only records and docs changed, took 31 min 43 s and 194.5 CPU minutes against 28 min 53 s
  and 172.4 before: each branch transient took 15 to 25% longer on the same machine. The spec check's wall
  time is three heavy runs back to back (the first eight vcg and mismatch runs, the other five mismatch
  samples, then the two `at` runs, which signoff queues after the rows before them), and the planted model
  fault ran its three corners two at a time, each model bench about 150 s with its code-11 branch transient
  after the block runs. Fix: the model bench runs that transient as a second ngspice process beside the
  block runs (100 s a bench at tt, the same figures to the last digit printed). The next clean-clone CI took
  27 min 11 s and 176.3 CPU minutes, the fault check 186 s against 328. A 40 ps step in place of 20 ps in
  the RF transients saved only 11% of a vcg run's CPU and moved gains by up to 0.05 dB, so it was not taken.
- **CI still at its CPU budget.** Two more clean-clone runs of the same benches took 25 min 26 s and 160.7
  CPU minutes, then 29 min 40 s and 190.1: over four runs of identical work the CPU time spread from 160.7 to
  194.5 minutes, so the 190 minutes aimed at holds only on some runs. Not fixed: the branch transients are
  nearly all of it (in a vcg run at tt, 373 of 430 s are the four 700 MHz transients, 49 s the test mode),
  and no setting tried saves time without moving the gains (40 ps steps: 11% less, 0.05 dB). What is left to
  try is fewer time points at the same accuracy (the LO edges' breakpoints, the parked Q branch's share) or
  fewer heavy runs in CI.

- **The mismatch bench ran the sequencer's test mode in every sample.** Ten samples of four RF transients
  and the sequencer's test-mode transient were 104 of the 191 CPU minutes of a CI run, about a third of each
  sample the test mode. Fix: the mismatch bench reads the eight test-mode gains from parked .ac runs (PARK
  high, LO static, each code in each PSEL state, the gain the tester's 5 MHz tone reads), and the sequencer's
  own transient stays in the vcg bench at every corner. On the same cells the prediction errors of the ten
  samples read 0.20 to 0.21, 0.39 to 0.40, 0.08 to 0.12 and 0.27 to 0.31 dB by code, against 0.20, 0.39,
  0.10 and 0.33 dB from the sequencer's transient at tt in the vcg bench. The first cut asked ngspice for one
  .ac point and then two; both wrote a single data row, which the record reader refuses, so the CI run that
  first had it printed no mismatch figure. Three points (5 to 705 MHz) write three.
- **The start-up bench stopped at slow_cold.** With the eight-unit reference, the I/Q pair and the new TIA,
  the supply-ramp transient stopped at the PARK fall (timestep too small on G1). Fix: the same 1 TOhm node
  shunt as the branch benches (1 pA/V, a thousandth of the start-up leg's few nA); the start-up rows are
  met at the three corners (reference 13.6 to 31.9 uA, settling 1.13 us or less).

- **The planted start-up fault was not caught on the eight-unit reference.** With the injector cut, the
  reference crept without settling, and the startup post stopped at "the waveform has not settled by its end",
  so the bench printed no figure and signoff could not see the start-up row go from pass to fail (clean-clone
  CI). Fix: a reference or common mode still moving at the end of its window reads the whole window as its
  settling time (every window is 30 us or longer, against the 10 us rows), and the reference current is
  printed as it is: with the fault, 0 uA and 40.9 us at slow_cold (startup bench, tt, slow_cold and fast_hot).

- **CI at 292 CPU minutes with the I/Q pair.** The clean-clone CI with the I/Q top cell took 44 min 38 s and
  292.2 CPU minutes. A whole `signoff run` on a loaded machine (its run folders' times, which stand in for
  CPU time only roughly) spent about 45% in the mismatch bench (ten samples of four 700 MHz transients), 30%
  in the vcg bench (five runs: three corners and the two `at` crossings, each with the sequencer's test-mode
  transient) and most of the rest in the model bench, which the planted model fault runs again at the
  three corners. Every 230 ns branch transient took 13162 time points at 20 ps (16242 with the Q LO
  running), and 80% of its time was device evaluation (`rusage`, tt, code 11: 378 of 467 s in matrix load).
  Tried, on one code of the vcg deck at a time (`ngspice -b` on a copy of the run's deck):
  - 40, 60 and 100 ps steps: 17, 22 and 26% less CPU, code 11 at tt 0.025, 0.047 and 0.091 dB low.
  - KLU: 10% less CPU, the same figures; not taken, its operating point stalls at slow_cold (above).
  - reltol 2e-3 and trtol 20 with 30 ps steps: 8402 points, 29 to 40% less CPU, codes 00 and 11 within
    -0.026 to +0.041 dB at the three corners. A whole `signoff run` on it moved VCG by -0.032 to +0.055 dB
    (vcg at the three corners, nine mismatch samples), the running offset by up to 0.43 mV, and put
    testmode_prediction_ss_hot_low at 0.808 dB against its 0.8 dB limit. Code 01 at ss, 105 C, 1.08 V read
    11.964 dB at 20 ps (reltol 1e-3), 11.966 at 20 ps (reltol 2e-3, trtol 20), 11.968 at 25 ps and 11.928
    at 30 ps, against 11.968 from gear at reltol 1e-4 and 10 ps: 30 ps is 0.04 dB off, so the step was not
    lengthened past 20 ps.
  Fix kept: reltol 2e-3 and trtol 20 at 20 ps in every RF-mode branch transient (vcg, mismatch, crossing,
  supply, droop, the model bench's branch and quad runs): 11 to 19% less CPU a transient, codes 00 and 11
  within +0.001 to +0.032 dB of the old settings at the three corners; the two `at` crossings on a bench of
  their own (crossing) that reads the test-mode gains from parked .ac runs, as the mismatch bench does, so
  that they run no sequencer transient. At ss, 105 C, 1.08 V the parked gains (crossing bench, 30 ps run)
  read +0.00, +0.004, +0.03 and +0.08 dB in codes 00 to 11 over the sequencer's readings in docs/crossings.md:
  there the sequencer's 116-cycle hold reads code 11 0.08 dB short of its settled gain, which the crossing
  row no longer sees (noticed, not yet traced). The edges bench at reltol 1e-3 in place of 1e-4,
  about a quarter less CPU, every overlap within 0.05 ps at tt. Not enough for the 170 CPU minutes: the CI
  run after it is in the README, and the rest stays in signoff/pending.

- **CI at 433 CPU minutes, and no way to compare hosts.** A clean-clone CI of the landed tree on this
  session's host took 75 min 26 s and 433.0 CPU minutes, with the vcg bench's tt run at 19.1 minutes against
  about 7.5 on the host of the fourth review, where the same tree took 230 CPU minutes. Hosts of one kind
  differ by 2 to 2.5 times, so a total means little without a fixed run beside it. Fix: `make cost`
  (design/cost/table.py) writes each run's wall minutes, from the times of the files signoff writes at a
  run's start and end, and the count of LO-running transients into the README's CI section; `.ci/run`
  prints the same table with the vcg bench's tt time as the yardstick. The wall minutes of that CI, by bench:
  mismatch 229.6 (ten samples), vcg 59.1, droop 37.6, model 35.3 (four processes at once inside each of its
  runs, so more CPU than wall) and its planted fault 13.5, crossing 28.7, loop_mismatch 17.2, edges 12.6,
  noise 11.9, startup 10.2 and its fault 7.8, spread 10.2, supply 7.5.
- **One IF period of every RF transient.** Each 700 MHz branch transient ran 30 ns to settle and then one
  200 ns period of the 5 MHz IF, which the tone fit needed to part the IF from DC and 700 from 705 MHz. With
  the frequencies known, a shorter window parts them too, as long as the fit stays well conditioned (a
  condition number of 21 for 50 ns, against 100 allowed). design/window/check.py read all 81 RF records of
  that CI run twice, over their last IF period and cut at a shorter run (docs/records/window.md). The IF
  output's DC still drifts after the LO starts, by up to 2 mV over the period at slow_cold in code 11, and a
  short window aliases that drift into the IF tone. No window holds every record within 0.02 dB of the
  whole period: a later or longer window does not converge either, and the whole-period figure itself moves
  by up to 0.05 dB when it is read from 80 ns in place of 30 ns. Fix kept: 60 ns to settle and 50 ns of fit,
  110 ns a run, in the vcg, mismatch, crossing and supply benches, the droop bench's 700 MHz run and the
  model bench's branch runs. Against the whole period, VCG moves by at most 0.009 dB in codes 00 and 01,
  0.022 dB in code 10 and 0.033 dB in code 11 (crossing run at ss, 105 C, 1.08 V), the running offset by up
  to 1.39 mV, the output common mode by up to 0.72 mV, I over Q by 0.011 dB and the I to Q phase by 0.14 deg.
  Codes 10 and 11 miss the 0.02 dB aimed at, which stays listed in signoff/pending. The droop bench's 2.6 GHz
  run keeps the whole period: its short window read up to 0.43 dB off at slow_cold, where the conversion is
  weaker against the same drift.
- **The parked test-mode gain in PSEL 0 was simulated twice.** In the mismatch and crossing benches the loss
  split's RF-driven .ac and the test mode's PSEL 0 .ac are the same circuit and source: each sample ran 16
  operating points where 12 give every figure. Fix: the split's run writes both records. The figures are
  unchanged to the last digit.
- **The model bench's planted fault reran the whole model bench.** The fault (a 4.5 pF wire load for 4.5 fF
  on a Gm output, failing model_agreement) reran the model bench at the three corners: the Gm's two-tone
  transient, four quad runs, the model and four 700 MHz branch transients, with up to four ngspice runs side
  by side in one sign-off job (MODEL_JOBS) on cores that signoff already fills. Fix: the model bench runs
  its simulations one after another. A new bench, model_blocks, takes only g1 per G1 from the gm block's AC
  runs (schematic) and R_F per G0 from the TIA block's transimpedance fit (extracted), and prints the
  model's gain with eta aside, (2/pi) g1 R_F, in each code and the three code steps. The row
  model_block_steps (the specification's 5.4 to 6.6 dB) reads 6.001 / 6.061 / 6.001 dB at tt, 5.980 / 6.059
  / 5.980 at slow_cold and 6.004 / 6.032 / 6.004 at fast_hot (`signoff sim signoff/dolvik.toml model_blocks
  --corner C`). The planted fault is now a Gm input coupling cap on the wrong RF pin, which leaves the 01 to
  10 step at 4.90 / 4.88 / 4.93 dB; its rerun takes 14 to 17 s of CPU a corner against 3 to 5 wall minutes a
  corner before.
- **The spread bench's operating point came from ngspice's transient fallback.** At slow_cold 13 of 20
  samples reached it only that way, since the spread deck had none of the other benches' settings. The
  1 TOhm node shunt of the other benches alone left 7 of 20 there (clean-clone CI): gmin and source stepping
  both failed at reltol 1e-4. Fix: gear at reltol 1e-3 with the shunt, as the other parked benches; no sample
  at tt or slow_cold then needs the fallback, and the gain sigma reads 0.0883 dB at tt (unchanged to the
  eighth digit) and 0.1162 dB at slow_cold (0.1162 before). The bench prints each sample's reference current
  (one unit of the core's diode leg at the .ac's operating point, 12.4 to 13.9 uA at slow_cold and 19.7 to
  21.5 uA at tt) and the row spread_iref holds it to the start-up row's 1 uA (`signoff sim
  signoff/dolvik.toml spread --corner C`).
- **CI after these cuts: 300 CPU minutes, over the 100 aimed at.** The clean-clone CI with all of the above
  took 49 min 57 s and 300.4 CPU minutes on the same host as the 433 above, the vcg bench's tt run 8.1
  minutes against 19.1. Scaled by the old vcg run (19.1 here against about 7.5 on the review's host) that is
  about 118 CPU minutes and 20 minutes there; scaled by the two hosts' totals for the same tree (433 against
  230) it is about 160. By bench: mismatch 89 (ten samples, four 110 ns transients and twelve parked
  operating points each, against 230), model 38 (its runs one after another now, so the CPU that its pool
  hid shows: four quad runs of one IF period, four branch runs and the Gm's two-tone transient a corner),
  droop 37 (the 2.6 GHz run keeps 230 ns at 10 ps, about three quarters of each run, and the VDDLO row adds a
  run at slow_cold), vcg 28, loop_mismatch 18, crossing 14, edges 12, startup 9 and its fault 7, noise 9.
  Not fixed: what is left is the 2.6 GHz run, the quad runs of the model (eta needs whole IF periods, since
  the current into the TIA carries a spike at every LO edge) and the ten mismatch samples, whose count and
  codes the locked rows fix; listed in signoff/pending (ci-budget-100).

## Test-mode sequencer

- **Reset test ended early under the planted fault.** The reset test counted a fixed 13 cycles from start to
  reach step 3 before it asserted reset mid-run. With each step one cycle longer (the off-by-one fault) step 3
  had not begun, so the test stopped on its own check and the logic bench failed as a crash rather than on a
  figure. The test now waits for step 3 and for the end of each run by bounded cycle counts, and only a case
  that is never reached within them stops it.
- **Power-on reset missed by the reference model.** With rst_n given its value in its declaration, Icarus
  raises no falling edge at time 0, so neither the model nor the sequencer saw the first reset, and the first
  check found every output unknown. The testbench now drives rst_n low from its initial block.

## Model

- **eta misread by the tone fit.** The first cut took eta from a least-squares tone fit of the current into
  the TIA. The simulator crowds its time points at every LO edge, where that current spikes, so the fit
  weighted the spikes: at slow_cold it read 0.806 in code 11 where the trapezoid Fourier integral over one
  IF period reads 0.859, and the model missed the transistors by -0.744 dB (model bench, slow_cold). eta is
  now the integral, held by a unit test with edge spikes on a crowded time axis, and err_db at slow_cold is
  -0.189 dB. The same fit had made a TIA stand-in of a plain series R and L look 0.18 dB off the extracted
  TIA at tt; by the integral it is 0.02 dB off (0.9061 against 0.9080, one run each, not committed). The
  stand-in has since given way to the TIA itself (below).
- **Quad run too slow.** A quad-only transient of 230 ns took 54 s of CPU at gear and reltol 1e-4, and 19 s
  at the vcg bench's trapezoidal rule, reltol 1e-3 and KLU, so four codes would have taken over a minute a
  corner. The first cut ran the four codes at a 20 MHz IF for 70 ns each (6 s), into an ideal R, L and C
  that stood in for the TIA's input and held its 5 MHz input impedance at that IF.
- **Ideal stand-in for the TIA at the quad.** That stand-in loaded the quad with ideal parts, not with its
  next stage in the kit's devices. The quad run (benches/model/quad.sp) now drives the tia cell, the drawn
  TIA's extracted netlist, biased by the bias cell, G0 from the code and 2 pF cap_cmim on each IF output as in
  the branch benches. The Gm side stays a Norton equivalent of the gm block run; its capacitance is a
  cparasitic, which is linear and takes the measured value (divided by the corner's cap_cpara, which the kit
  multiplies back), where a cap_cmim would add its 55 mOhm series resistance and need a drawn size for the
  value. Its output resistance stays an ideal source resistance. With the TIA itself the IF is no longer free:
  the TIA's input impedance rises with the IF as its loop gain falls, and code 11 reads eta 0.786 at a 20 MHz
  IF and 0.869 at 10 MHz against 0.908 at 5 MHz (tt, hand runs of the deck), so at 20 MHz err_db would sit
  near -1.3 dB. A 5 MHz run takes 28 to 34 s of CPU, a 10 MHz run 15 to 18 s; a 50 ps maximum step in place of
  20 ps saved under a fifth and moved eta by 0.05 dB, and two codes in one deck took 79 s against 60 s for two
  runs (tt, one run each, not committed). Fix: code 11, which err_db holds to the transistors, runs at 5 MHz;
  code 00, for the IM3, at 10 MHz; codes 01 and 10 take the eta of the run code with the same G1, and the
  bench prints which. Against all four codes run at 5 MHz (the same bench in a copy, not committed), err_db
  and im3_dbc are the same to the printed digit, and eta reads:

  | code | tt: all at 5 MHz | tt: bench | slow_cold: all at 5 MHz | slow_cold: bench |
  |---|---|---|---|---|
  | 00 | 0.9575 | 0.9421, 10 MHz run (-0.14 dB) | 0.9286 | 0.9044, 10 MHz run (-0.23 dB) |
  | 01 | 0.9388 | 0.9421, code 00's (+0.03 dB) | 0.9047 | 0.9044, code 00's (-0.00 dB) |
  | 10 | 0.9320 | 0.9082, code 11's (-0.22 dB) | 0.8936 | 0.8660, code 11's (-0.27 dB) |
  | 11 | 0.9082 | 0.9082 | 0.8660 | 0.8660 |

  err_db is now -0.045 dB at tt, -0.119 at slow_cold and -0.019 at fast_hot (-0.076 at tt and -0.189 at
  slow_cold with the stand-in), and im3_dbc -52.18, -48.01 and -56.89 dBc. The model's gain in codes 00 and 10
  reads up to 0.27 dB low, which no row checks. The two quad runs take 43.5 s of CPU at tt, 48.7 s at
  slow_cold and 51.6 s at fast_hot (ngspice on each run's deck, one run each), against about 24 s for the four
  stand-in runs; the whole bench took 169, 166 and 162 s (`signoff sim`). With all four codes at 5 MHz the
  copy's bench took 240 s at tt and 236 s at slow_cold. The wire-load fault
  (tests/faults/model_gm_wire_unit.patch) still fails model_agreement at tt, with err_db 2.062 dB.
- **No two real poles in the TIA fit.** The model's R_F || C_F with a second pole has two real poles, but the
  TIA's closed loop in G0=1 is a pair with a damping of 0.98 at tt, so the fit found no real roots and the
  bench stopped. Where the damping is under 1 the model now takes a double real pole with the same sum of
  time constants, which keeps the phase at the IF and the magnitude at 5 MHz within 0.012 dB. C_F is then an
  effective 1.87 pF, not the drawn 3.3 pF, and the second pole sits at 43 MHz. The model's TIA parameters
  are fitted values, and the record lists them.

## Test mode in the branch benches

- **Icarus ran only in the first analysis.** The first cut put the sequencer's d_cosim instance in the vcg
  deck for every analysis. Icarus's simulation library runs one simulation in a process: the first analysis
  (an operating point) used it, and every later one printed "This VVP simulation has already run and can not
  be reused" and "mismatched XSPICE/co-simulator input counts: 22/0", its outputs frozen (a small deck with the
  sequencer and four kit inverters, an .op, two transients and an .ac). Fix: the sequencer, its bridges and
  the pin inverters sit in an `.if (seq == 1)` block of benches/harness/testmode.sp, which `alterparam` and
  `reset` read again, so they exist only in the test-mode transient, the last analysis of the deck; the RF
  transients and the parked .ac keep rf.sp's static code sources.
- **A pulse clock doubled the test-mode transient.** A 50 MHz pulse source for the tester clock put four
  breakpoints in each 20 ns cycle, and ngspice cut its step after each one: 38 s of CPU for a 4 us record at
  tt against 22 s with a sine through the same mid-rail bridge (the clock reaches only the logic). The
  bridges also made ngspice lower trtol from 7 to 1 for the whole circuit; `set xtrtol=7` in the test-mode
  run keeps the other runs' step control (19 s, gains within 0.01 dB).
- **A hold from the 0.5 dB settling read the G1 step early.** The first count was the code-change settling
  of rows code_change and gm_startup (1.30 us at most) plus the 400 ns reading window: 85 cycles, 1.7 us.
  At slow_cold the gain after G1 rises sits near 9.5 dB while the switched half's gates are precharged and
  reaches 22 dB only at about 1.2 us, so the window of code 10, PSEL 0 read 22.44 dB against 22.14 for
  PSEL 1 (vcg bench, slow_cold), about 0.15 dB on that code's prediction. Fix: the count comes from the
  codestep bench's hold_min_us (settled within 0.05 dB, plus the window): 2.32 us at slow_cold, 116 cycles.
  Code 10 now reads 22.11 and 22.14 dB in its two PSEL states and its prediction error is 0.36 dB, from
  0.52 (slow_cold).

## Gain against the supply, matching, common mode and the 2.6 GHz LO

Figures are `signoff sim` on signoff/dolvik.toml (or a copy without its `at` rows), TIA extracted, bias, gm
and quad from their schematics.

- **The gain spread is the reference's.** The spread bench (parked 5 MHz gain in code 11, times 2/pi, 20
  samples of MOS, resistor and MIM mismatch) read sigma 0.19 dB at tt and 0.27 dB at slow_cold with each
  branch on its own one-unit reference, and 0.23 and 0.32 dB with one reference shared by I and Q. Shared,
  the two branches' gains were 98 to 99% correlated over the samples and their difference had a sigma of
  0.05 dB, so nearly all of the spread is the reference's V_T mismatch, which every tail finger copies.
  Fix: the reference at eight units (160 uA at tt), every core and mirror device eight times the area at
  the same density: sigma 0.088 dB at tt and 0.116 dB at slow_cold with I and Q on it (spread, 20
  samples; 0.081 and 0.121 dB with the fully cascoded core below).
- **The slow_cold runs stalled in ngspice's KLU solver, not in the circuit.** With the cascoded reference, the
  skewed LO path or the true-mirror OTA, the vcg bench at slow_cold never finished: the operating point of an
  RF or parked run failed gmin and source stepping and the transient operating point did not end in 30
  minutes. The same deck with ngspice's Sparse solver and a 1 TOhm shunt on every node (`.options
  rshunt=1e12`) reached the operating point by source stepping in 7 s; with KLU the matrix held 1e75 entries
  (singular pivots on the internal nodes of a kit resistor in the extracted TIA and on the PSP noise nodes).
  Main's own decks took the transient operating point at slow_cold too, and one code-11 op there did not end
  in 5 minutes when run alone. Fix: every branch bench runs Sparse with the 1 TOhm shunt; a code-11 transient
  costs 11% more CPU than with KLU (93.6 s against 104.3 s at tt) and its IF swing is unchanged to 1e-7. The
  noise bench, whose deck held both a switching fixture (with its own reference) and the pair, still failed
  its parked operating point at slow_cold with the cascoded reference; a 1 GOhm shunt reached one, but with
  the reference nearly off (VBP 0.79 V at 1.08 V, the start-up leg's tens of nA starved by the shunts) and
  34 nV/rtHz read. Each part alone converges by source stepping: the fixture now runs alone, then the pair
  alone. The switching equivalent's resistor across the TIA inputs then failed source stepping in the last
  analyses at slow_cold; it now sits behind a 1 F series cap, as its inductor did, so that it acts at the
  1 MHz IF and not at DC.
- **The supply still moves the gain; the cascoded reference is not in the cells.** Wide-swing cascodes
  on the PMOS mirror and a cascode on the K device biased from a replica of its foot held the reference
  current within 0.7% from 1.08 to 1.32 V (bias_op, tt) and every cascode and mirror device 17 mV or
  more over V_DSsat at 1.08 V (bias_margin at the three corners). The supply bench read 24.31 / 24.57 /
  24.73 dB in code 11 at tt (0.42 dB, against 0.61 dB on the one-cascode core). But that core's
  operating point was left to chance: the bias block alone, with its consumer loads, failed Newton,
  gmin and source stepping at all three corners and reached its point only by ngspice's transient
  operating point; in the branch the same .op converged by source stepping in one analysis and failed
  in the next (noise bench, slow_cold, identical circuit at DC). Nodesets of the core and start-up nodes
  let Newton converge at slow_cold and fast_hot but not at tt. A reference whose DC point a simulator
  cannot find is one a corner run, a mismatch sample or a customer's simulation can lose, so the cells
  keep the one-cascode core (xmn2c, in triode at 1.08 V) at eight units, whose .op converges by dynamic
  gmin stepping at the three corners. Of the 0.42 dB with the cascoded core, a parked .ac of the pair at
  tt gave 0.31 dB to VDD alone (VDDLO held at 1.2 V) and 0.11 dB to VDDLO alone; at the Gm (one fixed-half
  unit, tt, 1.08 to 1.32 V) the tail current rose 1.7% (its V_SD 252 to 283 mV), the PMOS gm 2.9% (its
  V_SD 0.37 to 0.58 V at L=0.25, DIBL), the NMOS gm 1.0% and r_o 18%. A third attempt on the Gm (the
  section "Gm against the supply" below) took the spread to 0.24 dB on the cascoded core but the gain
  sigma at slow_cold to 0.175 dB. Open: the spread row stays listed with 0.61 dB.
- **One reference for I and Q slowed the code change.** With one bias block feeding both branches, a rising
  G1 settled in 2.90 and 3.02 us at slow_cold (codestep, against the 2 us row), and the test-mode prediction
  read -2.64 dB in one code there, because the step was read before it settled. At each rising G1 both
  branches' switched PMOS gates (6.4 pF a side) leave their VDD clamps for VPG through 80 kOhm and put
  about 20 pC on it, which only the VPG replica's 20 uA sink takes away (1 us). 10 pF of MIM from VPG to
  VDD took the settling to 2.40 us, and 20 pF on VPG with 10 pF on VBP to 2.18 us: a cap only shares the
  charge. Fix: the VPG replica at four units (80 uA): a rising G1 settles in 1.30 us at slow_cold with I and
  Q on the eight-unit reference, as one branch did on its own.
- **The true-mirror second stage moved the RF gain at fast_hot.** Biasing the OTA's second stage by a true
  mirror of its L=1 loads, with a 29x CMFB mirror and a 2.5 pF Miller cap, held the parked output common
  mode within 6.3 mV of VCM at the three corners and halved the OTA's own offset (sigma 0.58 mV against
  1.14 mV over ten samples, loop_mismatch), but in the branch code 11 read 23.08 dB at fast_hot, a step
  5.24 dB and the prediction error 1.38 dB. Cause and fix are in the TIA section: the second stage's
  headroom at fast_hot, mended with loads and second stage twice as wide.
- **Two-stage skewed LO path.** A complex gate (LO, its complement and the run term) and a NAND driver that
  also takes the parked terms, each with skewed edges, gave a droop of 2.31 dB at slow_cold (VCG 23.57 dB at
  700 MHz, 21.26 dB at 2.6 GHz), a switch overlap of 17.9 ps at 700 MHz, 22.1 ps at 2.6 GHz and 7.9 to
  25.8 ps with VDDLO 10% above or below VDD, and no gap at PARK or PSEL edges (edges, slow_cold); VDDLO took
  0.65 mW at 700 MHz and 2.38 mW at 2.6 GHz. The vcg bench at slow_cold then stalled in the parked operating
  point of code 10. Not in the cells; the droop row stays a stretch row that reads 27.2 dB at slow_cold.

## Model and records

Runs are `signoff sim signoff/dolvik.toml model --corner C` (schematic of bias, gm and quad, TIA extracted)
with MODEL_JOBS=1, so that wall time is CPU time, unless named otherwise.

- **Codes 01 and 10 borrowed eta.** The model held code 11 alone; from its parameters codes 00 / 01 / 10 read
  -0.13 / +0.01 / -0.26 dB against the transistors at tt, because code 00's eta came from a 10 MHz run and
  01 and 10 took the eta of the code with the same G1. A run per G0 would not do either: at tt eta reads
  0.957 / 0.939 / 0.932 / 0.908 in codes 00 / 01 / 10 / 11, so the G1 of the Gm's source impedance moves it
  0.23 dB at one G0. Every code now has its own quad run at the 5 MHz IF, and the bench runs the branch in
  all four codes and prints err_code_db in code order: -0.004 / -0.016 / -0.032 / -0.045 dB at tt,
  -0.017 / -0.056 / -0.077 / -0.120 at slow_cold, +0.005 / +0.002 / -0.016 / -0.019 at fast_hot.
- **Model input drew no current.** With no input impedance the model's pins took the whole source, 50 mV a
  tone in the IM3 figure, where the branch's pins take 44.2 mV (two-tone record, tt). The model now has an
  input resistance per code whose divider with the 100 Ohm source has the branch's magnitude at 705 MHz,
  from a parked .ac of the vcg bench's harness (benches/model/zin.sp, a few seconds): 761 / 1085 Ohm in
  G1 = 0 / 1 at tt. The running branch's pins agree within 0.4% at the three corners (printed beside it).
- **IM3 from one tone missed the transistors by 3.2 dB.** Once the pins took 44 mV, the model's IM3 read
  -54.33 dBc at tt against -51.18 on the transistors (`make twotone`), past the 3 dB aimed at. g3 came from
  the third harmonic of one 705 MHz tone, whose second-order products sit at DC and 1.41 GHz; in a two-tone
  test the difference tone sits at the spacing, where the tail and bias nodes are not shunted. The gm
  block now fits g3 from the two third-order products of tones at 705 and 715 MHz (120 ns at 5 ps):
  -5.73 mS/V^2 in G1 = 0 against -4.80 from one tone, and 2 MHz apart -5.95 (a hand run, not committed),
  so the 10 MHz spacing leaves about 0.3 dB to the record's 0.5 MHz. The model reads -52.79 dBc at tt, 1.6 dB
  under the transistors; -47.92 at slow_cold and -58.09 at fast_hot.
- **Input run stopped the bench after ten minutes.** zin.sp ran `ac lin 1` and then `ac lin 2`, which both
  wrote one row, and the record reader takes two at least, so the first full run at tt ended with no figure
  after its transistor runs. The sweep is three points around 705 MHz.
- **CPU.** Four branch transients of 230 ns (30 ns to settle, one IF period, the vcg bench's) are most of
  the bench: it took 183 s of CPU at tt before (one code), and now 562 s at slow_cold and 605 s at
  fast_hot. A shorter window is not open to the tone fit, which refuses less than one IF period, and the
  parked Q branch stays in (0.32 dB of VCG). The runs go side by side, MODEL_JOBS (default 4) at a time.

## IF offset with the LO running

Figures are from `make offset-trace` (design/offset/, docs/records/offset-trace.md): `signoff sim` of
design/offset/offset.toml at tt over the mismatch bench's ten fixed-seed samples, TIA extracted, bias, Gm and
quad from their schematics; the diagnostic decks keep the mismatch bench's devices in its order, so sample k
is its sample k (the base run reproduces its offset11_mv to 0.1 uV in every sample).

- **The .op row and the running row were read on different samples.** loop_mismatch includes the IF load
  capacitors before the pair and instantiates the pair's core, the mismatch bench the pair first; each kit
  device draws its mismatch in netlist order, so one seed gives the two benches other draws. Its .op offset
  (-0.39 to 0.98 mV) did not follow the running offset's sign for that reason only: the same .op in the
  mismatch bench's order reads -0.68 to 1.30 mV (sigma 0.66) and has the running offset's sign in every
  sample.
- **The running offset is the OTA's offset times the quad's DC noise gain.** With the LO running the quad
  switches Cc and the Gm's output resistance across the TIA inputs; a 2 mV step in series with the OTA's P
  input moves the IF by 6.25 times the step (6.20 to 6.29 over the samples) where the parked .op gives
  0.996. The OTA's input offset times that gain (sigma 4.1 mV) carries 94% of the running offset's variance
  (sigma 3.7 mV, mean 1.5 mV). With the RF at zero and the RF pins held by 1 Ohm the offset moves by -0.7 to
  +0.4 mV (sigma 0.34; the LO at the pins is 10 to 30 uV); what remains beside the OTA's share has sigma
  1.0 mV and falls as that share rises (-0.19 mV per mV), so the OTA under the LO-rate ripple at its inputs
  is part of it. Of the OTA's input offset (sigma 0.66 mV) the first-stage loads carry 0.63 mV and the input
  pair 0.28 mV (.op with each group four times as wide and as long, the same deviates).
- **The window's slope is not the offset settling.** A line fitted with the mean and the tones over the bench's
  200 ns window rises 3.2 mV in every sample alike, and not with the RF pins held (0.1 mV); over one IF period
  that line cannot be told from the IF tone's own settling. Carried on to 630 ns, sample 1 reads 7.34, 7.63 and
  7.63 mV in successive windows: the bench's figure is 0.3 mV short of the settled offset there.
- **Attempt, not in the cells: loads sized for offset.** The OTA's first-stage loads and their second-stage
  mirrors twice as long and as wide (128/2 and 320/2 um, same W/L and currents), in the extracted TIA's
  netlist: OTA input offset sigma 0.40 mV against 0.66 (same deviates), running offset predicted sigma
  2.2 mV, mean +/- 3 sigma -5.7 to 7.5 mV; the running transient of samples 1 and 2 reads 3.60 and 2.38 mV
  (7.34 and 2.18 as built), within 0.1 mV of the prediction. VCG code 11 rises 0.09 dB in both samples; the
  noise bench at tt reads 2.95 nV/rtHz (3.00 as built, CI); VDDI takes 6.172 mW in sample 1 on both. Not run: the loop
  margins (the L=2 devices load the first-stage outputs with four times the gate, which lowers the second
  pole) and the drawn core, which would have to change with it. Not in the cells.

## Open at the last run

- **No conversion at a 2.6 GHz LO at slow_cold.** The stretch droop row read 2.34 dB at slow_cold before the
  quad's gating changed and 27.5 dB after it (VCG code 11 at 2.6 GHz -3.9 dB against 20.5 before; droop bench,
  `signoff run signoff/dolvik.toml`). tt and fast_hot still read 1.36 and 1.39 dB. The change put the LO
  complements through an L=0.17 inverter and doubled the gate drivers to hold the LO overlap at slow_cold, and
  at 2.6 GHz and -40 C that path no longer completes an edge inside the 192 ps half period. A quad-only
  transient at slow_cold (the quad alone, LO from 50 Ohm with 4.2% edges, switches held at the TIA input
  level; not committed) then swept the complement inverter's length (0.13 to 0.3 um), the last gating NAND
  (1x and 1.5x), the driver's first stage (1x to 2x) and its last stage (12/4 to 36/12 um P/N). No sizing of
  this topology gave both: every case with at least 1 ps of overlap above the 0.85 V switch threshold at
  700 MHz left the gates high through the whole 2.6 GHz period (lowest swing to 0.50 V), and the first cut's
  sizes that still switched at 2.6 GHz (down to 0.32 V) had no overlap at 700 MHz. The overlap comes from a
  fixed delay plus the gating chain's stretch, and at 2.6 GHz the off time left (about 100 ps at the driver
  input) is too short a pulse for the NAND that drives the gate driver. Not fixed: it needs a shorter chain
  (one complex gate for the LO, PARK and PSEL terms) or a driver that skews its own edges. The row is a
  stretch row and gates nothing, so it is printed as missed.

## Gm against the supply

Tried on the fully cascoded eight-unit reference (not in the cells; see the next entry of "Gain against the
supply" for why that reference is not in them either). Not in the cells: it broke the gain spread row.

- **The PMOS's V_SD and the tail's replica carried the supply into Gm.** With the tail's V_SD held by
  the VPG replica, the PMOS takes the whole supply step on its V_SD (0.37 to 0.58 V at tt). At L=0.25,
  DIBL and r_o moved the Gm of one branch (bias and gm blocks, 40 Ohm switch stand-in, tt, schematic)
  by 3.6% at 5 MHz and 2.4% at 705 MHz from 1.08 to 1.32 V. Its replica's sink xmnr, whose V_DS is
  VPG (0.23 to 0.44 V), ran 69 to 78 uA, so the replica's triode xmtr lifted the tail's V_SD from 252
  to 283 mV and the tail current 1.7%. Supply bench before: 24.31 / 24.57 / 24.73 dB, 0.42 dB.
  Attempts (Gm at 705 MHz, 1.08 to 1.32 V; parked pair gain at 5 MHz, VDD = VDDLO, tt, scratch deck):
  - PMOS L=0.35 at its gm/ID=10 density (W x 1.34): 705 MHz not run, 5 MHz 3.2%.
  - PMOS L=0.5 (W x 1.84): 1.9% at 705 MHz; C_RF drains 137 to 211 fF.
  - xmnr at L=1: its V_DS still moves 1:1 with VDD, the current 14%; tail V_SD 305 to 343 mV: worse.
  - xmtr's gate on VSS instead of VPG, L=0.25 PMOS: tail current flat within 0.3%, 1.5% at 705 MHz.
  - both, PMOS L=0.5 and xmtr on VSS: 1.0% at 705 MHz; parked pair 0.25 dB (0.39 before), VDD
    alone 0.16 dB (0.29 before). L=0.35 with xmtr on VSS: 1.3%, parked pair 0.29 dB.
  Fix kept: PMOS L=0.5 with its input caps, replica and gate resistors scaled to hold the C_gd ratio
  and the 0.5 us gate RC, xmtr's gate on VSS, and Cc at eleven units so that C_RF stays where it was.
  Supply bench after (`signoff sim signoff/dolvik.toml supply --corner tt`, schematic Gm and bias):
  24.32 / 24.48 / 24.56 dB, 0.24 dB: still over the 0.2 dB aim. A weaker xmtr (4u and 3u wide)
  to steepen the tail's fall put the PMOS at the knee at 1.08 V (V_SD 0.27 and 0.22 V) and raised the
  spread at 705 MHz to 2.4% and 4.6%. What is left is about 0.09 dB of Gm (PMOS DIBL, 1.0%) and the
  switch's on resistance against VDDLO, which is not in the Gm.
  Other benches after the change (schematic): codestep at slow_cold 1.30 us (met, as before);
  startup at slow_cold 12.5 uA, 1.19 us, Gm 0.10 us (met); gain_sigma at slow_cold (spread, 20
  samples) 0.175 dB, missed, against 0.121 dB before the change: not yet traced (candidates: the
  single xmtr now sets the tail's V_SD from its own V_T, and the smaller Cc's corner at 5 MHz).
  vcg at tt (`signoff sim signoff/dolvik.toml vcg --corner tt`, schematic): code 11 24.48 dB (24.26
  at 105 C, 24.32 at 1.08 V), steps 5.81 to 5.87 dB, prediction error -0.02 to 0.23 dB, power 6.24 mW;
  test-only loss 0.33 to 0.38 dB and RF-only loss 0.31 to 0.62 dB, both over their 0.3 dB: the
  test-only loss rose with the smaller Cc (its corner nearer the 5 MHz tone).
