# Design review

The plan was reviewed before any circuit existed (findings DR1 to DR12), and a second reading of the plan added
two cases (R1, R2). The table below keeps what the first landing showed for each, on the schematic, from
`signoff run signoff/dolvik.toml` at tt, slow_cold and fast_hot unless another run is named. The first landing
was then reviewed in turn (V1 to V8, next section), which moved several of these figures; the second table has
the current ones.

| id | failing case | severity | fix | run and result |
|---|---|---|---|---|
| DR1 | Gm tail out of saturation at slow_cold | high | split gates: NMOS self-biased, PMOS gate from the VPG replica | block bench gm_ac: tail V_SD - V_DSsat 89 to 94 mV at slow_cold, codes 00 and 11; vcg code 11 22.87 dB at slow_cold. The ss/-40 C/1.08 V/rppd bcs crossing is not run yet |
| DR2 | noise figure untrue from the parked Cc corner and the source resistors | medium | noiseless source, per-device groups, Gm side taken at 705 MHz at the TIA inputs, TIA side at 1 MHz through 2/pi of the parked passband gain, times pi/2 | noise bench prints groups and gains: 2.78 / 2.67 / 2.97 nV/rtHz; tests/test_noise.py checks the grouping on a known resistor network |
| DR3 | test-mode prediction off by RF-only and test-only losses | high | C_RF kept small (Cc bottom plate on the Gm side), rf_loss_db and test_loss_db printed per code | vcg: pred_err_db 0.13 to 0.44 (tt), 0.34 to 0.58 (slow_cold), -0.27 to 0.42 (fast_hot); the 0.4 dB tt budget is exceeded in one code (0.44) |
| DR4 | VCG split and OTA margin budgets inconsistent | high | Gm trimmed for 24 dB after losses, OTA 2.55 mA, C_IN 10 pF | vcg code 11 23.82 dB at tt; loop PM at least 72.8 deg; ifbw at least 22.6 MHz |
| DR5 | TIA latches high after a late LO or a PARK toggle | high | CM control on the second stage, one switch pair always on for any static LO, power-up parked | startup bench, PARK falls with the LO static: TIA CM settles in under 1 us; quad_static block bench shows a pair on for LO 00, 01, 10, 11. The .op from outputs at VDD is not run yet |
| DR6 | start-up row passes with the leg dead | high | forced dead state with VDD up, 1 ms ramp; planted fault cuts the injector | startup: 12.5 to 32.0 uA in every case; fault startup_leg_cut fails startup_current (4 nA) |
| DR7 | OTA and CMFB pairs starve as VCM moves with I_ref·R | medium | VCM = VDD/4 from an rhigh divider | bias_op: VCM 0.300 / 0.270 / 0.330 V; ifbw and loop pass at the three corners. The 105 C, 1.08 V crossings are not run yet |
| DR8 | power row reads the Q branch too | medium | I and Q on their own sources | vcg: p11_mw 5.21 and pq11_mw 5.21 at tt |
| DR9 | constant-gm tracking residual unsupported | high | NMOS core at the Gm NMOS's L and density; residual computed | bias_op: (gm_n+gm_p)·R_B 2.30 / 2.09 / 2.42; vcg code 11 spans 22.87 to 24.02 dB. No servo loop yet |
| DR10 | Fourier defaults cannot resolve 705 MHz; band edge from the sweep's low end | medium | least-squares tone fit on the pin voltages; -3 dB from the passband maximum | tests/test_measure.py: 700 + 705 + 5 MHz waveform back within 0.1%, known band-pass, garbled inputs fail |
| DR11 | vcg bench too long with the LO running through test mode | medium | LO held static with no breakpoints in test mode, Q parked | one 700 MHz transient 1.5 min, test mode 45 s; whole signoff run 12 min on 8 cores |
| DR12 | test step read before the switched half settles | medium | switched-half gate bias at 6 us, 36 us hold after G1 rises | vcg: both PSEL states of each code agree within 0.01 dB after the hold. The parked .ac of the Gm from 0.1 to 30 MHz (gm_ac) shows no peaking |
| R1 | first-stage CM of the OTA set by nothing, margin falls with mismatch | high | first-stage NMOS loads biased from the midpoint of resistors across the outputs | tia_loop block bench with 20 mismatch samples: DM margin 77.1 to 82.7 deg; a 3% tail offset moves the first-stage CM 2.2 mV |
| R2 | a 0.3 MHz Cc corner needs plates that break the conversion loss budget | high | Cc corner about 1.2 MHz in code 11 (70 pF), bottom plate on the Gm side | gm_ac: C_RF 0.44 pF a side; vcg rf_loss_db and test-mode prediction within the row at the three corners |

## Second review: the first landing

The first landing was read and run at four crossings of the supply and temperature ranges. Unless another run is
named, figures are from `signoff run signoff/dolvik.toml` (`make test`) at tt / slow_cold / fast_hot, on the
schematic of bias, Gm and quad with the drawn TIA extracted, and from `make crossings` (docs/crossings.md) at
ss/105 C/1.08 V (rppd and MIM wcs), ss/-40 C/1.08 V (bcs), ff/105 C/1.08 V and ff/-40 C/1.32 V, in that order.
The two cases that the second reading of the plan found are R1 and R2 above; both were handled in the first
landing, and the loop and offset rows with mismatch below now cover R1 in CI.

| id | failing case | severity | fix | run and result |
|---|---|---|---|---|
| V1 | code 11 at 22.49 dB at ss/105 C/1.08 V, 2.06 dB of spread over the crossings; Gm PMOS 29 mV from saturation | high | cascode on the reference's K device (gm·R_B no longer follows VDD), wider tail replica (VPG up), Gm at 20-unit fingers | VCG code 11 24.53 / 23.61 / 24.67 dB; crossings 23.58 / 23.51 / 23.67 / 24.78 dB (1.27 dB of spread). gm_ac block bench: tail and PMOS margins at least 51 mV at every corner and crossing (64 / 61 mV at ss/105 C/1.08 V). Still open: 24.78 dB at ff/-40 C/1.32 V is outside the 24.0 ± 0.6 dB aim, the prediction error reads 0.61 dB at ss/105 C/1.08 V and a step 5.598 dB at ff/105 C/1.08 V, just outside their aims (listed in signoff/pending); those two crossings are rows of CI through signoff's `at` |
| V2 | noise estimate refers the OTA's noise through the parked source impedance (noise gain 1.7 at 1 MHz) where the LO running gives about 6 | high | the noise bench measures the quad's switching admittance at 700 MHz and runs the IF-side .noise with a noiseless equivalent of it across the TIA inputs; OTA input pair and loads at L=0.5, first stage at 1.5x current | noise: 3.17 / 3.00 / 3.51 nV/rtHz at tt / slow_cold / fast_hot with the TIA extracted (3.31 / 3.18 / 3.70 on the schematic), noise gain 6.0 / 5.9 / 6.6 (parked 1.7 / 1.8 / 1.5); `make noise-inject`: injected 6.06 against 6.03 estimated at tt, 6.84 against 6.60 at fast_hot (docs/noise-injection.md). Crossings with the TIA extracted: 4.13 (ss/105 C/1.08 V), 2.74 (ss/-40 C/1.08 V, rppd bcs), 3.81 (ff/105 C/1.08 V), 2.59 (ff/-40 C/1.32 V) nV/rtHz; the first is under 5 with 17% margin |
| V3 | gain 25 dB low 15 us after power-up at slow_cold; VCG 12 dB 2 us after G1 rises | high | gates precharged onto their bias while the reference starts and for 1 us after G1 rises; PMOS bias RCs 0.5 us | rows gm_startup (power-up to within 0.5 dB): 0.20 / 1.24 / 0.52 us (limit 10); code_change (G1 and G0 both ways): 0.88 / 1.30 / 0.58 us worst (limit 2); test-mode holds cut from 2 and 36 us to 1 and 3 us |
| V4 | prediction right by cancellation | medium | vcg bench splits the parked path into the gain both modes share, the RF-only loss and the test-only loss (measure/branch.py) | RF-only loss 0.28 to 0.53 / 0.37 to 0.63 / 0.34 to 0.68 dB, test-only loss up to 0.28 / 0.02 / 0.64 dB at tt / slow_cold / fast_hot (CI, extracted TIA): both rows miss 0.3 dB; seven attempts run by `make attempts` (docs/records/attempts/) show both out of reach with this Gm and quad, and they stay in signoff/pending marked so (docs/failures.md, Loss split). With 0.2 pF more on each Gm output (make records, docs/records/crf.md) the RF-only loss rises 0.08 to 0.13 dB, the test-only loss stays within 0.03 dB, and the prediction error moves by 0.10 to 0.15 dB |
| V5 | both switch pairs off after PARK and PSEL edges; no overlap above the switch threshold at slow_cold | high | PARK and PSEL enter through feed-forward overlapping pairs; stronger gate drivers; LO complements through an L=0.17 inverter | edges: overlap 7.9 / 21.0 / 30.0 ps at slow_cold / tt / fast_hot with the TIA extracted (8.5 / 21.3 / 30.4 on the schematic), 8.8 / 21.2 / 34.7 / 21.1 ps at the crossings ss/-40 C/1.08 V with rppd bcs, ss/105 C/1.08 V, ff/105 C/1.08 V, ff/-40 C/1.32 V; gap 0 ps after every PARK and PSEL edge; vcg code 11 23.96 dB at tt. The slower LO complement stops conversion at a 2.6 GHz LO at slow_cold: the stretch droop row reads 27.3 dB there (1.41 and 1.39 dB at tt and fast_hot). A quad-only sweep of the complement length and the gating and driver sizes at slow_cold found no sizing of this topology that gives both the 700 MHz overlap and a full gate swing at 2.6 GHz; open in docs/failures.md |
| V6 | CI at 187 CPU minutes before the drawn core | medium | shared harness and code loops in the decks; 240 ns RF transients (VCG within 0.001 dB of 300 ns in every code at tt); 10 us test mode; extracted fingers merged (loop margins within 1 degree); KLU on the transients (24% faster, VCG unchanged to 0.0001 dB); trapezoidal rule instead of gear (a quarter faster, VCG within 0.023 dB) and 30 ns of settling instead of 40 (within 0.004 dB) | .ci/run prints wall and CPU time: 28 min 1 s on 8 cores and 159.5 CPU minutes (191 before the trapezoidal rule) before the sequencer, its flow and the model came in, within the 170 then aimed at; with them, clean-clone runs took 160.7 to 194.5 CPU minutes on the same benches (190.1 the latest), at the 190 aimed at, after the model bench ran its branch transient beside its block runs (one run before that took 31 min 43 s and 194.5, docs/failures.md) |
| V7 | README claimed every corner | low | README and this table name the runs: three corners in CI, four crossings by make crossings, ten mismatch samples at tt | README |
| V8 | loop, offset and prediction never run with mismatch | medium | mismatch bench prints the prediction error; loop_mismatch bench (loop margins and the IF output offset in code 11, limit ±10 mV from the sampling stage's swing) | 10 samples at tt: prediction error 0.01 to 0.39 dB, DM margin at least 62.9 deg, CM margin at least 78.7 deg, offset -1.1 to 2.2 mV |

## Third part: test mode, flow and model

The last parts were read against the plan's test mode, model and CI budget. Figures are from the last clean-clone
`bash .ci/run` (`signoff run signoff/dolvik.toml` at tt / slow_cold / fast_hot) unless another run is named.

| id | failing case | severity | fix | run and result |
|---|---|---|---|---|
| DR12 | a test step read before the gain after G1 rises settles, now with the sequencer's one count for every step | medium | hold from the codestep bench's settling to 0.05 dB plus the 0.4 us window: 116 cycles (2.32 us) at 50 MHz; 85 cycles (settling to 0.5 dB) read the step after G1 rises 0.30 dB high at slow_cold | vcg with the sequencer in the loop: prediction error 0.07 to 0.35 / 0.36 to 0.61 / -0.21 to 0.35 dB, 0.11 to 0.61 dB at ss/105 C/1.08 V; the two PSEL states of a code agree within 0.010 dB at tt and 0.027 dB at slow_cold (`signoff sim ... vcg`, one run a corner) |
| T1 | a start during a run, a start held high, a count of 0, reset mid-run, test mode dropped mid-run | medium | each defined in rtl/dolvik_seq.sv: ignored, one run, ignored, parked at once without a clock, pins back to the code inputs on the next edge | logic: failures 0 over directed cases and 40,000 seeded random cycles against a reference model; reset_unknowns 0; the planted off-by-one hold (seq_hold_off_by_one) fails logic_bench with 14492 failed checks |
| T2 | the sequencer in the circuit for every analysis of a deck: Icarus runs one simulation a process, later analyses freeze its outputs | high | the sequencer, its bridges and the kit inverters exist only in the test-mode transient, the deck's last analysis (benches/harness/testmode.sp); the RF transients keep static code levels | vcg and mismatch benches in CI: the test-mode record is checked to lie inside the sequencer's busy window and to hold its eight steps in order (measure/branch.py) |
| T3 | the sequencer's timing at the slow and fast corners | medium | the kit's stock OpenROAD flow with CORNERS slow fast, 5% derate, 0.1 ns hold margin and the closing traps for the kit (flow/) | flow: 0 violations; setup slack 13.57 / 14.90 ns, hold slack 0.294 / 0.139 ns (slow / fast) |
| M1 | model parameters taken from the transient the model is compared with | high | g1 and g3 from the Gm block, R_F, C_F and the limit from the TIA block, eta from the quad switching into the real TIA, all at the corner (benches/model/) | model: err_db -0.05 / -0.12 / -0.02 dB; IM3 in code 00 -52.2 / -48.0 / -56.9 dBc; the planted wire-load slip (model_gm_wire_unit, 4.5 pF for 4.5 fF on a Gm output) fails model_agreement with err_db 2.06 / 3.65 / 1.55 dB |
| C1 | CI over its CPU budget with the model, the flow and the sequencer in | medium | trapezoidal rule, 30 ns settling, 10 ps steps at 2.6 GHz, two quad runs in the model bench, its branch transient beside its block runs | clean-clone CI took 28 min 53 s on 8 cores and 172.4 CPU minutes, then 31 min 43 s and 194.5 on the same design (each branch transient 15 to 25% slower); with the model bench's branch transient run beside its block runs, the next three clean-clone CI runs took 27 min 11 s and 176.3 CPU minutes, 25 min 26 s and 160.7, and 29 min 40 s and 190.1: at the 190 aimed at, not under it on every run; open (docs/failures.md, CI cost) |

## Fourth part: gain over supply and mismatch, I and Q, offset, common mode and LO range

The specification built was read again against what an I/Q receiver would tape out (W1 to W8). "CI" is
`signoff run signoff/dolvik.toml` from `bash .ci/run` on a clean clone; other runs are `signoff sim` of one bench
on signoff/dolvik.toml. TIA extracted, bias, Gm and quad from their schematics. What was tried and not kept is in
docs/failures.md (Gain against the supply, matching, common mode and the 2.6 GHz LO; Gm against the supply).

| id | failing case | severity | fix | run and result |
|---|---|---|---|---|
| W1 | code 11 follows the supply | high | reference at eight units; supply bench and row supply_spread; bias_margin bench with rows for the reference's cascode and mirror margins at 1.08 V. A fully cascoded reference (0.42 dB) and a Gm at L=0.5 with a VSS-gated tail replica (0.24 dB) were simulated and not kept: the first's operating point could not be found reliably, the second put the gain sigma at 0.175 dB at slow_cold | supply, tt (CI): 24.18 / 24.57 / 24.76 dB at 1.08 / 1.2 / 1.32 V, 0.58 dB (0.61 before the branch transients' reltol 2e-3 and trtol 20); bias_margin at 1.08 V (CI): the one cascode xmn2c and the cascode-gate leg's PMOS xmp5 in triode (-63 and -55 mV at tt). Open, in signoff/pending with three recorded attempts. Crossings (make crossings): code 11 23.44 to 24.91 dB, outside 24.0 +/- 0.4 |
| W2 | gain spread with mismatch, MOS mismatch only loaded | high | the mismatch decks name the kit's resistor and MIM mismatch sections; spread bench, row gain_sigma at tt and slow_cold over 20 samples; the reference at eight units | spread (`signoff sim ... spread --corner slow_cold,tt --samples 20`): sigma 0.088 dB at tt, 0.116 dB at slow_cold; met. I against Q in the mismatch bench's code-11 transient, Q in quadrature, 10 samples at tt: gain -0.11 to 0.02 dB, phase 89.44 to 90.41 deg; met |
| W3 | IF offset read from an .op with the LO static | high | rows if_offset_running (every sample) and if_offset_running_3sigma on the mismatch bench's code-11 transient; the .op row stays, labelled LO static; an OTA whose second stage is a true mirror of wider loads | mismatch, 10 samples at tt: -4.06 to 7.34 mV, every sample met; 3 sigma -9.6 to 12.7 mV, open in signoff/pending. Traced sample by sample (make offset-trace, docs/records/offset-trace.md, tt, 10 samples, on the mismatch bench's settings before reltol 2e-3 and trtol 20): the OTA's input offset (sigma 0.66 mV, 0.63 of it from the first-stage loads) times the DC noise gain of 6.25 that the running quad gives the TIA (1.0 parked) carries 94% of the variance; the quad's own part sigma 1.0 mV, the pins' 0.3 mV. The .op row's samples are other draws than the running row's (the two benches lay out their devices in other orders). Mend tried on the netlist, not in the cells: first-stage loads and their mirrors at twice W and L, sigma 0.40 mV at the OTA input, predicted -5.7 to 7.5 mV (two samples run: 3.60 and 2.38 mV); its loop margins and the redrawn core not yet run |
| W4 | output CM misses VCM by up to 41 mV | medium | OTA second stage biased by a true mirror of its L=1 loads, loads and second stage twice as wide for headroom at fast_hot, CMFB mirror 29x; row output_cm on the vcg bench with the LO running | vcg (CI): cm11 -1.41 / 4.62 / -8.55 mV at tt / slow_cold / fast_hot; crossings -3.15 to 5.49 mV; met |
| W5 | no conversion at 2.6 GHz at slow_cold | medium | two-stage skewed LO path (complex gate, NAND driver); rows gain_droop_gate and the switch overlap at 2.6 GHz and with VDDLO 10% from VDD | droop and edges (CI): droop 1.50 / 2.24 / 1.15 dB at tt / slow_cold / fast_hot, overlaps 14.7 ps or more at 0.7 and 2.6 GHz and with VDDLO 10% above or below VDD, no gap at PARK or PSEL edges; met. VDDLO 0.84 mW at 700 MHz and 3.18 mW at 2.6 GHz at tt |
| W6 | model checked in code 11 only | medium | eta from a quad run of each code, the model's input resistance from the branch's divider, g3 from two tones; row model_agreement_codes; make twotone | model (CI): every code within -0.15 to -0.01 dB at the three corners; two-tone code 00 at tt: transistors -51.18 dBc, model -52.79 dBc (docs/records/twotone.md) |
| W7 | IF bandwidth known parked only | low | make ifresp: VCG against the IF in RF mode beside the parked .ac | make ifresp (docs/records/ifresp.md, docs/plots/if_response_rf.png, branch transients at 1 to 20 MHz): RF-mode -3 dB of code 11 at 18.0 MHz (tt) and 14.4 MHz (slow_cold), code 00 above 20 and 18.0 MHz, against 27.8 / 23.3 and 30.3 / 25.0 MHz parked; the datasheet's bandwidth row says parked and gives these |
| W8 | CI budget with every addition | medium | the mismatch bench and the two `at` crossings read their test-mode gains from parked .ac runs in place of the sequencer's transient; reltol 2e-3 and trtol 20 in the branch transients (11 to 19% less CPU, gains +0.001 to +0.032 dB); the edges bench at reltol 1e-3 (overlaps within 0.05 ps); 30 ps steps tried and not taken (0.04 dB off gear at 10 ps); the benches left KLU, whose operating point stalled | clean-clone CI: 75 min 48 s, 511.3 CPU minutes (README); over 30 minutes and 170 CPU minutes, in signoff/pending |
