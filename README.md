# Dolvik

Dolvik is the baseband half of a zero-IF receiver's I/Q pair on IHP SG13G2 (sg13_lv devices, 1.2 V): in each
of the I and Q branches an inverter transconductor, a passive NMOS switching quad and a transimpedance
amplifier with switched feedback, both branches biased from one constant-gm reference. Its voltage conversion
gain is 6, 12, 18 or 24 dB by a 2-bit code, and it holds without trim over 1.08 to 1.32 V and -40 to 105 C,
because the Gm is biased from the reference whose resistor is the same rppd unit as the TIA's feedback
resistor: Gm tracks 1/R_B, so Gm·R_TIA is a ratio of like resistors. The top cell is `dolvik_iq`
(cells/dolvik_iq.sp); each branch is `dolvik_core` (cells/dolvik.sp).

```
                         VDDI                         VDDLOI       VDDI
                          |                             |            |
RFP ──┬──────────────► [gm] ══ Cc ══► [quad] ═════════════► [tia: ota + cmfb + R_F/C_F + C_IN] ══► IFIP IFIN
RFN ──┤                 ▲ G1           ▲ LOIP LOIN PARK PSEL   ▲ G0
      │                 │ VBP VPG                              │ VBP VBN VCM
      │   [bias: constant-gm on rppd R_B, eight units, cascoded mirrors, start-up, VPG replica, VCM = VDD/4]
      │                 │ VBP VPG                              │ VBP VBN VCM
      └──────────────► [gm] ══ Cc ══► [quad] ═════════════► [tia] ═══════════════════════════════════► IFQP IFQN
                          |            ▲ LOQP LOQN PARK PSEL    ▲ G0
                         VDDQ          VDDLOQ

tester clock, start, hold count ──► [dolvik_seq: test-mode sequencer, rtl/] ──► G1 G0 PARK PSEL in test mode
```

## Results

All analog blocks are transistors. The TIA core is drawn (layout/tia.py) and simulated from its extracted
netlist (Magic, wiring capacitance, fingers merged); bias, Gm and quad are the schematic with estimated wire
loads. The three corners below are the sign-off corners, printed by `signoff run signoff/dolvik.toml` in CI
(`make test`). The four crossings (ss/105 C/1.08 V with rppd and MIM wcs, ss/-40 C/1.08 V with bcs,
ff/105 C/1.08 V, ff/-40 C/1.32 V) were run once with `make crossings` and are in docs/crossings.md; the
mismatch rows are 10 fixed-seed samples at tt. No other combination of supply and temperature has been run.
Noise is an estimate from parked-state .noise with a noiseless equivalent of the switching quad at the TIA
inputs, not a periodic noise analysis; `make noise-inject` checks its noise gain against a transient with the
LO running (docs/noise-injection.md). The two model rows come from the baseband Verilog-A model
(model/dolvik_bb.va), whose parameters the model bench takes from runs of the Gm, TIA and quad blocks at the
same corner and compares with a transistor transient in each code. Every bench instantiates the I/Q pair
(`dolvik_iq`): a bench that measures the I branch parks Q as the RF load, and the mismatch bench's code-11
transient runs Q with its LO in quadrature to read the I/Q balance. `signoff` (the project's sign-off tool,
installed on this machine) prints every row; only its last line SIGNOFF PASS is a sign-off.

| row | limit | tt | slow_cold | fast_hot | crossings |
|---|---|---|---|---|---|
| VCG code 11 (dB) | 22.5 to 25.5 | 24.57 | 23.76 | 24.86 | 23.44 to 24.91 |
| VCG code 11, 10 mismatch samples at tt (dB) | 22.5 to 25.5 | 24.55 to 24.82 | | | |
| code steps (dB) | 5.4 to 6.6 | 5.81 to 5.98 | 5.74 to 5.99 | 5.80 to 5.90 | 5.57 to 6.00 |
| code steps, 10 mismatch samples (dB) | 5.4 to 6.6 | 5.84 to 6.02 | | | |
| IF -3 dB bandwidth, parked (MHz) | at least 14 | 27.8 to 30.3 | 23.3 to 25.0 | 33.6 to 38.0 | 21.8 to 39.1 |
| DM phase margin (deg) | at least 55 | 65.0 to 75.7 | 66.3 to 75.7 | 62.3 to 74.7 | 60.8 to 78.0 |
| DM phase margin, 10 mismatch samples (deg) | at least 55 | 64.8 to 76.1 | | | |
| CM phase margin (deg) | at least 45 | 91.4 to 114.5 | 101.7 to 112.3 | 74.3 to 78.8 | 71.4 to 94.4 |
| CM phase margin, 10 mismatch samples (deg) | at least 45 | 88.8 to 114.6 | | | |
| input noise at 1 MHz, code 11, estimate (nV/rtHz) | at most 5 | 3.00 | 2.88 | 3.17 | 2.40 to 3.90 |
| test-mode prediction error, sequencer in the loop (dB) | -0.8 to 0.8 | 0.09 to 0.37 | 0.33 to 0.65 | -0.28 to 0.22 | -0.58 to 0.77 |
| test-mode prediction error, 10 mismatch samples, parked .ac (dB) | -0.8 to 0.8 | 0.07 to 0.39 | | | |
| IF output offset, code 11, LO static, 10 mismatch samples (mV) | -10 to 10 | -0.39 to 0.98 | | | |
| power, code 11, VDDI: reference and I branch (mW) | at most 6.5 | 6.20 | | | |
| RF-only loss, per code (dB) | at most 0.3 | 0.29 to 0.60 | 0.37 to 0.74 | 0.26 to 0.59 | up to 1.08 (missed, out of reach) |
| test-only loss, per code (dB) | at most 0.3 | 0.09 to 0.28 | 0.03 to 0.08 | 0.18 to 0.63 | up to 1.07 (missed, out of reach) |
| IF output offset with the LO running, code 11, 10 mismatch samples (mV) | -10 to 10, and 3 sigma | -3.90 to 7.18; 3 sigma -9.3 to 12.4 (missed) | | | |
| I over Q gain, code 11, Q LO in quadrature, 10 mismatch samples (dB) | -0.2 to 0.2 | -0.11 to 0.02 | | | |
| I to Q phase, same runs (deg) | 89 to 91 | 89.44 to 90.41 | | | |
| IF output common mode less VCM, LO running, code 11 (mV) | -10 to 10 | -1.41 | 4.62 | -8.55 | -3.15 to 5.49 |
| sigma of the parked code-11 gain, 20 mismatch samples (dB) | at most 0.15 | 0.088 | 0.116 | | |
| code 11, largest less smallest over VDD = VDDLO = 1.08, 1.2, 1.32 V (dB) | at most 0.2 | 0.58 (missed) | | | |
| reference cascode and mirror margins at 1.08 V (mV) | at least 0 | -63 and -55 (missed) | -70 and -78 (missed) | -70 and -59 (missed) | |
| gain droop 700 MHz to 2.6 GHz LO (dB) | at most 3 | 1.50 | 2.24 | 1.15 | |
| switch-gate overlap at LO crossings, 0.7 and 2.6 GHz (ps) | at least 1 | 20.4, 22.2 | 23.3, 27.7 | 14.7, 17.8 | |
| switch-gate overlap, VDDLO 10% above or below VDD (ps) | at least 1 | 19.6 to 22.1 | 17.7 to 35.9 | 14.9 to 17.9 | |
| both switch gates off after a PARK or PSEL edge (ps) | 0 | 0 | 0 | 0 | |
| reference current after start-up, one unit (uA) | at least 1 | 20.7 | 13.6 | 31.9 | 17.8 to 30.4 |
| start-up settling, bias and TIA CM (us) | at most 10 | 1.00 | 1.13 | 0.95 | 1.15 or less |
| Gm start-up, gain within 0.5 dB (us) | at most 10 | 0.20 | 0.38 | 0.50 | 1.6 or less |
| code change, gain within 0.5 dB (us) | at most 2 | 0.88 | 1.30 | 0.60 | |
| model minus transistors, VCG code 11 (dB) | -0.5 to 0.5 | -0.11 | -0.15 | -0.10 | |
| model minus transistors, VCG per code (dB) | -0.3 to 0.3 | -0.11 to -0.02 | -0.15 to -0.01 | -0.10 to -0.02 | |
| IM3, code 00, two 50 mV tones, model, stretch (dBc) | at most -40 | -52.7 | -47.8 | -58.0 | |

Every figure above is from the clean-clone CI run of this version (`bash .ci/run`, `signoff run
signoff/dolvik.toml`), except the crossings (`make crossings`, docs/crossings.md). The supply figure is tt only:
code 11 reads 24.18 / 24.57 / 24.76 dB at 1.08 / 1.2 / 1.32 V (supply bench), and `make curves`
(docs/records/curves.md) gives 0.57 dB at -40 C and 0.98 dB at 105 C.

The test-mode sequencer has rows of its own, with no corner (an RTL simulation and the stock flow's own slow
and fast corners):

| row | limit | result |
|---|---|---|
| sequencer testbench, failed checks | 0 | 0 |
| outputs unknown after reset | 0 | 0 |
| routing violations after the stock OpenROAD flow | 0 | 0 |
| setup slack, slow and fast, 5% derate (ns) | at least 0 | 13.57 and 14.90 |
| hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.294 and 0.139 |

Each range holds one value per code (or per start-up case or edge). The crossings column comes from
`make crossings`, with the same extracted TIA and the same deck settings as CI, run before the sequencer drove
the test mode (in CI that moved the prediction error by at most 0.01 dB at tt). Two crossings are also rows of
CI, on a sign-off corner moved by signoff's `at`: the prediction error at ss/105 C/1.08 V (0.11 to 0.61 dB) and
the steps at ff/105 C/1.08 V (5.60 to 5.88 dB). In the vcg bench the test mode runs
rtl/dolvik_seq.sv in Icarus inside ngspice (d_cosim), its outputs through bridges with 100 ps edges and the
kit's inverters into G1, G0, PARK and PSEL; each of the eight steps is held 116 cycles of the 50 MHz tester
clock (2.32 us). The RF transients and the parked .ac keep static code levels; the mismatch bench and the
crossing bench (the two `at` rows) read the eight test-mode gains from parked .ac runs in place of the
sequencer's transient. At a 2.6 GHz LO the branch
stops converting at slow_cold since the quad's LO complements were slowed for overlap at 700 MHz; this stretch
row gates nothing and is open in docs/failures.md.
The TIA core's own configuration (signoff/tia.toml) passes the kit's DRC, LVS and its loop row at the three
corners.

![TIA core layout](docs/tia_layout.png)

The TIA core (OTA, CMFB, R_F and C_F legs with their switches, keepers, C_IN and the G0 inverter) is drawn on
the kit's PCells in 350 x 474 um, of which the MIM capacitors take the upper half. The input pair and the CMFB
error pair are common-centroid (ABBA) with dummies, the second stage and the first-stage loads are
interdigitated, the R_F units alternate between the two sides between dummies, C_F and C_IN are
common-centroid arrays of equal units, and every transistor group sits in its own tap ring. Magic extracts
every finger as a device, so the branch benches simulate that netlist with each transistor's fingers merged
into one device (layout/merge_fingers.py) and all of its wiring capacitance.

The clean-clone CI run of this version (`bash .ci/run`, 8 cores) took 75 min 48 s and 511.3 CPU minutes: over
both the 30 minutes and the 170 CPU minutes aimed at (the run before it, with the old step settings on another machine of the
same kind, took 44 min 38 s and 292.2; this run did no more work, two sequencer transients fewer and
cheaper steps, so the machine is the likely difference; the two were not run side by side). On a 2-core machine that is over the 120 minutes that CI allows. The spec check
took 3573 s; the ten mismatch samples (four 700 MHz transients each, code 11 with the Q LO running), the vcg
bench at three corners, the model bench (four transistor codes and four quad runs a corner, and again under
its planted fault), the two `at` crossings and the droop, supply and edges transients are nearly all of it.
This version runs the branch transients at reltol 2e-3 and trtol 20 (11 to 19% less CPU a transient, gains
within +0.001 to +0.032 dB), the two `at` crossings on a bench that reads the test-mode gains from parked
.ac runs, and the edges bench at reltol 1e-3; longer steps were tried and not taken, since 30 ps put a gain
0.04 dB off a gear run at 10 ps (docs/failures.md, CI cost). Open, in signoff/pending.

The rows of the project below the loss rows came with this version's changes: one reference for I and Q
(eight units, its VPG replica at four so that a rising G1 of both branches settles as one did), the I/Q
balance and the running offset from the mismatch bench's code-11 transient with Q in quadrature (the .op
offset row, LO static, stays beside it), the common mode from the vcg bench (an OTA whose second stage is a
true mirror of wider loads), the gain spread from the spread bench (a parked .ac, seconds a sample, at tt and
slow_cold), the supply spread from the supply bench (three code-11 transients at tt) with the reference's
saturation margins at 1.08 V, the LO path from 0.7 to 2.6 GHz (a skewed two-stage gate and driver: the droop
now gates, with the switch overlap at 2.6 GHz and with VDDLO 10% from VDD) and the model in every code. The
supply spread is open: a fully cascoded reference took it to 0.42 dB but ngspice could not find its operating
point reliably, and a Gm at L=0.5 on that reference to 0.24 dB at the cost of the gain spread; docs/failures.md
(Gain against the supply; Gm against the supply) gives each attempt.

Rows not met yet are listed in `signoff/pending`, which CI prints. The RF-only and test-only loss rows are
missed and marked out of reach in signoff/dolvik.toml: seven attempts, each a patch run on a copy of the
project by `make attempts`, are recorded in docs/records/attempts/, and docs/failures.md (Loss split) gives
the analysis. With no Cc plate at all the RF-only loss is still 0.34 dB at tt, and the one Cc that meets the
test-only loss (140 pF) puts the test-mode prediction error at 1.18 dB at slow_cold, past its row. The
design aims missed at the crossings are listed too. Every part of the specification is built: the branch,
the drawn TIA core, the test-mode sequencer with its testbenches and its OpenROAD flow, the sequencer in the
loop of the vcg bench, the baseband model and the datasheet (docs/datasheet.md).

## Use

| command | does |
|---|---|
| `make run` | simulates the branch at the typical corner alone, benches vcg, ifbw, loop, noise, edges, startup, codestep, model, logic and flow side by side on the cores (`JOBS=N` to change), on a copy of the configuration without the rows that move a corner (design/typical/config.py); prints each bench's figures as it ends and then the table of rows (build/run/spec/table.md) |
| `make test` | the CI command: unit tests, the TIA core's DRC and LVS, then `signoff run` on signoff/dolvik.toml and signoff/tia.toml, and the pending list |
| `make extracted` | extracts the drawn TIA with signoff and merges each transistor's fingers (build/extracted/tia_merged.spice) |
| `make crossings` | runs vcg, ifbw, loop, noise and startup at the four crossings side by side and writes docs/crossings.md |
| `make plots` | redraws the datasheet plots in docs/plots/ from the records of the last `make test` (needs matplotlib) |
| `make records` | runs the vcg bench with and without 0.2 pF more on each Gm output and writes docs/records/crf.md |
| `make attempts` | runs each design attempt at the loss rows (design/attempts/, a patch each) on a copy of the project beside the design as it is, about 45 minutes on 8 cores, and writes docs/records/attempts/ |
| `make logic` | builds and runs the sequencer's self-checking Icarus testbench and its reset test |
| `make flow` | runs the kit's stock OpenROAD flow on the sequencer into build/flow and prints violations and slack at the slow and fast corners (`make flow-picture` also redraws docs/seq_layout.png) |
| `make model` | compiles the baseband Verilog-A model with OpenVAF into build/model/ |
| `make model-records` | runs the model bench at tt, then IM3 against tone level and an output spectrum on the model, into docs/records/model.md |
| `make gmid` | rebuilds the gm/ID tables in design/gmid/tables from ngspice sweeps |
| `make layout` | draws the TIA core into build/layout/tia.gds and redraws docs/tia_layout.png |
| `make drc` | the kit's KLayout DRC deck on the TIA core, one thread; fails on any error |
| `make lvs` | the kit's KLayout LVS deck, the TIA core against a flat CDL generated from cells/ |
| `make noise-inject CORNER=tt` | checks the noise bench's OTA noise gain against a 1 MHz tone injected at the OTA inputs with the LO running (about 11 minutes), recorded in docs/noise-injection.md |
| `make offset-trace` | traces the IF offset with the LO running over the mismatch bench's ten samples at tt: the OTA's own offset, the running quad's DC noise gain, the quad's and the RF pins' parts, the OTA's offset by device group and one mend attempt (design/offset/, about two and a half hours on two cores), into docs/records/offset-trace.md |

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, gdstk and the
klayout module, KLayout, and `signoff`, the project's sign-off tool. signoff runs each bench at the corners of the specification, holds every figure to
its limit, and ends with one verdict line: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, gm, quad, ota, cmfb, tia, and the branch dolvik |
| benches/ | ngspice decks of the sign-off (vcg, mismatch, spread, supply, ifbw, loop, loop_mismatch, noise, edges, startup, codestep, droop) and their post scripts; benches/harness/ holds what the branch decks share, the test-mode drive through the sequencer among them; benches/model/ holds the model bench and its block runs; benches/block/ holds the block benches and the noise injection |
| rtl/, tb/ | the test-mode sequencer in SystemVerilog, its self-checking Icarus testbench, its reset test and their runner |
| flow/ | the script and settings that run the kit's stock OpenROAD flow on the sequencer |
| model/ | the baseband-equivalent Verilog-A model for OpenVAF |
| measure/ | the measurement code the post scripts use (tone fit, band edge, loop gain, settling, noise grouping and noise gain, switch-gate overlap, the model's parameters) |
| design/gmid/ | the gm/ID sweep script and the tables it generated |
| layout/ | the TIA core's layout script, the CDL generator for the kit's LVS deck, the DRC report counter and the finger merge |
| signoff/ | the locked limits, the configurations (the branch, and the drawn TIA core alone) and the pending list |
| design/crossings/, design/injection/, design/records/, design/attempts/, design/offset/, design/typical/ | the design runs outside CI: the crossings of the supply and temperature ranges, the noise injection, the C_RF record, the attempts at the loss rows, the running offset's trace, and the typical-corner copy of the configuration that `make run` simulates |
| tests/ | unit tests (cases/ holds their inputs) and the planted faults (faults/) |
| docs/ | datasheet and its plots (plots/, drawn by design/datasheet/plots.py), design review table, design failures, crossings and records |
