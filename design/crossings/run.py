"""Run the short benches at the crossings of the supply and temperature ranges and write docs/crossings.md.

Usage: python3 design/crossings/run.py [--jobs N] [--benches vcg,ifbw,...] [--corners a,b] [--reuse]
Each bench runs once at each corner through `signoff sim design/crossings/crossings.toml BENCH --corner C`,
in its own folder under build/crossings/. The figures are read from each run's log and post log, held
to the rows of signoff/dolvik.toml and to the design aims below, and written as a table.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from design.typical.config import typical  # noqa: E402

CONFIG = "design/crossings/crossings.toml"
BENCHES = ["vcg", "ifbw", "loop", "noise", "startup"]
CORNERS = ["ss_hot_low", "ss_cold_low_bcs", "ff_hot_low", "ff_cold_high"]
NEAR_DB = 0.2
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# aims of the design, tighter than the rows: code 11 centred, prediction and steps with margin
AIMS = {
    "vcg.vcg11_db": (23.6, 24.4),
    "vcg.pred_err_db": (-0.6, 0.6),
    "vcg.step_db": (5.7, 6.3),
}


class CrossingError(Exception):
    """A run could not be made or read."""


def rows():
    """Figure -> list of (row name, min, max) from the configuration and what it includes."""
    found = {}
    pending = [ROOT / "signoff/dolvik.toml"]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            if spec.get("stretch") or spec.get("samples") or spec.get("corners") or spec.get("at"):
                continue
            found.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    return found


def figures(folder):
    """Every 'name = number' line of a run's logs, in order."""
    values = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise CrossingError(f"{folder}: no run log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def config(out):
    """The crossings' configuration on a copy of the branch's without its `at` rows, which would otherwise
    run each bench again at every crossing with the corner moved; its path, relative to the root."""
    branch, _ = typical((ROOT / "signoff/dolvik.toml").read_text())
    (out / "dolvik.toml").write_text(branch)
    own = (ROOT / CONFIG).read_text().replace('include = "signoff/dolvik.toml"',
                                              f'include = "{(out / "dolvik.toml").relative_to(ROOT)}"')
    if own == (ROOT / CONFIG).read_text():
        raise CrossingError(f"{CONFIG} does not include signoff/dolvik.toml")
    (out / "crossings.toml").write_text(own)
    return str((out / "crossings.toml").relative_to(ROOT))


def run(bench, corner, out, reuse=False, config_path=CONFIG):
    """Figures of one bench at one corner. signoff sim exits 1 when a row is missed, which is a result
    here; a run whose folder or logs are missing, or whose bench printed nothing, is a failure."""
    folder = out / f"{corner}_{bench}"
    if not (reuse and folder.is_dir()):
        command = ["signoff", "sim", config_path, bench, "--corner", corner, "--out", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / f"{corner}_{bench}.txt").write_text(result.stdout + result.stderr)
        if result.returncode not in (0, 1):
            raise CrossingError(f"{bench} at {corner}: signoff sim exited {result.returncode}")
    runs = [run for run in (folder / "spec" / bench).glob("*") if run.name == corner]
    if len(runs) != 1:
        raise CrossingError(f"{bench} at {corner}: no run folder")
    post = runs[0] / "post.log"
    if post.is_file() and "Traceback" in post.read_text(errors="replace"):
        raise CrossingError(f"{bench} at {corner}: its post script failed")
    values = figures(runs[0])
    if not values:
        raise CrossingError(f"{bench} at {corner}: no figure was printed")
    return values


def judge(value, low, high):
    if (low is not None and value < low) or (high is not None and value > high):
        return "fails"
    if (low is not None and value < low + NEAR_DB) or (high is not None and value > high - NEAR_DB):
        return "near"
    return ""


def table(results, limits):
    lines = []
    flagged = []
    for bench in BENCHES:
        names = sorted({name for (b, _), values in results.items() if b == bench and isinstance(values, dict)
                        for name in values})
        if not names:
            continue
        lines += [f"### {bench}", "", "| figure | " + " | ".join(CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for name in names:
            key = f"{bench}.{name}"
            cells = []
            for corner in CORNERS:
                values = results.get((bench, corner))
                if not isinstance(values, dict):
                    cells.append("no run")
                    continue
                marks = []
                for value in values.get(name, []):
                    mark = ""
                    for row, low, high in limits.get(key, []):
                        verdict = judge(value, low, high)
                        if verdict:
                            mark = f" ({verdict} {row})"
                            flagged.append((corner, key, value, f"{verdict} {row}"))
                    if not mark and key in AIMS:
                        low, high = AIMS[key]
                        if not low <= value <= high:
                            mark = " (outside aim)"
                            flagged.append((corner, key, value, "outside the design aim"))
                    marks.append(f"{value:.4g}{mark}")
                cells.append(", ".join(marks) if marks else "-")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines, flagged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--reuse", action="store_true", help="read runs already in the out folder")
    args = parser.parse_args()
    benches = args.benches.split(",")
    corners = args.corners.split(",")
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    config_path = config(out)
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench in benches:
            for corner in corners:
                jobs[bench, corner] = pool.submit(run, bench, corner, out, args.reuse, config_path)
    results = {}
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except CrossingError as error:
            results[key] = str(error)
            print(f"crossings: {error}", file=sys.stderr)

    body, flagged = table(results, rows())
    failed = [f"- {bench} at {corner}: {error}" for (bench, corner), error in results.items()
              if not isinstance(error, dict)]
    corners_toml = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    text = [
        "# Crossings",
        "",
        "Generated by `python3 design/crossings/run.py` (`make crossings`); do not edit by hand. Each bench ran",
        "once at each crossing below, on the schematic with the drawn TIA extracted (as signoff/dolvik.toml",
        "simulates it), through",
        "`signoff sim build/crossings/crossings.toml BENCH --corner CORNER` (design/crossings/crossings.toml on a copy of signoff/dolvik.toml without its `at` rows).",
        "",
        "| corner | process | VDD (V) | T (C) | rppd and MIM |",
        "|---|---|---|---|---|",
    ]
    for corner in corners_toml:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                    f"{corner['res']} |")
    text += ["", f"A figure is marked where it fails a row, lies within {NEAR_DB} of a row's limit, or lies",
             "outside the design aims (code 11 within 24.0 ± 0.4 dB, prediction error within ± 0.6 dB, steps",
             "within 6.0 ± 0.3 dB).", ""]
    text += body
    text += ["## Marked cases", ""]
    text += [f"- {corner}: {key} = {value:.4g}, {why}" for corner, key, value, why in flagged] or ["None."]
    if failed:
        text += ["", "## Runs that failed", ""] + failed
    (ROOT / "docs/crossings.md").write_text("\n".join(text) + "\n")
    print(f"crossings: {len(flagged)} marked figures, {len(failed)} failed runs; docs/crossings.md written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
