# IF offset with the LO running, traced sample by sample

Schematic of bias, Gm and quad with the drawn TIA core extracted (fingers merged), at tt, over the ten fixed-seed mismatch samples of the mismatch bench: sample k here is that bench's sample k. Every run is `signoff sim design/offset/offset.toml BENCH --corner tt --samples 10 -j 2` (make offset-trace), whose decks lay out the mismatch bench's own netlist in its order, so that each kit device draws the same mismatch; what the diagnosis adds is ideal and draws nothing (design/offset/runs.py). The transients are the mismatch bench's code-11 run: 230 ns, the offset read as its figure offset11_mv (the mean differential output over the last 200 ns, the IF and LO tones fitted out), the Q LO in quadrature, RF 5 mV a side from 50 Ohm.

Runs:

- op: .op in code 11, parked, LO static, RF at zero, in the mismatch bench's netlist order; again with 2 mV (an ideal source, diagnostic only) in series with the I OTA's P input. The move over the step is the parked DC noise gain, and the OTA's own input offset is the offset over that gain.
- op, loop_mismatch order: the same .op in the loop_mismatch bench's netlist (design/offset/op_loop.sp), which gives the CI row if_offset_mismatch.
- base: the mismatch bench's code-11 transient as it is.
- vos: base with the 2 mV series step at the OTA input: the running DC noise gain is the offset's move over the step.
- held: base with the RF source at zero and the RF pins held by 1 Ohm to ground (ideal, diagnostic): no LO leakage and no RF reach the Gm, which keeps its output impedance. What is left beyond the OTA's share is the quad's own: charge injection, clock feedthrough and the gate drive's mismatch.
- op, GROUP: the .op with one device group of the I OTA four times as wide and as long (the same random deviates at a quarter of the mismatch, the same currents); the offset's move is 3/4 of that group's share of the OTA's input offset.

## Which mismatch sample is which

The CI rows read the .op offset -0.39 to 0.98 mV (loop_mismatch) and the running offset -4.06 to 7.34 mV, mean 1.5 mV, sigma 3.7 mV (mismatch). The two benches do not lay out their devices in the same order: loop_mismatch includes the IF load capacitors (benches/harness/branches.sp) before the pair and instantiates the pair's core, the mismatch bench the pair first. Each kit device draws its mismatch in netlist order, so the same seed gives other devices other draws, and loop_mismatch's sample k is not the mismatch bench's sample k: its .op offset cannot be set beside the running offset sample by sample. The .op in the mismatch bench's own order can.

| sample | .op, loop_mismatch order (mV) | .op, mismatch order (mV) | running (mV) |
|---|---|---|---|
| 1 | -0.05 | +1.30 | +7.34 |
| 2 | +0.15 | +0.17 | +2.18 |
| 3 | +0.59 | -0.42 | -1.48 |
| 4 | -0.13 | +0.05 | +1.96 |
| 5 | -0.27 | +0.36 | +1.30 |
| 6 | +0.28 | +0.61 | +3.13 |
| 7 | +0.25 | -0.68 | -4.06 |
| 8 | +0.30 | -0.41 | -2.84 |
| 9 | -0.39 | +1.16 | +6.76 |
| 10 | +0.98 | +0.15 | +1.07 |
| mean | 0.17 | 0.23 | 1.54 |
| sigma | 0.41 | 0.66 | 3.71 |

## Per sample

Offsets in mV at the IF output, differential, code 11. OTA input offset: referred to the series source at the P input. Noise gain: the running DC noise gain from that source to the output. OTA's share: the two multiplied. Quad: held less the OTA's share (charge injection, feedthrough, gate drive, and the OTA under the LO-rate ripple). Pins: running less held (LO leakage self-mixed in the Gm, and the RF tone). Drift: the slope of a line fitted with the mean and the tones across the 200 ns window, times the window; over one IF period it also takes the IF tone's settling (see the long run). LO at the pins: the 700 MHz amplitude at RFP-RFN and at their mean, base run.

| sample | running | .op | OTA input offset | noise gain, running | noise gain, parked | OTA's share | held | quad | pins | drift | LO at pins, DM | LO at pins, CM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +7.34 | +1.30 | +1.310 | 6.222 | 0.996 | +8.15 | +6.93 | -1.23 | +0.41 | +3.28 | 0.03 | 0.00 |
| 2 | +2.18 | +0.17 | +0.167 | 6.223 | 0.996 | +1.04 | +2.20 | +1.16 | -0.02 | +3.24 | 0.02 | 0.00 |
| 3 | -1.48 | -0.42 | -0.426 | 6.254 | 0.996 | -2.67 | -1.10 | +1.56 | -0.37 | +3.18 | 0.01 | 0.00 |
| 4 | +1.96 | +0.05 | +0.050 | 6.221 | 0.996 | +0.31 | +1.93 | +1.62 | +0.03 | +3.31 | 0.02 | 0.00 |
| 5 | +1.30 | +0.36 | +0.362 | 6.259 | 0.996 | +2.27 | +1.60 | -0.67 | -0.30 | +3.30 | 0.01 | 0.00 |
| 6 | +3.13 | +0.61 | +0.610 | 6.278 | 0.996 | +3.83 | +3.23 | -0.60 | -0.11 | +3.28 | 0.01 | 0.00 |
| 7 | -4.06 | -0.68 | -0.678 | 6.286 | 0.996 | -4.26 | -3.37 | +0.90 | -0.69 | +3.21 | 0.02 | 0.00 |
| 8 | -2.84 | -0.41 | -0.414 | 6.270 | 0.996 | -2.60 | -2.36 | +0.24 | -0.49 | +3.12 | 0.01 | 0.00 |
| 9 | +6.76 | +1.16 | +1.167 | 6.204 | 0.996 | +7.24 | +6.59 | -0.65 | +0.17 | +3.18 | 0.02 | 0.00 |
| 10 | +1.07 | +0.15 | +0.148 | 6.293 | 0.996 | +0.93 | +1.56 | +0.62 | -0.49 | +3.23 | 0.01 | 0.00 |
| mean | 1.536 | 0.229 | 0.230 | 6.251 | 0.996 | 1.424 | 1.721 | 0.297 | -0.185 | 3.233 | 0.015 | 0.001 |
| sigma | 3.711 | 0.657 | 0.660 | 0.031 | 0.000 | 4.116 | 3.398 | 1.028 | 0.341 | 0.062 | 0.006 | 0.001 |

## Shares of the spread

- running offset: mean +1.54 mV, sigma 3.71 mV, mean +/- 3 sigma -9.6 to +12.7 mV (limit +/- 10 mV); the CI run read -4.06 to 7.34 mV, mean 1.5 mV, sigma 3.7 mV.
- OTA's share (OTA input offset times the running noise gain): sigma 4.12 mV; it carries 94% of the running offset's variance across the samples.
- everything else (running less the OTA's share): mean +0.11 mV, sigma 0.93 mV; of it the quad's own part has sigma 1.03 mV and the pins' part sigma 0.34 mV.
- the running offset against the OTA input offset, a line through the samples: 5.49 mV per mV (the series step's noise gain is 6.25), +0.27 mV at zero. The quad's part against the OTA's share: -0.19 mV per mV. A part of what the held run leaves beside the OTA's share falls as that share rises, so it is not independent of the OTA's devices (the OTA's offset under the LO-rate ripple at its inputs is not its static offset).
- running DC noise gain 6.25 (sigma 0.031) against 0.996 parked: the .op with the LO static sees the OTA's offset once, the running branch about that many times.

## The OTA's input offset by device group

Shares in mV of the OTA's input offset (referred to the P input, as above), from the .op with the group four times as wide and as long; rest: the offset less the groups' sum (resistors, capacitors, what is not linear).

| sample | OTA input offset | input pair | first-stage loads | second-stage NMOS | tail and second-stage PMOS | CMFB and CM control | rest |
|---|---|---|---|---|---|---|---|
| 1 | +1.310 | +0.006 | +1.185 | +0.129 | -0.044 | +0.031 | +0.004 |
| 2 | +0.167 | +0.247 | -0.147 | +0.051 | -0.030 | +0.036 | +0.009 |
| 3 | -0.426 | -0.587 | +0.040 | +0.022 | +0.020 | +0.035 | +0.043 |
| 4 | +0.050 | +0.141 | -0.241 | +0.125 | +0.005 | +0.082 | -0.063 |
| 5 | +0.362 | -0.103 | +0.456 | -0.099 | +0.053 | -0.027 | +0.082 |
| 6 | +0.610 | -0.305 | +0.745 | +0.033 | -0.002 | +0.036 | +0.104 |
| 7 | -0.678 | +0.192 | -0.880 | +0.027 | -0.021 | +0.026 | -0.023 |
| 8 | -0.414 | -0.038 | -0.268 | -0.022 | -0.022 | -0.024 | -0.041 |
| 9 | +1.167 | +0.218 | +0.875 | +0.035 | +0.004 | +0.014 | +0.021 |
| 10 | +0.148 | +0.252 | -0.015 | -0.065 | +0.006 | -0.043 | +0.012 |
| mean | 0.230 | 0.002 | 0.175 | 0.024 | -0.003 | 0.017 | 0.015 |
| sigma | 0.660 | 0.275 | 0.628 | 0.072 | 0.028 | 0.038 | 0.052 |

Largest by sigma: first-stage loads 0.628 mV, input pair 0.275 mV, second-stage NMOS 0.072 mV, CMFB and CM control 0.038 mV, tail and second-stage PMOS 0.028 mV.

## Settling past the bench's window

The base run carried on to 630 ns: the bench's figure over each 200 ns window from 30 ns on, and the drift (slope times window) in the first and the last. Windows in mV. Run: design/offset/runs.py long as signoff runs the offset_long bench, on sample 1's header and cells (make offset-trace runs samples 1 and 2 by `signoff sim ... offset_long --samples 2`). The line fitted over one IF period cannot be told from the IF tone's own settling: the windows after the bench's show how far the mean really moves.

| sample | bench (30-230 ns) | 230-430 ns | 430-630 ns | drift, 30-230 ns | drift, 430-630 ns |
|---|---|---|---|---|---|
| 1 | +7.34 | +7.63 | +7.63 | +3.28 | -0.16 |

## Mend attempt: first-stage loads sized for offset

loads2 (design/offset/runs.py ATTEMPTS): in the extracted TIA's netlist the OTA's first-stage loads and the second-stage NMOS that mirror them twice as long and twice as wide (64/1 to 128/2 um and 160/1 to 320/2 um), the same W/L and currents; both branches' TIAs. The same random deviates at half the mismatch for those devices. Not in the cells: the drawn core would change with it. Predicted running offset: the attempt's OTA input offset times the as-built running noise gain, plus the as-built rest (quad and pins). Runs: offset_op_loads2 (10 samples), offset_base_loads2 (`--samples 2`), offset_noise_loads2 (tt, no mismatch), all `signoff sim design/offset/offset.toml`.

| sample | OTA input offset, as built | OTA input offset, attempt | running, as built | running, attempt, predicted | running, attempt, simulated |
|---|---|---|---|---|---|
| 1 | +1.310 | +0.725 | +7.34 | +3.70 | +3.60 |
| 2 | +0.167 | +0.210 | +2.18 | +2.45 | +2.38 |
| 3 | -0.426 | -0.481 | -1.48 | -1.82 | not run |
| 4 | +0.050 | +0.095 | +1.96 | +2.24 | not run |
| 5 | +0.362 | +0.152 | +1.30 | -0.02 | not run |
| 6 | +0.610 | +0.218 | +3.13 | +0.67 | not run |
| 7 | -0.678 | -0.272 | -4.06 | -1.50 | not run |
| 8 | -0.414 | -0.248 | -2.84 | -1.80 | not run |
| 9 | +1.167 | +0.730 | +6.76 | +4.05 | not run |
| 10 | +0.148 | +0.186 | +1.07 | +1.31 | not run |
| mean | 0.230 | 0.132 | 1.536 | 0.927 |  |
| sigma | 0.660 | 0.396 | 3.711 | 2.199 |  |

Running offset, mean +/- 3 sigma: as built -9.6 to +12.7 mV, attempt predicted -5.7 to +7.5 mV (limit +/- 10 mV).
On the 2 samples simulated, the attempt's running offset differs from the prediction by -0.10 to -0.07 mV.
VCG code 11 in those runs (the same samples): attempt 24.699, 24.624 dB against 24.608, 24.533 dB as built.
VDDI power in code 11 in those runs: 6.09 to 6.17 mW (the I branch and the reference); the base runs of the first samples did not save the supply current, so the same samples as built are not beside them here (CI's nominal tt figure: 6.20 mW; the long run of sample 1 as built reads the same 6.172 mW).

- loop margins on the attempt: not run. The loop_mismatch deck run by a command bench here lost its differential runs (ngspice refused the deck's `if $side < 0`), and there was no time to mend that; the L=2 loads and second stage add gate capacitance at the first-stage outputs, which lowers the second pole, so the margin is the attempt's open risk.
- noise bench at tt, attempt: 2.95 nV/rtHz at 1 MHz in code 11 (TIA side 1.62, Gm side 2.46).
- noise as drawn: 3.00 nV/rtHz at tt (CI, noise bench; README).

## Conclusion

The sample-to-sample spread of the running offset is carried by the OTA's own input offset times the running DC noise gain: that share explains 94% of its variance, and what the quad's switches (sigma 1.03 mV) and the RF pins (sigma 0.34 mV) add is the rest. The .op row with the LO static sees the same OTA offset with a noise gain of 1.00 where the running quad gives 6.3. It appeared not to follow the running offset's sign because the loop_mismatch bench's sample k is another draw than the mismatch bench's sample k; in the mismatch bench's own order the .op offset has the running offset's sign in 10 of 10 samples.
