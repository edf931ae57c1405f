"""Build and run the sequencer's Icarus testbenches and print their figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/dolvik_seq.sv"]
BENCHES = [
    ("dolvik_seq_tb", "tb/dolvik_seq_tb.sv", "failures"),
    ("dolvik_seq_reset_tb", "tb/dolvik_seq_reset_tb.sv", "reset_unknowns"),
]


class LogicError(Exception):
    pass


def figure(text, name):
    """The count a bench printed once as 'name = N'; anything else is an error."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name + " ")]
    if len(lines) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(re.escape(name) + r" = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable line: {lines[0]!r}")
    return int(match.group(1))


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")

    figures = []
    for top, bench, name in BENCHES:
        image = work / f"{top}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *RTL, bench], work / f"{top}.compile.log")
        output = run(["vvp", "-n", str(image)], work / f"{top}.log")
        figures.append((name, figure(output, name)))

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
