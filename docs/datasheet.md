# Dolvik datasheet

Dolvik is the baseband half of a zero-IF receiver's I/Q pair on IHP SG13G2, for a 1.2 V supply. In each
branch an inverter transconductor (Gm) turns the RF input voltage into current, a passive NMOS quad driven by
its LO switches that current into a transimpedance amplifier (TIA), and the TIA's feedback resistor turns it
into the IF voltage. The voltage conversion gain (VCG) is 6, 12, 18 or 24 dB by a 2-bit code and holds without
trim over 1.08 to 1.32 V and -40 to 105 C: both branches' Gm are biased from one constant-gm reference whose
resistor is the same rppd as the TIA's feedback resistor, so Gm·R_TIA is a ratio of like resistors. The top
cell `dolvik_iq` holds the reference and the I and Q branches on the same RF pins. A test mode parks the
switches and steps the codes, so that a tester without an RF source can predict the RF gain from a 5 MHz
baseband tone.

All figures come from ngspice simulations of the transistor circuit (bias, Gm and quad as schematics with
estimated wire loads, the TIA core from its drawn and extracted layout), unless a row says model. Each names its
run. "CI" is `signoff run signoff/dolvik.toml` as `make test` runs it, at the three sign-off corners: tt
(27 C, 1.2 V), slow_cold (ss, -40 C, 1.08 V, rppd and MIM wcs) and fast_hot (ff, 105 C, 1.32 V, bcs).
"Crossings" is `make crossings` (docs/crossings.md) at ss/105 C/1.08 V (wcs), ss/-40 C/1.08 V (bcs),
ff/105 C/1.08 V and ff/-40 C/1.32 V (bcs). "Mismatch" is 10 fixed-seed samples of the kit's mismatch models at
tt, in CI. No other combination of supply and temperature has been simulated.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| RFP, RFN | in | AC-coupled inside | RF input, differential, shared by I and Q |
| LOIP, LOIN | in | 0 to VDDLOI, complementary | I LO |
| LOQP, LOQN | in | 0 to VDDLOQ, complementary | Q LO, a quarter period after the I LO |
| IFIP, IFIN | out | common mode VCM = VDD/4 | I IF output, differential |
| IFQP, IFQN | out | common mode VCM = VDD/4 | Q IF output, differential |
| G1 | in | CMOS, VDD | 1 adds the switched Gm half (Gm 12.8 mS instead of 3.2 mS a side), both branches |
| G0 | in | CMOS, VDD | 1 sets R_TIA to 2 kOhm, 0 to 1 kOhm, both branches |
| PARK, PSEL | in | CMOS, VDD | PARK = 1 holds the switches: PSEL = 0 straight, 1 crossed |
| VDDI | supply | 1.08 to 1.32 V | the reference and the I branch's core |
| VDDQ | supply | as VDDI | the Q branch's core; tied to VDDI in use, a pin of its own so that each current reads alone |
| VDDLOI, VDDLOQ | supply | as VDDI | each branch's LO buffers and switch drivers only |
| VSS | supply | 0 V | |

## Conditions of every run

| item | value |
|---|---|
| source | 100 Ohm differential (50 Ohm a side) |
| RF and LO | LO 700 MHz, RF 705 MHz (5 MHz IF), 5 mV peak a side |
| LO drive | square wave 0 to VDDLO from 50 Ohm a side, edges 4.2% of the period (60 ps at 700 MHz) |
| IF load | 2 pF a side (cap_cmim, the next stage's sampling input) |
| other branch | Q parked straight as the RF load when I is measured; in the mismatch bench's code-11 run Q converts with its LO in quadrature |
| control pins | from 200 Ohm, 100 ps edges; in test mode from the sequencer through the kit's inverters |

## Gain plan

VCG = (2/pi)·Gm·R_TIA. The branch's gain sits under the plan by the conversion loss of the quad and the IF
pole, and the Gm is sized so that code 11 centres on 24 dB with those losses.

| code G1 G0 | Gm a side (mS) | R_TIA (kOhm) | plan (dB) | VCG at tt (dB) | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| 00 | 3.2 | 1 | 6.2 | 6.86 | 6.08 | 7.14 |
| 01 | 3.2 | 2 | 12.2 | 12.73 | 11.89 | 12.95 |
| 10 | 12.8 | 1 | 18.2 | 18.72 | 17.84 | 18.94 |
| 11 | 12.8 | 2 | 24.2 | 24.53 | 23.61 | 24.67 |

VCG from the vcg bench in CI. The Gm that the model bench measures at tt (gm block alone, 705 MHz) is 3.71 and
14.86 mS a side (docs/records/model.md).

![VCG and test-mode prediction by code](plots/vcg_codes.png)

## Rows

Minimum, typical (tt) and maximum over the three corners in CI, then the crossings and the mismatch samples.
Where a row holds one value per code, the range covers the codes.

| row | limit | min | tt | max | crossings | mismatch | source |
|---|---|---|---|---|---|---|---|
| VCG code 11 (dB) | 22.5 to 25.5 | 23.76 | 24.57 | 24.86 | 23.44 to 24.91 | 24.55 to 24.82 | extracted TIA, CI |
| code steps (dB) | 5.4 to 6.6 | 5.74 | 5.81 to 5.98 | 5.99 | 5.57 to 6.00 | 5.84 to 6.02 | extracted TIA, CI |
| IF -3 dB bandwidth, parked (MHz) | at least 14 | 23.3 | 27.8 to 30.3 | 38.0 | 21.8 to 39.1 | | extracted TIA, CI |
| OTA DM phase margin (deg) | at least 55 | 62.3 | 65.0 to 75.7 | 75.7 | 60.8 to 78.0 | 64.8 to 76.1 | extracted TIA, CI |
| CMFB phase margin (deg) | at least 45 | 74.3 | 91.4 to 114.5 | 114.5 | 71.4 to 94.4 | 88.8 to 114.6 | extracted TIA, CI |
| input noise at 1 MHz, code 11 (nV/rtHz) | at most 5 | 2.88 | 3.00 | 3.17 | 2.40 to 3.90 | | estimate from .noise, CI |
| test-mode prediction error (dB) | -0.8 to 0.8 | -0.28 | 0.09 to 0.37 | 0.65 | -0.58 to 0.77 | 0.07 to 0.39 | extracted TIA, sequencer in the loop (mismatch: parked .ac), CI |
| power, code 11, VDDI: the reference and the I branch (mW) | at most 6.5 at tt | 3.56 | 6.20 | 10.70 | 4.67 to 8.22 | | extracted TIA, CI |
| power, code 11, VDDQ: the Q branch (mW) | | 3.27 | 5.70 | 9.84 | 4.29 to 7.57 | | extracted TIA, CI |
| IF output common mode less VCM, LO running, code 11 (mV) | -10 to 10 | -8.55 | -1.41 | 4.62 | -3.15 to 5.49 | | extracted TIA, CI |
| IF output offset, code 11, LO static (mV) | -10 to 10 | | | | | -0.39 to 0.98 | extracted TIA, CI |
| IF output offset, code 11, LO running (mV) | -10 to 10, and 3 sigma | | | | | -3.90 to 7.18; 3 sigma -9.3 to 12.4 (missed) | extracted TIA, CI |
| I over Q gain, code 11, LO in quadrature (dB) | -0.2 to 0.2 | | | | | -0.11 to 0.02 | extracted TIA, CI |
| I to Q phase, code 11 (deg) | 89 to 91 | | | | | 89.44 to 90.41 | extracted TIA, CI |
| sigma of the parked code-11 gain, 20 samples (dB) | at most 0.15 | | 0.088 | 0.116 (slow_cold) | | | spread bench, CI |
| code 11 over VDD = VDDLO = 1.08 to 1.32 V (dB) | at most 0.2 | | 0.58 (missed) | | | | supply bench, tt, CI |
| model minus transistors, VCG per code (dB) | -0.3 to 0.3 (code 11: -0.5 to 0.5) | -0.15 | -0.11 to -0.02 | -0.01 | | | model, CI |
| IM3, code 00, two 50 mV tones (dBc), stretch | at most -40 | -57.97 | -52.66 | -47.78 | | | model, CI |
| gain droop, 700 MHz to 2.6 GHz LO (dB) | at most 3 | 1.15 | 1.50 | 2.24 | | | extracted TIA, CI |
| switch overlap at LO crossings, 0.7 / 2.6 GHz (ps) | at least 1 | 14.7 | 20.4 / 22.2 | 27.7 | | | extracted TIA, CI |
| switch overlap, VDDLO 10% above / below VDD, 0.7 and 2.6 GHz (ps) | at least 1 | 14.9 | 19.6 to 22.1 | 35.9 | | | extracted TIA, CI |
| RF-only loss per code (dB) | at most 0.3 | 0.26 | 0.29 to 0.60 | 0.74 | up to 1.08 | | extracted TIA, CI; missed, out of reach (docs/records/attempts/) |
| test-only loss per code (dB) | at most 0.3 | 0.03 | 0.09 to 0.28 | 0.63 | up to 1.07 | | extracted TIA, CI; missed, out of reach (docs/records/attempts/) |

Noise is an estimate: ngspice has no periodic noise analysis, so the noise bench runs parked-state .noise with a
noiseless equivalent of the switching quad across the TIA inputs, referred through 2/pi with square-wave
folding. `make noise-inject` checked its noise gain against a tone injected with the LO running (6.06 against
6.03 at tt on the cells before this version's reference and TIA, docs/noise-injection.md). The power row is specified at tt only; the other corners are given for
the supply budget. VDDLO's power in code 11 (droop bench, CI) is 0.84 mW at 700 MHz and 3.18 mW at 2.6 GHz at tt (0.66 and 2.39 at slow_cold, 1.09 and 4.09 at fast_hot).

![Test-mode prediction error](plots/prediction.png)

![IF response](plots/if_response.png)

The bandwidth row is the parked .ac (the ifbw bench). In RF mode, with the LO running, the IF response falls
3 dB at 18.0 MHz in code 11 and above 20 MHz in code 00 at tt, and at 14.4 and 18.0 MHz at slow_cold, against
27.8 and 30.3 MHz (tt) and 23.3 and 25.0 MHz (slow_cold) parked (`make ifresp`, docs/records/ifresp.md:
branch transients at 1, 5, 10, 14 and 20 MHz, schematic bias, gm and quad with the drawn TIA extracted): the
quad's switching adds a resistance at the TIA inputs that raises the TIA's noise gain and lowers its loop
bandwidth. The RF-mode -3 dB point of code 11 at slow_cold lies 0.4 MHz above the 14 MHz that the
specification asks of the parked response; fast_hot and the crossings were not run in RF mode.

![IF response in RF mode](plots/if_response_rf.png)

### Gain against supply, temperature and mismatch

Code 11 at tt over VDD = VDDLO and temperature, and the parked code-11 gain of the 20 mismatch samples of
I and Q at tt and slow_cold (`make curves`, docs/records/curves.md; schematic bias, Gm and quad, extracted TIA).
Code 11 moves 0.57, 0.61 and 0.98 dB from 1.08 to 1.32 V at -40, 27 and 105 C: the supply spread row (0.2 dB)
is not met (docs/failures.md, Gain against the supply). Over the samples the gain's sigma is 0.088 dB at tt and
0.116 dB at slow_cold, and I less Q has a sigma of 0.053 dB: the shared reference moves both branches together.

![Code 11 against supply and temperature](plots/vcg_supply_temp.png)

![Gain over mismatch samples](plots/gain_spread.png)

![OTA loop gains](plots/loop_gain.png)

![Noise estimate](plots/noise.png)

## Start-up and code changes

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| reference current after start-up, one unit (uA) | at least 1 | 20.7 | 13.6 | 31.9 |
| bias and TIA common mode settled after power-up (us) | at most 10 | 1.00 | 1.13 | 0.95 |
| gain within 0.5 dB after power-up, code 11 (us) | at most 10 | 0.20 | 0.38 | 0.50 |
| gain within 0.5 dB after a G1 or G0 edge (us) | at most 2 | 0.88 | 1.30 | 0.60 |

From the startup and codestep benches in CI (extracted TIA). Power-up is a 10 us supply ramp; times count from VDD at 90%.
The startup bench also recovers the branch from a forced dead state with VDD up and from a 1 ms ramp.

![Start-up](plots/startup.png)

## Output

| figure | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| IF output common mode less VCM, LO running, code 11 (mV) | -1.41 | 4.62 | -8.55 | vcg bench, CI |

VCM is VDD/4 from an rhigh divider in the bias block; the OTA's second stage is a true mirror of its loads, so the CMFB only trims. The model bench's DC sweep of the TIA alone
gives its output limit at tt as 0.60 V (code x0) and 0.64 V (code x1) of differential output, with the gain
compressing from about 0.53 V (docs/records/model.md).

## Test mode

The sequencer (rtl/dolvik_seq.sv) runs on the tester's 50 MHz clock. In normal mode it passes G1 and G0 through
with PARK low. In test mode it holds the switches parked with code 00, and a start pulse steps the four codes,
each with PSEL 0 then 1, holding each of the eight steps for a programmed 16-bit count of clock cycles.

| step | code | PSEL |
|---|---|---|
| 0, 1 | 00 | 0, 1 |
| 2, 3 | 01 | 0, 1 |
| 4, 5 | 10 | 0, 1 |
| 6, 7 | 11 | 0, 1 |

The tester applies a 5 MHz tone at RFP and RFN, reads the IF amplitude in each step after the settling time,
and predicts the RF VCG of each code as (2/pi) times the transimpedance gain averaged over the two PSEL states.
A step must be held until the gain has settled to within 0.05 dB, plus the reading time. The codestep bench
gives that settling plus a 0.4 us reading window as 1.68, 2.32 and 1.60 us at tt, slow_cold and fast_hot,
the longest after G1 rises, so each step is held 116 cycles (2.32 us) and a run takes 18.6 us. (Settling to
0.5 dB, 1.30 us at most, is not enough: with 85 cycles the step after G1 rises read 0.30 dB high at
slow_cold.) The vcg bench runs this procedure in CI with the sequencer in the loop (Icarus inside ngspice
through d_cosim, its outputs through bridges with 100 ps edges and the kit's inverters into the pins), and its
prediction error is the test-mode row above. Normal mode passes G1 and G0 one clock later, so the tester clock
must run for a code to reach the pins; PARK is low there. A start during a run, a start held high and a start
with a count of 0 are ignored, and reset parks the branch at once in code 00 without a clock.

The sequencer is routed by the kit's stock OpenROAD flow (`make flow`) with no violations, and meets setup and
hold at the slow and fast corners with a 5% derate: setup slack 13.57 and 14.90 ns, hold slack 0.294 and
0.139 ns (slow, fast). Its testbench checks every output on every cycle against a reference model (0 failures)
and its reset test finds no unknown output after reset (`make logic`).

## Model

model/dolvik_bb.va is a baseband-equivalent Verilog-A model (OpenVAF): per code, i = (2/pi)·eta·(g1·v + g3·v^3)
into R_F ∥ C_F, the OTA's second pole and a soft output limit. The model bench takes g1 and g3 from the Gm
block, R_F, C_F and the limit from the TIA block and eta from the quad switching at 700 MHz, all at the corner
being run, and compares the model with one transistor code-11 transient at that corner. `make model-records`
runs IM3 against tone level and an output spectrum on the model (docs/records/model.md). The quad's eta is
taken at a 5 MHz IF in code 11 and a 10 MHz IF in code 00, with the real TIA as its load; codes 01 and 10
take the eta of the code with the same Gm, which reads up to 0.27 dB low against their own (docs/failures.md).
No row holds the model in codes 01 and 10.

| corner | model (dB) | transistors (dB) | model minus transistors (dB) | IM3, code 00 (dBc) |
|---|---|---|---|---|
| tt | 24.48 | 24.53 | -0.05 | -52.2 |
| slow_cold | 23.49 | 23.61 | -0.12 | -48.0 |
| fast_hot | 24.65 | 24.67 | -0.02 | -56.9 |

![Model against transistors](plots/model.png)

![IM3 on the model against tone level](records/model_im3.png)

## Layout

The TIA core is drawn (layout/tia.py) in 350 x 474 um and passes the kit's DRC and LVS decks; the branch
benches simulate its extracted netlist. The sequencer is placed and routed by the stock flow in 114 x 114 um.

![TIA core layout](tia_layout.png)

![Sequencer layout](seq_layout.png)

The plots are drawn by design/datasheet/plots.py (`make plots`) from the records of a CI run.
