# OTA noise gain with the LO running

The noise row is an estimate from parked-state .noise. With the LO running, the TIA inputs see the quad's
switching admittance (the Gm's r_o, the C_RF swapped at every LO edge and the switch overlap) rather than the
parked path through Cc, so the noise bench runs its IF-side .noise with a noiseless equivalent of that
admittance across the TIA inputs. This record checks the noise gain that the equivalent gives against a
transient with the LO running.

The injection bench (benches/block/noise_inject.sp) simulates the branch with the Q branch on its input and
2 pF IF loads, code 11, LO at 700 MHz with 60 ps edges, no RF signal. Its copy of the TIA, written from
cells/tia.sp by benches/block/inject_copy.py, has a 1 mV differential 1 MHz tone in series with the OTA inputs,
standing for the OTA's input noise. The noise gain is the 1 MHz output over the injected tone, each taken by a
Fourier integral over one period after 200 ns of settling. The estimate is the noise bench's closed-loop gain
from the OTA input to the output, A/(1 + A·beta), from a probe run at 1 MHz with the equivalent in place.

## Result

Command: `make noise-inject CORNER=tt` (and `CORNER=fast_hot`), which runs `signoff sim design/injection/injection.toml noise
noise_inject -j 1 --corner tt` and compares the two gains (11 minutes of one core, 9.6 of them the injection
transient). Schematic netlist, final OTA and quad sizes.

| corner | parked noise gain | estimate, switching equivalent | injected, LO running | difference |
|---|---|---|---|---|
| tt | 1.724 | 6.031 | 6.063 | +0.5% |
| fast_hot | 1.547 | 6.601 | 6.841 | +3.6% |

The equivalent used at tt was the switching admittance of the quad, 0.381 kOhm a side, less the parked one
(4.03 kOhm a side at 1 MHz): 842 Ohm differential with -153 uS of susceptance (an inductor in the bench). At
fast_hot the quad showed 0.304 kOhm a side and the equivalent was 640 Ohm with -179 uS. The
comparison fails the make target if the two gains differ by more than 10%.
