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
