"""Datasheet curves of the code-11 gain: against VDD and temperature at tt, and the mismatch spread.

Usage: python3 design/curves/run.py [--reuse]
Runs, on the configuration without its `at` rows (design/typical/config.py):
  signoff sim build/curves/typical.toml supply --corner tt --at temp=-40,27,105   (nine code-11 transients)
  signoff sim build/curves/typical.toml spread --corner tt,slow_cold --samples 20 (parked .ac a sample)
and writes docs/records/curves.md, docs/plots/vcg_supply_temp.png and docs/plots/gain_spread.png.
About 20 CPU minutes, three runs at a time.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from design.typical.config import typical  # noqa: E402

BUILD = ROOT / "build/curves"
TEMPS = (-40, 27, 105)
SUPPLIES = {"108": 1.08, "120": 1.2, "132": 1.32}
SUPPLY_RUN = "signoff sim build/curves/typical.toml supply --corner tt --at temp=-40,27,105"
SPREAD_RUN = "signoff sim build/curves/typical.toml spread --corner tt,slow_cold --samples 20"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class CurveError(Exception):
    """A run failed or a record is missing a figure."""


def figures(path):
    """Name -> list of values from a post.log."""
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise CurveError(f"{path}: no figures")
    return found


def run(command, out):
    args = command.split() + ["--out", str(out), "-j", "3"]
    result = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 when a row is missed: the figures are still written
    if result.returncode not in (0, 1):
        raise CurveError(f"{command} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def supply_curves(folder):
    """temp -> {vdd: code-11 VCG in dB} from the supply runs at tt."""
    table = {}
    for temp in TEMPS:
        name = f"tt_temp_{float(temp)}"
        found = figures(folder / "spec/supply" / name / "post.log")
        table[temp] = {}
        for tag, vdd in SUPPLIES.items():
            key = f"vcg11_db_{tag}"
            if key not in found:
                raise CurveError(f"supply at {temp} C: no {key}")
            table[temp][vdd] = found[key][0]
    return table


def spread_samples(folder, corner):
    """Per-sample parked code-11 gain of I and Q at a corner."""
    gains = {"I": [], "Q": []}
    samples = sorted((folder / "spec/spread").glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    for sample in samples:
        # a deck with no post prints its figures into its own log
        found = figures(sample / "run.log")
        gains["I"] += found.get("gain11_db", [])
        gains["Q"] += found.get("gain11q_db", [])
    if len(gains["I"]) < 20 or len(gains["Q"]) != len(gains["I"]):
        raise CurveError(f"spread at {corner}: {len(gains['I'])} samples found, 20 wanted")
    return gains


def sigma(values):
    mean = sum(values) / len(values)
    return (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="read the last runs' records again")
    args = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    config = typical((ROOT / "signoff/dolvik.toml").read_text())[0]
    (BUILD / "typical.toml").write_text(config)
    if not args.reuse:
        run(SUPPLY_RUN, BUILD / "supply")
        run(SPREAD_RUN, BUILD / "spread")
    table = supply_curves(BUILD / "supply")
    spread = {corner: spread_samples(BUILD / "spread", corner) for corner in ("tt", "slow_cold")}

    plots = ROOT / "docs/plots"
    plots.mkdir(parents=True, exist_ok=True)
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.6))
    for temp in TEMPS:
        left.plot(list(SUPPLIES.values()), [table[temp][v] for v in SUPPLIES.values()], "o-", label=f"{temp} C")
    left.set_xlabel("VDD = VDDLO (V)")
    left.set_ylabel("VCG code 11 (dB)")
    left.legend(fontsize=8)
    for vdd in SUPPLIES.values():
        right.plot(TEMPS, [table[t][vdd] for t in TEMPS], "o-", label=f"{vdd:g} V")
    right.set_xlabel("temperature (C)")
    right.legend(fontsize=8)
    for ax in (left, right):
        ax.grid(True, alpha=0.3)
    fig.text(0.01, 0.01, f"schematic bias/gm/quad, extracted TIA, tt: {SUPPLY_RUN}", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(plots / "vcg_supply_temp.png", dpi=100)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner, colour in (("tt", "tab:blue"), ("slow_cold", "tab:green")):
        for branch, marker in (("I", "o"), ("Q", "x")):
            values = spread[corner][branch]
            ax.plot(range(1, len(values) + 1), values, marker, color=colour, label=f"{branch}, {corner}")
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("parked code-11 gain x 2/pi (dB)")
    ax.legend(fontsize=8, ncol=2)
    ax.grid(True, alpha=0.3)
    fig.text(0.01, 0.01, f"schematic bias/gm/quad, extracted TIA: {SPREAD_RUN}", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(plots / "gain_spread.png", dpi=100)
    plt.close(fig)

    lines = ["# Code-11 gain against supply, temperature and mismatch", "",
             "Generated by design/curves/run.py (`make curves`); schematic bias, gm and quad, extracted TIA.", "",
             f"VCG in code 11 (dB), tt, VDD = VDDLO: `{SUPPLY_RUN}`", "",
             "| temperature | " + " | ".join(f"{v:g} V" for v in SUPPLIES.values()) + " | spread |",
             "|---|" + "---|" * (len(SUPPLIES) + 1)]
    for temp in TEMPS:
        row = [table[temp][v] for v in SUPPLIES.values()]
        lines.append(f"| {temp} C | " + " | ".join(f"{x:.2f}" for x in row) + f" | {max(row) - min(row):.2f} |")
    every = [x for temp in TEMPS for x in table[temp].values()]
    lines += ["", f"Over the nine points: {min(every):.2f} to {max(every):.2f} dB.", "",
              f"Parked code-11 gain x 2/pi over 20 mismatch samples (MOS, resistor, MIM): `{SPREAD_RUN}`", "",
              "| corner | I mean | I sigma | Q mean | Q sigma | I - Q sigma |", "|---|---|---|---|---|---|"]
    for corner in ("tt", "slow_cold"):
        i, q = spread[corner]["I"], spread[corner]["Q"]
        diff = [a - b for a, b in zip(i, q)]
        lines.append(f"| {corner} | {sum(i) / len(i):.2f} | {sigma(i):.3f} | {sum(q) / len(q):.2f} | "
                     f"{sigma(q):.3f} | {sigma(diff):.3f} |")
    (ROOT / "docs/records/curves.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except CurveError as error:
        sys.exit(f"curves: {error}")
