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
- **Control pair shorted to its own pin.** The first control pair named its outputs park and psel, which ngspice
  reads as the PARK and PSEL ports, so each pair drove its own input. The outputs are pk, pkb, ps, psb.
- **Operating point lost at slow_cold with cross-coupled control pairs.** A cross-coupled NAND pair with delayed
  feedback failed the .op at slow_cold (gmin and source stepping, then the transient op). The pairs are now
  feed-forward: the input ORed and NANDed with its own delayed copy.
- **More overlap, more noise.** Three inverters in the LO complements gave 57 ps of overlap at tt, which shorts the
  TIA inputs for longer and raises the OTA's noise gain. One inverter at L=0.17 was kept. The overlap still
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
- **Codes x1 dead at slow_cold.** The switched C_F's plate floated when its switch was off (G0=1), the
  operating point did not converge, and ngspice's fallback transient op left the Gm outputs at VDD (ifbw bench,
  parked gain -36 dB in code 01). A 1 MOhm rhigh across each C_F switch now holds the plate at the input's DC
  level.
