# Design review

The plan was reviewed before any circuit existed (findings DR1 to DR12), and a second reading added two cases
(R1, R2). Each row names the run that covers the finding and what it printed on the schematic. Figures are from
`signoff run signoff/dolvik.toml` at tt, slow_cold and fast_hot unless another run is named. The crossings
outside the three corners (ss/-40 C/1.08 V with rppd bcs, ss and ff at 105 C and 1.08 V) have not been run
yet, so every row that names them stays open on those.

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
| V2 | noise estimate refers the OTA's noise through the parked source impedance (noise gain 1.7 at 1 MHz) where the LO running gives about 6 | high | the noise bench measures the quad's switching admittance at 700 MHz and runs the IF-side .noise with a noiseless equivalent of it across the TIA inputs; OTA input pair and loads at L=0.5, first stage at 1.5x current | noise: 3.31 / 3.18 / 3.70 nV/rtHz at tt / slow_cold / fast_hot, noise gain 6.0 / 5.9 / 6.6 (parked 1.7 / 1.8 / 1.5); `make noise-inject`: injected 6.06 against 6.03 estimated at tt, 6.84 against 6.60 at fast_hot (docs/noise-injection.md). Crossings: 4.46 (ss/105 C/1.08 V), 2.90 (ss/-40 C/1.08 V, rppd bcs), 4.13 (ff/105 C/1.08 V), 2.62 (ff/-40 C/1.32 V) nV/rtHz; the first is under 5 but with 11% margin |
| V5 | both switch pairs off after PARK and PSEL edges; no overlap above the switch threshold at slow_cold | high | PARK and PSEL enter through feed-forward overlapping pairs; stronger gate drivers; LO complements through an L=0.17 inverter | edges: overlap 8.5 / 21.3 / 30.4 ps at slow_cold / tt / fast_hot, 8.8 / 21.2 / 34.7 / 21.1 ps at the crossings ss/-40 C/1.08 V with rppd bcs, ss/105 C/1.08 V, ff/105 C/1.08 V, ff/-40 C/1.32 V; gap 0 ps after every PARK and PSEL edge; vcg code 11 23.96 dB at tt |
