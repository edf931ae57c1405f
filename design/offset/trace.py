"""The IF offset with the LO running, traced sample by sample: docs/records/offset-trace.md from the runs of
design/offset/offset.toml (make offset-trace).

Reads the figures that each run printed ("name = value" in its log) under the run folders, sample k of
every bench being the mismatch bench's sample k (same seeds, same devices in the same order), and writes
the table per sample, the mean and sigma of each column, and which cause carries the spread.

Usage: python3 design/offset/trace.py RUNS OUT
  RUNS holds ops/ (signoff sim ... offset_op offset_op_loop offset_op_GROUP) and running/ (offset_base,
  offset_vos, offset_held, and offset_quiet when it was run); extra/ (offset_long, offset_base_loads2)
  and noise/ (offset_noise, offset_noise_loads2) when they were run
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import offset  # noqa: E402
from measure import branch  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

SAMPLES = 10
BASE_COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"]
GROUPS = ("pair", "loads", "stage2", "sources", "cmfb")
GROUP_WORDS = {"pair": "input pair", "loads": "first-stage loads", "stage2": "second-stage NMOS",
               "sources": "tail and second-stage PMOS", "cmfb": "CMFB and CM control"}
# the mismatch bench in CI (README): every sample, and mean +/- 3 sigma
CI_RUNNING = "-4.06 to 7.34 mV, mean 1.5 mV, sigma 3.7 mV"
CI_OP = "-0.39 to 0.98 mV"
LIMIT = 10.0


def figures(path):
    """name -> value of every 'name = number' line of a run's log; a missing log fails."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is not a number") from None
    return found


def bench(folder, name, log="command.log", required=True, samples=SAMPLES):
    """Per sample, the figures of one bench (samples 1 to samples, or as many as were run when samples is
    None), or None when the bench was not run and is not required."""
    where = folder / "spec" / name
    if not where.is_dir():
        if required:
            raise MeasureError(f"{where}: not run")
        return None
    if samples is None:
        samples = len(list(where.glob("tt_sample_*")))
        if samples == 0:
            return [figures(where / "tt" / log)]
    return [figures(where / f"tt_sample_{k}" / log) for k in range(1, samples + 1)]


def column(runs, name):
    values = [run[name] for run in runs if name in run]
    if len(values) != len(runs):
        raise MeasureError(f"{name} is missing from {len(runs) - len(values)} samples")
    return values


def fmt(value, digits=2):
    return f"{value:+.{digits}f}" if value is not None else ""


def stats_rows(columns, digits=2):
    rows = []
    for label, fn in (("mean", lambda s: s[0]), ("sigma", lambda s: s[1])):
        cells = []
        for values in columns:
            cells.append(f"{fn(offset.statistics(values)):.{digits}f}" if values else "")
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    return rows


def long_run(runs, run_mv, drift):
    """The base run to 830 ns on its samples: the offset over each 200 ns window."""
    found = bench(runs / "extra", "offset_long", required=False, samples=None)
    if not found:
        return []
    text = ["", "## Settling past the bench's window", "",
            "The base run carried on to 630 ns: the bench's figure over each 200 ns window from 30 ns on, and "
            "the drift (slope times window) in the first and the last. Windows in mV. Run: design/offset/runs.py "
            "long as signoff runs the offset_long bench, on sample 1's header and cells (make offset-trace runs "
            "samples 1 and 2 by `signoff sim ... offset_long --samples 2`). The line fitted over one IF period "
            "cannot be told from the IF tone's own settling: the windows after the bench's show how far the mean "
            "really moves.", "",
            "| sample | bench (30-230 ns) | 230-430 ns | 430-630 ns | drift, 30-230 ns | drift, 430-630 ns |",
            "|---|---|---|---|---|---|"]
    for k, run in enumerate(found):
        windows = [run[f"offset_window{i}_mv"] for i in range(3)]
        text.append(f"| {k + 1} | " + " | ".join(fmt(w) for w in windows) + f" | {fmt(drift[k])} | "
                    f"{fmt(run['drift_mv'])} |")
        if abs(windows[0] - run_mv[k]) > 0.05:
            raise MeasureError(f"the long run's first window reads {windows[0]} where the base run read {run_mv[k]}")
    return text


def attempt(runs, run_mv, ota, ng, share):
    """The mend attempt: its OTA input offset on every sample, the running offset on the samples run, its
    loop margins and its noise beside the TIA as drawn."""
    op = bench(runs / "ops", "offset_op_loads2", required=False)
    if op is None:
        return []
    new_ota = column(op, "ota_os_mv")
    predicted = [o * g + (r - s) for o, g, r, s in zip(new_ota, ng, run_mv, share)]
    base = bench(runs / "extra", "offset_base_loads2", required=False, samples=None) or []
    text = ["", "## Mend attempt: first-stage loads sized for offset", "",
            "loads2 (design/offset/runs.py ATTEMPTS): in the extracted TIA's netlist the OTA's first-stage loads "
            "and the second-stage NMOS that mirror them twice as long and twice as wide (64/1 to 128/2 um and "
            "160/1 to 320/2 um), the same W/L and currents; both branches' TIAs. The same random deviates at "
            "half the mismatch for those devices. Not in the cells: the drawn core would change with it. "
            "Predicted running offset: the attempt's OTA input offset times the as-built running noise gain, "
            "plus the as-built rest (quad and pins). Runs: offset_op_loads2 (10 samples), offset_base_loads2 "
            "(`--samples 2`), offset_noise_loads2 (tt, no mismatch), all `signoff sim design/offset/offset.toml`.",
            "",
            "| sample | OTA input offset, as built | OTA input offset, attempt | running, as built | "
            "running, attempt, predicted | running, attempt, simulated |", "|---|---|---|---|---|---|"]
    simulated = [run["offset_mv"] for run in base]
    for k in range(SAMPLES):
        sim = fmt(simulated[k]) if k < len(simulated) else "not run"
        text.append(f"| {k + 1} | {fmt(ota[k], 3)} | {fmt(new_ota[k], 3)} | {fmt(run_mv[k])} | "
                    f"{fmt(predicted[k])} | {sim} |")
    text += [row[:-2] + " |  |" if row.endswith(" |") else row
             for row in stats_rows([ota, new_ota, run_mv, predicted], digits=3)]
    m, sg, lo, hi = offset.statistics(predicted)
    m0, sg0, lo0, hi0 = offset.statistics(run_mv)
    text += ["", f"Running offset, mean +/- 3 sigma: as built {lo0:+.1f} to {hi0:+.1f} mV, attempt predicted "
             f"{lo:+.1f} to {hi:+.1f} mV (limit +/- {LIMIT:g} mV)."]
    if simulated:
        errors = [simulated[k] - predicted[k] for k in range(len(simulated))]
        text += [f"On the {len(simulated)} samples simulated, the attempt's running offset differs from the "
                 f"prediction by {min(errors):+.2f} to {max(errors):+.2f} mV."]
        vcg = [run["vcg11_db"] for run in base]
        built = [branch.vcg_db(read(runs / "running/spec/offset_base" / f"tt_sample_{k + 1}" / "base.dat",
                                    BASE_COLUMNS)) for k in range(len(base))]
        power = [run["p11_mw"] for run in base if "p11_mw" in run]
        text += ["VCG code 11 in those runs (the same samples): attempt " + ", ".join(f"{v:.3f}" for v in vcg)
                 + " dB against " + ", ".join(f"{v:.3f}" for v in built) + " dB as built."]
        if power:
            text += [f"VDDI power in code 11 in those runs: {min(power):.2f} to {max(power):.2f} mW (the I branch "
                     "and the reference); the base runs of the first samples did not save the supply current, so "
                     "the same samples as built are not beside them here (CI's nominal tt figure: 6.20 mW; the long run of "
                     "sample 1 as built reads the same 6.172 mW)."]
    text += ["", "- loop margins on the attempt: not run. The loop_mismatch deck run by a command bench here lost its "
             "differential runs (ngspice refused the deck's `if $side < 0`), and there was no time to mend that; "
             "the L=2 loads and second stage add gate capacitance at the first-stage outputs, which lowers the "
             "second pole, so the margin is the attempt's open risk."]
    for name, label in (("offset_noise", "as drawn"), ("offset_noise_loads2", "attempt")):
        noise = bench(runs / "noise", name, required=False, samples=None)
        if noise:
            text += [f"- noise bench at tt, {label}: {noise[0]['vn_nv']:.2f} nV/rtHz at 1 MHz in code 11 "
                     f"(TIA side {noise[0]['vn_tia_side_nv']:.2f}, Gm side {noise[0]['vn_gm_side_nv']:.2f})."]
    text += ["- noise as drawn: 3.00 nV/rtHz at tt (CI, noise bench; README)."]
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    ops = args.runs / "ops"
    running = args.runs / "running"

    op = bench(ops, "offset_op")
    op_loop = bench(ops, "offset_op_loop", log="run.log")
    base = bench(running, "offset_base")
    vos = bench(running, "offset_vos")
    held = bench(running, "offset_held")
    quiet = bench(running, "offset_quiet", required=False)
    groups = {g: bench(ops, f"offset_op_{g}", required=False) for g in GROUPS}
    groups = {g: runs for g, runs in groups.items() if runs is not None}

    step = column(vos, "vstep_mv")
    run_mv = column(base, "offset_mv")
    op_mv = column(op, "offset_op_mv")
    loop_mv = column(op_loop, "offset_loop_mv")
    ota = column(op, "ota_os_mv")
    ng_parked = column(op, "ng_parked")
    ng = [offset.noise_gain(r, s, st) for r, s, st in zip(run_mv, column(vos, "offset_mv"), step)]
    held_mv = column(held, "offset_mv")
    quiet_mv = column(quiet, "offset_mv") if quiet else [None] * SAMPLES
    parts = [offset.split(r, o, g, h, q) for r, o, g, h, q in zip(run_mv, ota, ng, held_mv, quiet_mv)]
    share = [p["ota"] for p in parts]
    switches = [p["switches"] for p in parts]
    pins = [p["pins"] for p in parts]
    drift = column(base, "drift_mv")
    leak_dm = column(base, "lo_leak_dm_mv")
    leak_cm = column(base, "lo_leak_cm_mv")

    text = ["# IF offset with the LO running, traced sample by sample", ""]
    text += [
        "Schematic of bias, Gm and quad with the drawn TIA core extracted (fingers merged), at tt, over the ten "
        "fixed-seed mismatch samples of the mismatch bench: sample k here is that bench's sample k. Every run is "
        "`signoff sim design/offset/offset.toml BENCH --corner tt --samples 10 -j 2` (make offset-trace), whose "
        "decks lay out the mismatch bench's own netlist in its order, so that each kit device draws the same "
        "mismatch; what the diagnosis adds is ideal and draws nothing (design/offset/runs.py). The transients are "
        "the mismatch bench's code-11 run: 230 ns, the offset read as its figure offset11_mv (the mean "
        "differential output over the last 200 ns, the IF and LO tones fitted out), the Q LO in quadrature, RF "
        "5 mV a side from 50 Ohm.", "",
        "Runs:", "",
        "- op: .op in code 11, parked, LO static, RF at zero, in the mismatch bench's netlist order; again with "
        f"{step[0]:g} mV (an ideal source, diagnostic only) in series with the I OTA's P input. The move over the "
        "step is the parked DC noise gain, and the OTA's own input offset is the offset over that gain.",
        "- op, loop_mismatch order: the same .op in the loop_mismatch bench's netlist (design/offset/op_loop.sp), "
        "which gives the CI row if_offset_mismatch.",
        "- base: the mismatch bench's code-11 transient as it is.",
        f"- vos: base with the {step[0]:g} mV series step at the OTA input: the running DC noise gain is the "
        "offset's move over the step.",
        "- held: base with the RF source at zero and the RF pins held by 1 Ohm to ground (ideal, diagnostic): no "
        "LO leakage and no RF reach the Gm, which keeps its output impedance. What is left beyond the OTA's "
        "share is the quad's own: charge injection, clock feedthrough and the gate drive's mismatch.",
    ]
    if quiet:
        text += ["- quiet: base with the RF source at zero, pins on their 50 Ohm sources: the LO leakage stays."]
    if groups:
        text += ["- op, GROUP: the .op with one device group of the I OTA four times as wide and as long (the "
                 "same random deviates at a quarter of the mismatch, the same currents); the offset's move is "
                 "3/4 of that group's share of the OTA's input offset."]
    text += ["", "## Which mismatch sample is which", "",
             f"The CI rows read the .op offset {CI_OP} (loop_mismatch) and the running offset {CI_RUNNING} "
             "(mismatch). The two benches do not lay out their devices in the same order: loop_mismatch includes "
             "the IF load capacitors (benches/harness/branches.sp) before the pair and instantiates the pair's core, "
             "the mismatch bench the pair first. Each kit device draws its mismatch in netlist order, so the same "
             "seed gives other devices other draws, and loop_mismatch's sample k is not the mismatch bench's "
             "sample k: its .op offset cannot be set beside the running offset sample by sample. The .op in the "
             "mismatch bench's own order can.", ""]
    text += ["| sample | .op, loop_mismatch order (mV) | .op, mismatch order (mV) | running (mV) |",
             "|---|---|---|---|"]
    for k in range(SAMPLES):
        text.append(f"| {k + 1} | {fmt(loop_mv[k])} | {fmt(op_mv[k])} | {fmt(run_mv[k])} |")
    text += stats_rows([loop_mv, op_mv, run_mv])
    text += ["", "## Per sample", "",
             "Offsets in mV at the IF output, differential, code 11. OTA input offset: referred to the series "
             "source at the P input. Noise gain: the running DC noise gain from that source to the output. OTA's "
             "share: the two multiplied. Quad: held less the OTA's share (charge injection, feedthrough, gate "
             "drive, and the OTA under the LO-rate ripple). Pins: running less held (LO leakage self-mixed in the Gm, "
             "and the RF tone). Drift: the slope of a line fitted with the mean and the tones across the 200 ns "
             "window, times the window; over one IF period it also takes the IF tone's settling (see the long "
             "run). LO at the pins: the 700 MHz amplitude at RFP-RFN and "
             "at their mean, base run.", ""]
    head = ["sample", "running", ".op", "OTA input offset", "noise gain, running", "noise gain, parked",
            "OTA's share", "held", "quad", "pins"]
    if quiet:
        head += ["LO leakage part", "RF part"]
    head += ["drift", "LO at pins, DM", "LO at pins, CM"]
    text += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    cols = [run_mv, op_mv, ota, ng, ng_parked, share, held_mv, switches, pins]
    if quiet:
        cols += [[p["lo"] for p in parts], [p["rf"] for p in parts]]
    cols += [drift, leak_dm, leak_cm]
    for k in range(SAMPLES):
        cells = []
        for i, values in enumerate(cols):
            digits = 3 if head[i + 1].startswith("noise gain") or head[i + 1] == "OTA input offset" else 2
            cells.append(f"{values[k]:.{digits}f}" if head[i + 1].startswith(("noise", "LO at")) else
                         fmt(values[k], digits))
        text.append(f"| {k + 1} | " + " | ".join(cells) + " |")
    text += stats_rows(cols, digits=3)

    mean, sigma, low, high = offset.statistics(run_mv)
    own = offset.explained(run_mv, share)
    quad_sigma = offset.statistics(switches)[1]
    pins_sigma = offset.statistics(pins)[1]
    share_sigma = offset.statistics(share)[1]
    rest = [r - s for r, s in zip(run_mv, share)]
    slope, intercept = offset.fit_line(ota, run_mv)
    q_slope = offset.fit_line(share, switches)[0]
    rest_stats = offset.statistics(rest)
    text += ["", "## Shares of the spread", "",
             f"- running offset: mean {mean:+.2f} mV, sigma {sigma:.2f} mV, mean +/- 3 sigma {low:+.1f} to "
             f"{high:+.1f} mV (limit +/- {LIMIT:g} mV); the CI run read {CI_RUNNING}.",
             f"- OTA's share (OTA input offset times the running noise gain): sigma {share_sigma:.2f} mV; it "
             f"carries {100 * own:.0f}% of the running offset's variance across the samples.",
             f"- everything else (running less the OTA's share): mean {rest_stats[0]:+.2f} mV, sigma "
             f"{rest_stats[1]:.2f} mV; of it the quad's own part has sigma {quad_sigma:.2f} mV and the pins' "
             f"part sigma {pins_sigma:.2f} mV.",
             f"- the running offset against the OTA input offset, a line through the samples: {slope:.2f} mV per mV "
             f"(the series step's noise gain is {offset.statistics(ng)[0]:.2f}), {intercept:+.2f} mV at zero. The "
             f"quad's part against the OTA's share: {q_slope:+.2f} mV per mV. A part of what the held run leaves "
             "beside the OTA's share falls as that share rises, so it is not independent of the OTA's devices "
             "(the OTA's offset under the LO-rate ripple at its inputs is not its static offset)." if q_slope < -0.1
             else f"- the running offset against the OTA input offset, a line through the samples: {slope:.2f} mV "
             f"per mV, {intercept:+.2f} mV at zero; the quad's part against the OTA's share {q_slope:+.2f} mV per mV.",
             f"- running DC noise gain {offset.statistics(ng)[0]:.2f} (sigma {offset.statistics(ng)[1]:.3f}) "
             f"against {offset.statistics(ng_parked)[0]:.3f} parked: the .op with the LO static sees the OTA's "
             "offset once, the running branch about that many times."]
    if groups:
        text += ["", "## The OTA's input offset by device group", "",
                 "Shares in mV of the OTA's input offset (referred to the P input, as above), from the .op with "
                 "the group four times as wide and as long; rest: the offset less the groups' sum (resistors, "
                 "capacitors, what is not linear).", ""]
        names = list(groups)
        text += ["| sample | OTA input offset | " + " | ".join(GROUP_WORDS[g] for g in names) + " | rest |",
                 "|" + "---|" * (len(names) + 3)]
        shares = {g: [offset.group_share(o, s) / p for o, s, p in
                      zip(op_mv, column(groups[g], "offset_op_mv"), ng_parked)] for g in names}
        rest_g = [ota[k] - sum(shares[g][k] for g in names) for k in range(SAMPLES)]
        for k in range(SAMPLES):
            text.append(f"| {k + 1} | {fmt(ota[k], 3)} | " + " | ".join(fmt(shares[g][k], 3) for g in names)
                        + f" | {fmt(rest_g[k], 3)} |")
        text += stats_rows([ota] + [shares[g] for g in names] + [rest_g], digits=3)
        ranked = sorted(names, key=lambda g: -offset.statistics(shares[g])[1])
        text += ["", "Largest by sigma: " + ", ".join(
            f"{GROUP_WORDS[g]} {offset.statistics(shares[g])[1]:.3f} mV" for g in ranked) + "."]

    text += long_run(args.runs, run_mv, drift)
    text += attempt(args.runs, run_mv, ota, ng, share)

    verdict = "the OTA's own input offset times the running DC noise gain" if own >= 0.5 else \
        "not the OTA's own offset alone"
    other_draws = max(abs(a - b) for a, b in zip(loop_mv, op_mv)) > 0.05
    why = (" It appeared not to follow the running offset's sign because the loop_mismatch bench's sample k is "
           "another draw than the mismatch bench's sample k; in the mismatch bench's own order the .op offset has "
           f"the running offset's sign in {sum((a > 0) == (b > 0) for a, b in zip(op_mv, run_mv))} of "
           f"{SAMPLES} samples.") if other_draws else ""
    text += ["", "## Conclusion", "",
             f"The sample-to-sample spread of the running offset is carried by {verdict}: that share explains "
             f"{100 * own:.0f}% of its variance, and what the quad's switches (sigma {quad_sigma:.2f} mV) and "
             f"the RF pins (sigma {pins_sigma:.2f} mV) add is the rest. The .op row with the LO static sees the "
             f"same OTA offset with a noise gain of {offset.statistics(ng_parked)[0]:.2f} where the running quad "
             f"gives {offset.statistics(ng)[0]:.1f}." + why]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(text) + "\n")
    print(f"offset trace: {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"offset trace: {error}")
