"""Run the recorded design attempts at an unmet row and write one record each in docs/records/attempts/.

Usage: python3 design/attempts/run.py [--only NAME,NAME] [--jobs N] [--reuse]

Each attempt in design/attempts/attempts.toml is a patch to the design. It is applied to a copy of the
project's tracked files under build/attempts/NAME/tree, and the vcg bench runs there through
`signoff sim signoff/dolvik.toml vcg --corner C` at each corner the attempt names. The design as it is
runs the same way (as_drawn) at every corner that any attempt names. Each record holds the patch's own
words, the figures of the loss split per code beside those of the design as it is, and the rows that
signoff's table marks as not met in the attempt's runs.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from design.crossings.run import CrossingError, figures  # noqa: E402

LIST = ROOT / "design/attempts/attempts.toml"
RECORDS = ROOT / "docs/records/attempts"
OUT = ROOT / "build/attempts"
CONFIG = "signoff/dolvik.toml"
BUILT = ["build/layout/tia.gds", "build/extracted/tia_merged.spice", "build/cosim/dolvik_seq.vvp"]
CODES = ("00", "01", "10", "11")
PER_CODE = ("vcg", "shared", "rf_loss_db", "test_loss_db", "pred_err_db")


class AttemptError(Exception):
    """An attempt could not be applied, run or read."""


def tree(name, patch):
    """A copy of the tracked files with the patch applied, and the built files the benches read."""
    where = OUT / name / "tree"
    if where.exists():
        shutil.rmtree(where)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for path in filter(None, listed.decode().split("\0")):
        target = where / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)
    for path in BUILT:
        if not (ROOT / path).is_file():
            raise AttemptError(f"{path} is missing: run make {path}")
        (where / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, where / path)
    if patch:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)], cwd=where,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise AttemptError(f"{name}: {patch} does not apply\n{result.stdout}{result.stderr}")
    return where


def run(name, patch, corner, reuse):
    """Figures of each vcg run folder (the corner and the variants signoff adds), and signoff's table."""
    folder = OUT / name / corner
    if not (reuse and (folder / "spec" / "table.md").is_file()):
        where = tree(f"{name}_{corner}", patch)
        command = ["signoff", "sim", CONFIG, "vcg", "--corner", corner, "-j", "3", "--out", str(folder)]
        result = subprocess.run(command, cwd=where, capture_output=True, text=True)
        (OUT / name / f"{corner}.txt").write_text(result.stdout + result.stderr)
        if result.returncode not in (0, 1):
            raise AttemptError(f"{name} at {corner}: signoff sim exited {result.returncode}")
    runs = {}
    for variant in sorted((folder / "spec" / "vcg").glob("*")):
        try:
            values = figures(variant)
            for key in ("rf_loss_db", "test_loss_db", "pred_err_db"):
                if len(values.get(key, [])) != len(CODES):
                    raise AttemptError(f"{key} printed {len(values.get(key, []))} times")
            values["vcg"] = [values[f"vcg{code}_db"][0] for code in CODES]
            values["shared"] = [values[f"shared{code}_db"][0] for code in CODES]
        except (AttemptError, CrossingError, KeyError, IndexError) as error:
            values = {"failed": f"{error}; the end of its log: {tail(variant / 'run.log')}"}
        runs[variant.name] = values
    if not runs or all("failed" in values for values in runs.values()):
        raise AttemptError(f"{name} at {corner}: no vcg run gave figures")
    return runs, (folder / "spec" / "table.md").read_text()


def tail(log):
    """The last non-empty line of a log, or why there is none."""
    if not log.is_file():
        return "no log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "an empty log"


def unmet(table):
    """The lines of signoff's table whose status is not 'met'."""
    lines = table.splitlines()
    return lines[:2] + [line for line in lines[2:] if not line.rstrip(" |").split("|")[-1].strip().startswith("met")]


def worst(runs, key, low, high):
    """The value farthest past either limit over every run and code (largest excess first)."""
    best = None
    for variant, values in runs.items():
        for code, value in zip(CODES, values[key]):
            excess = max((value - high) if high is not None else -1e9, (low - value) if low is not None else -1e9)
            if best is None or excess > best[0]:
                best = (excess, value, variant, code)
    return best


def record(attempt, limits, results, base):
    row = limits[attempt["row"]]
    key = row["figure"].split(".", 1)[1]
    lines = [
        f"# Attempt {attempt['name']}: {attempt['row']}",
        "",
        "Generated by `python3 design/attempts/run.py` (`make attempts`); do not edit by hand.",
        "",
        f"Row {attempt['row']}: {key} at most {row.get('max')} {row.get('unit', '')}, "
        f"at least {row.get('min')}".replace(", at least None", "") + ".",
        "",
        "## What it changes",
        "",
    ]
    patch_text = (ROOT / attempt["patch"]).read_text()
    lines += ["    " + line for line in patch_text.split("\n---", 1)[0].strip().splitlines()]
    lines += ["", f"The patch is {attempt['patch']}. Runs, on a copy of the project with it applied, schematic",
              "with the drawn TIA extracted:", ""]
    lines += [f"    signoff sim {CONFIG} vcg --corner {corner}" for corner in attempt["corners"]]
    lines += ["", "signoff runs the row's `at` variants at each corner named, so each corner gives more than",
              "one run folder; each is listed by its folder's name. The design as it is ran the same way.", ""]
    for corner in attempt["corners"]:
        runs, _ = results[corner]
        for variant, values in runs.items():
            drawn = base[corner][0].get(variant)
            if "failed" in values or (drawn and "failed" in drawn):
                why = values.get("failed") or f"as drawn: {drawn['failed']}"
                lines += [f"### {variant}", "", f"This run gave no figures ({why}).", ""]
                continue
            if variant != corner and values == runs.get(corner) and drawn == base[corner][0].get(corner):
                lines += [f"### {variant}", "", f"The same figures as {corner}, in the attempt and as drawn: the "
                          f"variant's conditions are {corner}'s own.", ""]
                continue
            lines += [f"### {variant}", "",
                      "| code | VCG (dB) | as drawn | shared gain | as drawn | RF-only loss | as drawn | "
                      "test-only loss | as drawn | prediction error | as drawn |",
                      "|---|---|---|---|---|---|---|---|---|---|---|"]
            for index, code in enumerate(CODES):
                cells = [code]
                for name in PER_CODE:
                    cells.append(f"{values[name][index]:.3f}")
                    cells.append(f"{drawn[name][index]:.3f}" if drawn else "no run")
                lines.append("| " + " | ".join(cells) + " |")
            lines.append("")
    attempt_runs = {variant: values for corner in attempt["corners"] for variant, values in results[corner][0].items()
                    if "failed" not in values}
    drawn_runs = {variant: values for corner in attempt["corners"] for variant, values in base[corner][0].items()
                  if "failed" not in values}
    failed = sorted(variant for corner in attempt["corners"] for variant, values in results[corner][0].items()
                    if "failed" in values)
    excess, value, variant, code = worst(attempt_runs, key, row.get("min"), row.get("max"))
    _, drawn_value, drawn_variant, drawn_code = worst(drawn_runs, key, row.get("min"), row.get("max"))
    verdict = "met" if excess <= 0 else "not met"
    lines += ["## Result", "",
              f"- {attempt['row']}: {verdict}; worst {key} {value:.3f} in code {code} at {variant} "
              f"(as drawn {drawn_value:.3f} in code {drawn_code} at {drawn_variant})."]
    if failed:
        lines += [f"- Runs that gave no figures, so the worst is over the others alone: {', '.join(failed)}."]
    lines += [""]
    lines += ["Rows that signoff's table marks as not met (its words), in the attempt's runs and in those of the",
              "design as it is. `--corner` judges every row of the bench at the corner named, so a row that the",
              "specification holds at tt alone (power) is judged here at the other corners too.", ""]
    for corner in attempt["corners"]:
        lines += [f"Attempt, {corner}:", ""] + unmet(results[corner][1]) + [""]
        lines += [f"As drawn, {corner}:", ""] + unmet(base[corner][1]) + [""]
    lines += ["## Reading", ""] + attempt["reading"].strip().splitlines()
    path = RECORDS / f"{attempt['name']}.md"
    path.write_text("\n".join(lines) + "\n")
    return path, verdict


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", default="", help="names of attempts, with commas")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) // 3))
    parser.add_argument("--reuse", action="store_true", help="read runs already in build/attempts")
    args = parser.parse_args()
    attempts = tomllib.loads(LIST.read_text())["attempt"]
    if args.only:
        wanted = set(args.only.split(","))
        attempts = [attempt for attempt in attempts if attempt["name"] in wanted]
        if len(attempts) != len(wanted):
            raise SystemExit(f"attempts: unknown names in {args.only}")
    limits = {}
    for config in (ROOT / CONFIG, ROOT / "signoff/dolvik.limits.toml"):
        for spec in tomllib.loads(config.read_text()).get("spec", []):
            limits[spec["name"]] = spec
    corners = sorted({corner for attempt in attempts for corner in attempt["corners"]})
    RECORDS.mkdir(parents=True, exist_ok=True)
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in corners:
            jobs["as_drawn", corner] = pool.submit(run, "as_drawn", None, corner, args.reuse)
        for attempt in attempts:
            for corner in attempt["corners"]:
                jobs[attempt["name"], corner] = pool.submit(run, attempt["name"], attempt["patch"], corner,
                                                            args.reuse)
    failed = 0
    results = {}
    for (name, corner), job in jobs.items():
        try:
            results.setdefault(name, {})[corner] = job.result()
        except (AttemptError, CrossingError, KeyError) as error:
            print(f"attempts: {name} at {corner}: {error}", file=sys.stderr)
            failed += 1
    for attempt in attempts:
        ran = set(results.get(attempt["name"], {})) & set(results.get("as_drawn", {}))
        if set(attempt["corners"]) <= ran:
            path, verdict = record(attempt, limits, results[attempt["name"]], results["as_drawn"])
            print(f"attempts: {attempt['name']}: {attempt['row']} {verdict}; {path.relative_to(ROOT)} written")
            gave_none = [variant for corner in attempt["corners"]
                         for variant, values in results[attempt["name"]][corner][0].items() if "failed" in values]
            if gave_none:
                print(f"attempts: {attempt['name']}: no figures from {', '.join(gave_none)}", file=sys.stderr)
                failed += 1
        else:
            print(f"attempts: {attempt['name']}: no record, a run failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
