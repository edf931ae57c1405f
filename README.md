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

First cut, schematic with estimated wire loads, every analog block as transistors. All figures come from the
schematic netlist (no layout exists yet) and were printed by `signoff sim signoff/dolvik.toml BENCH --corner C`;
the CI run (`make test`) prints the same figures at every corner. Noise is an estimate from parked-state
.noise, not a periodic noise analysis.

RESULTS_TABLE

Rows not met yet, and parts of the specification not built yet, are listed in `signoff/pending`, which CI
prints. Those include the model, the test-mode sequencer, its flow, the drawn TIA core and the faults that
go with them.

## Use

| command | does |
|---|---|
| `make run` | simulates the branch at the typical corner (benches vcg, ifbw, loop, noise, startup) and prints each figure |
| `make test` | the CI command: unit tests of the measurement code, then `signoff run signoff/dolvik.toml` and the pending list |
| `make gmid` | rebuilds the gm/ID tables in design/gmid/tables from ngspice sweeps |

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, and `signoff`, the
project's sign-off tool. signoff runs each bench at the corners of the specification, holds every figure to
its limit, and ends with one verdict line: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, gm, quad, ota, cmfb, tia, and the branch dolvik |
| benches/ | ngspice decks of the sign-off (vcg, mismatch, ifbw, loop, noise, startup, droop) and their post scripts; benches/block/ holds the block benches |
| measure/ | the measurement code the post scripts use (tone fit, band edge, loop gain, settling, noise grouping) |
| design/gmid/ | the gm/ID sweep script and the tables it generated |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests (cases/ holds their inputs) and the planted faults (faults/) |
| docs/ | datasheet, design review table, design failures |
