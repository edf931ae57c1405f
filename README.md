# Dolvik

Dolvik is the baseband half of one I branch of a zero-IF receiver on IHP SG13G2 (sg13_lv devices, 1.2 V):
an inverter transconductor, a passive NMOS switching quad and a transimpedance amplifier with switched
feedback. Its voltage conversion gain is 6, 12, 18 or 24 dB by a 2-bit code, and it holds without trim over
1.08 to 1.32 V and -40 to 105 C, because the Gm is biased from a constant-gm reference whose resistor is the
same rppd unit as the TIA's feedback resistor: Gm tracks 1/R_B, so Gm·R_TIA is a ratio of like resistors. A
second instance makes the Q branch.

```
             VDD                                   VDDLO        VDD
              |                                      |            |
RFP ──┬──► [gm] ══ Cc ══► [quad] ══════════════► [tia: ota + cmfb + R_F/C_F + C_IN] ══► IFP IFN
RFN ──┤     ▲ G1 VBP VPG   ▲ LOP LON PARK PSEL      ▲ G0         ▲ VCM VBP VBN
      │     └──────── [bias: constant-gm on rppd R_B, start-up, VPG replica, VCM = VDD/4] ──┘
      └──► Q branch input
```

## Results

First cut, schematic with estimated wire loads, every analog block as transistors. The figures in this table
come from the schematic netlist, before the TIA core was drawn, and were printed by
`signoff sim signoff/dolvik.toml BENCH --corner C`. signoff/dolvik.toml now simulates the extracted TIA core in
every row, so the CI run (`make test`) prints the same rows with the drawn TIA; only the loop and ifbw benches
have been rerun that way so far (at tt, next section). Noise is an estimate from parked-state .noise, not a
periodic noise analysis.
First cut, schematic with estimated wire loads, every analog block as transistors. All figures come from the
schematic netlist (no layout exists yet) and were printed by `signoff sim signoff/dolvik.toml BENCH --corner C`
at the three sign-off corners; the CI run (`make test`) prints the same figures. Noise is an estimate from
parked-state .noise, not a periodic noise analysis: the TIA side is taken with a noiseless equivalent of the
switching quad's admittance across the TIA inputs, and `make noise-inject` checks the OTA noise gain that this
gives against a transient with the LO running (docs/noise-injection.md).

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VCG code 11 (dB) | 22.5 to 25.5 | 23.96 | 22.86 | 24.13 |
| VCG code 11, 10 mismatch samples at tt (dB) | 22.5 to 25.5 | 23.40 to 24.30 (before the OTA and quad changes) | | |
| code steps (dB) | 5.4 to 6.6 | 5.81 to 6.06 | 5.78 to 6.04 | 5.72 to 6.02 |
| code steps, 10 mismatch samples at tt (dB) | 5.4 to 6.6 | 5.77 to 6.13 (before the OTA and quad changes) | | |
| IF -3 dB bandwidth, parked (MHz) | at least 14 | 26.2 to 26.9 | 22.5 to 23.4 | 31.7 to 32.8 |
| DM phase margin (deg) | at least 55 | 77.3 to 97.3 | 75.4 to 86.8 | 74.0 to 102.1 |
| CM phase margin (deg) | at least 45 | 94.4 to 97.5 | 105.4 to 110.6 | 90.6 to 93.7 |
| input noise at 1 MHz, code 11, estimate (nV/rtHz) | at most 5 | 3.31 | 3.18 | 3.70 |
| test-mode prediction error (dB) | -0.8 to 0.8 | 0.08 to 0.36 | 0.35 to 0.58 | -0.28 to 0.42 |
| power, code 11, VDD only (mW) | at most 6.5 | 5.45 | | |
| switch-gate overlap above the switch threshold at LO crossings (ps) | at least 1 | 21.3 | 8.5 | 30.4 |
| both switch gates below the threshold after a PARK or PSEL edge (ps) | 0 | 0 | 0 | 0 |
| reference current after start-up (uA) | at least 1 | 20.08 | 12.49 | 32.03 |
| start-up settling (us) | at most 10 | 2.65 | 6.95 | 2.11 |
| gain droop 700 MHz to 2.6 GHz LO, stretch (dB) | at most 3 | 1.35 | 2.33 | 1.29 (before the OTA and quad changes) |

Each range holds one value per code (or per start-up case). The mismatch and droop rows come from the last
whole `signoff run signoff/dolvik.toml` (all benches, three corners, 10 fixed-seed mismatch samples, 12 minutes
of wall time on 8 cores, 88 CPU minutes), made before the OTA's first stage and the quad's control gating were
changed; they have not been run since. One 700 MHz transient (300 ns, code 11, I and Q branches) takes about 1.5 minutes of one core
at tt; the test-mode transient (50 us, LO static) about 45 s.

### Drawn TIA core

![TIA core layout](docs/tia_layout.png)

The TIA core (OTA, CMFB, R_F and C_F legs with their switches, keepers, C_IN and the G0 inverter) is drawn by
layout/tia.py on the kit's PCells: 273 x 466 um, of which the MIM capacitors take the upper half. The input
pair and the CMFB error pair are common-centroid (ABBA) with dummies, the second stage and the first-stage
loads are interdigitated, the R_F units alternate between the two sides between dummies, C_F and C_IN are
common-centroid arrays of equal units, and every transistor group sits in its own tap ring.

| check | result |
|---|---|
| `make drc` (kit KLayout deck, density aside) | 0 errors |
| `make lvs` (kit KLayout deck) | netlists match |
| `signoff run signoff/tia.toml` (kit DRC, Magic and netgen LVS, extraction, loop at three corners, fault) | SIGNOFF PASS |
| DM phase margin of the TIA block bench, extracted (deg) | 69.1 to 74.8 at tt, 70.4 to 79.1 at slow_cold, 65.7 to 69.8 at fast_hot |

On the whole branch at tt (`signoff sim signoff/dolvik.toml BENCH --corner tt`), with the extracted TIA against
the schematic:

| row | limit | schematic | extracted TIA | run time, schematic / extracted |
|---|---|---|---|---|
| IF -3 dB bandwidth, parked (MHz) | at least 14 | 26.8 to 27.9 | 27.6 to 28.5 | 7 s / 62 s |
| DM phase margin (deg) | at least 55 | 77.5 to 85.0 | 69.1 to 78.5 | 32 s / 234 s |
| CM phase margin (deg) | at least 45 | 89.0 to 89.8 | 63.0 to 66.0 | |
| start-up settling (us) | at most 10 | 2.66 | 2.63 | 81 s extracted |

The extracted netlist holds each finger as a device (982 transistors and 728 wiring capacitors against about
30 devices in the schematic), so the benches that simulate it run about seven times longer.

Rows not met yet, and parts of the specification not built yet, are listed in `signoff/pending`, which CI
prints. Those include the model, the test-mode sequencer, its flow and the faults that go with them.

## Use

| command | does |
|---|---|
| `make run` | simulates the branch at the typical corner (benches vcg, ifbw, loop, noise, edges, startup) and prints each figure |
| `make test` | the CI command: unit tests of the measurement code, then `signoff run signoff/dolvik.toml` and the pending list |
| `make gmid` | rebuilds the gm/ID tables in design/gmid/tables from ngspice sweeps |
| `make layout` | draws the TIA core into build/layout/tia.gds and redraws docs/tia_layout.png |
| `make drc` | the kit's KLayout DRC deck on the TIA core, one thread; fails on any error |
| `make lvs` | the kit's KLayout LVS deck, the TIA core against a flat CDL generated from cells/ |
| `make noise-inject CORNER=tt` | checks the noise bench's OTA noise gain against a 1 MHz tone injected at the OTA inputs with the LO running (about 11 minutes), recorded in docs/noise-injection.md |

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, gdstk and the
klayout module, KLayout, and `signoff`, the project's sign-off tool. signoff runs each bench at the corners of the specification, holds every figure to
its limit, and ends with one verdict line: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, gm, quad, ota, cmfb, tia, and the branch dolvik |
| benches/ | ngspice decks of the sign-off (vcg, mismatch, ifbw, loop, noise, edges, startup, droop) and their post scripts; benches/block/ holds the block benches and the noise injection |
| measure/ | the measurement code the post scripts use (tone fit, band edge, loop gain, settling, noise grouping and noise gain, switch-gate overlap) |
| design/gmid/ | the gm/ID sweep script and the tables it generated |
| layout/ | the TIA core's layout script, the CDL generator for the kit's LVS deck and the DRC report counter |
| signoff/ | the locked limits, the configurations (the branch, and the drawn TIA core alone) and the pending list |
| design/crossings/, design/injection/ | configurations of the design runs outside CI: the crossings of the supply and temperature ranges, and the noise injection |
| tests/ | unit tests (cases/ holds their inputs) and the planted faults (faults/) |
| docs/ | datasheet, design review table, design failures |
