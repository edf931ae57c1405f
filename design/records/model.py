"""Record the baseband model at tt: IM3 against tone level and the output spectrum; write docs/records/model.md.

The model's parameters are those that the model bench derives from the block runs at the corner. A step
that fails is written into the record, and the script then exits non-zero.

Usage: python3 design/records/model.py [--corner tt] [--reuse]
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import run as bench  # noqa: E402
from measure import model  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

CONFIG = "signoff/dolvik.toml"
DECK = "design/records/model_tones.sp"
LEVELS = ["2.5m", "5m", "10m", "17.5m", "25m", "35m", "50m", "70m", "100m"]
CARD = re.compile(r"^(rin|gm1|gm3|eta|rf|cf|fp2|vlim|vknee)_[01]{2}$|^(vdd|vcm)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
OUT = ROOT / "docs/records/model.md"
PLOT = ROOT / "docs/records/model_im3.png"


class RecordError(Exception):
    """A step of the record failed."""


def bench_run(corner, reuse, commands):
    """The model bench at the corner; its printed figures by name."""
    folder = ROOT / "build/records" / f"model_{corner}"
    log = folder / "spec" / "model" / corner / "command.log"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder.relative_to(ROOT))]
    commands.append((" ".join(command), ""))
    if not (reuse and log.is_file()):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / "build/records").mkdir(parents=True, exist_ok=True)
        (ROOT / "build/records" / f"model_{corner}.txt").write_text(result.stdout + result.stderr)
        if result.returncode not in (0, 1):
            raise RecordError(f"the model bench at {corner} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    if not log.is_file():
        raise RecordError(f"the model bench at {corner} left no log")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("err_db", "im3_dbc", "gm1_11", "eta_11", *[f"eta_run_if_mhz_{code}" for code in bench.QUAD_RUNS]):
        if name not in values:
            raise RecordError(f"the model bench at {corner} printed no {name}")
    return values


def tones_run(values, commands):
    """The two-tone sweep on the model with the bench's parameters."""
    folder = ROOT / "build/records/model_tones"
    folder.mkdir(parents=True, exist_ok=True)
    card = ".model dolvik_bb_model dolvik_bb" + "".join(
        f"\n+ {name}={value:.8g}" for name, value in values.items() if CARD.match(name))
    lines = (ROOT / DECK).read_text().splitlines()
    body = [f"pre_osdi {bench.OSDI}" if line.startswith("pre_osdi ") else line for line in lines[1:]]
    at = body.index(".control")
    text = [lines[0], f".param vdd={values['vdd']:.6g}", *body[:at], card, "", *body[at:]]
    deck = folder / "model_tones.sp"
    deck.write_text("\n".join(text) + "\n")
    commands.append((f"ngspice -b {deck.relative_to(ROOT)}", f"the deck {DECK} with the bench's parameters"))
    bench.compile_model()
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", "model_tones.log"], cwd=folder,
                            capture_output=True, text=True)
    log = (folder / "model_tones.log").read_text(errors="replace") if (folder / "model_tones.log").is_file() else ""
    if result.returncode != 0 or not log or re.search(r"\berror\b", log, re.IGNORECASE):
        raise RecordError("ngspice failed on the two-tone deck")
    sweep = {}
    for code in ("00", "11"):
        for level in LEVELS:
            data = read(folder / f"tones_{code}_{level}.dat", ["time", "vin", "vout"])
            stop = data["time"][-1]
            start = stop - 2e-6
            tone_in = model.tones.fit(data["time"], data["vin"], [5e6, 5.5e6], start, stop)[0][0]
            tone_out = model.tones.fit(data["time"], data["vout"], [5e6, 5.5e6], start, stop)[0][0]
            im3 = model.im3_dbc(data["time"], data["vout"], 5e6, 5.5e6, start, stop)
            sweep[(code, level)] = (tone_in, tone_out, im3)
    return sweep, folder


def spectrum(folder, code="00", level="25m"):
    """Output lines of the two-tone run over 2 us (10 and 11 periods), in dB against one tone."""
    data = read(folder / f"tones_{code}_{level}.dat", ["time", "vout"])
    stop = data["time"][-1]
    grid = np.linspace(stop - 2e-6, stop, 4000, endpoint=False)
    wave = np.interp(grid, data["time"], data["vout"])
    lines = np.abs(np.fft.rfft(wave)) * 2 / len(grid)
    freq = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
    tone = lines[int(round(5e6 * 2e-6))]
    return [(freq[k], 20 * math.log10(max(lines[k], 1e-300) / tone)) for k in range(1, int(round(20e6 * 2e-6)) + 1)]


def plot(sweep):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code, mark in (("00", "o-"), ("11", "s-")):
        level = [20 * math.log10(sweep[(code, name)][0]) for name in LEVELS]
        axis.plot(level, [sweep[(code, name)][2] for name in LEVELS], mark, label=f"code {code}", markersize=4)
    axis.axhline(-40, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("each tone at the pins (dBV, differential)")
    axis.set_ylabel("IM3 (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(PLOT)


def eta_source(code, values):
    """Where the bench took a code's eta: its own quad run at the IF it printed, or another code's run."""
    if code in bench.QUAD_RUNS:
        return f"quad run, {values[f'eta_run_if_mhz_{code}']:g} MHz IF"
    return f"code {bench.ETA_FROM[code]}'s run (same G1)"


def write(corner, commands, values, sweep, lines, failure):
    text = [
        "# Model record",
        "",
        "Generated by `python3 design/records/model.py` (`make model-records`); do not edit by hand. The model",
        f"bench ran at {corner} and derived the baseband model's parameters from the gm, tia and quad blocks (the",
        "quad runs drive the tia cell with its bias; a code not run takes the eta of the run named in the table);",
        "the model then ran two equivalent IF tones at 5 and 5.5 MHz in codes 00 and 11, swept in level. Levels",
        "are each tone's differential amplitude at the pins, and IM3 is the worse of the two third-order products",
        "against the tone next to it. Commands:",
        "",
        *[f"- `{command}`" + (f" ({note})" if note else "") for command, note in commands],
        "",
    ]
    if failure:
        text += ["## Failure", "", f"The record stopped: {failure}", ""]
    if values:
        text += [
            "## Parameters",
            "",
            f"The bench printed err_db = {values['err_db']:.3f} dB (model minus transistors, VCG in code 11) and",
            f"im3_dbc = {values['im3_dbc']:.2f} dBc (code 00, 50 mV a tone).",
            "",
            "| code | g1 (mS) | g3 (mS/V^2) | eta | eta from | R_F (Ohm) | C_F (pF) | second pole (MHz) | limit (V) "
            "| knee (V) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for code in ("00", "01", "10", "11"):
            text.append(
                f"| {code} | {values[f'gm1_{code}'] * 1e3:.3f} | {values[f'gm3_{code}'] * 1e3:.2f} "
                f"| {values[f'eta_{code}']:.4f} | {eta_source(code, values)} "
                f"| {values[f'rf_{code}']:.1f} | {values[f'cf_{code}'] * 1e12:.3f} "
                f"| {values[f'fp2_{code}'] / 1e6:.1f} | {values[f'vlim_{code}']:.3f} | {values[f'vknee_{code}']:.3f} |")
        text.append("")
    if sweep:
        text += [
            "## IM3 against tone level",
            "",
            "![IM3 against tone level](model_im3.png)",
            "",
            "| each tone (mV) | code 00: out (mV) | code 00: IM3 (dBc) | code 11: out (mV) | code 11: IM3 (dBc) |",
            "|---|---|---|---|---|",
        ]
        for level in LEVELS:
            low, high = sweep[("00", level)], sweep[("11", level)]
            text.append(f"| {low[0] * 1e3:.1f} | {low[1] * 1e3:.1f} | {low[2]:.1f} | {high[1] * 1e3:.1f} | {high[2]:.1f} |")
        text.append("")
        over = [sweep[("11", level)][0] for level in LEVELS if sweep[("11", level)][2] > -40]
        if over:
            text += [f"In code 11 the IM3 passes -40 dBc from {over[0] * 1e3:.0f} mV a tone, where the output meets the",
                     "TIA's output limit (knee and limit above); the stretch row is held in code 00.", ""]
    if lines:
        strong = [(freq, level) for freq, level in lines if level > -120]
        text += [
            "## Output spectrum",
            "",
            "Code 00, two tones of 50 mV, lines up to 20 MHz above -120 dB against the 5 MHz tone (2 us, 0.5 MHz bins).",
            "",
            "| line (MHz) | level (dBc) |",
            "|---|---|",
            *[f"| {freq / 1e6:.1f} | {level:.1f} |" for freq, level in strong],
            "",
        ]
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reuse", action="store_true", help="read the bench run already in build/records")
    args = parser.parse_args()
    commands, values, sweep, lines, failure = [], {}, {}, [], None
    try:
        values = bench_run(args.corner, args.reuse, commands)
        sweep, folder = tones_run(values, commands)
        lines = spectrum(folder)
        plot(sweep)
    except (RecordError, MeasureError, bench.BenchError, OSError, ValueError) as error:
        failure = str(error).replace(f"{ROOT}/", "")
    write(args.corner, commands, values, sweep, lines, failure)
    print(f"model record written to {OUT.relative_to(ROOT)}")
    if failure:
        sys.exit(f"model record: {failure}")


if __name__ == "__main__":
    main()
