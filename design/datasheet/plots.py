"""Datasheet plots from the records of a sign-off run: python3 design/datasheet/plots.py [RUN] [OUT].

RUN is the output folder of `signoff run signoff/dolvik.toml` (default build/signoff/dolvik), OUT the folder for
the PNG files (default docs/plots). Every plot names the run that made its data.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.post.loop import loop_gain  # noqa: E402
from measure import branch  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SOURCE = "signoff run signoff/dolvik.toml, extracted TIA"
SIZE = (6.4, 3.8)


def figures(path):
    """Name -> list of values from a post.log of NAME = number lines."""
    found = {}
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def one(found, name, path):
    if name not in found:
        raise MeasureError(f"{path}: no {name}")
    return found[name][0]


def finish(fig, ax, out, name, note):
    ax.grid(True, alpha=0.3)
    fig.text(0.01, 0.01, note, fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out / name, dpi=100)
    plt.close(fig)


def vcg_by_code(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    codes = list(branch.CODES)
    x = np.arange(len(codes))
    ax.plot(x, [branch.ideal_vcg_db(c) for c in codes], "k--", lw=1, label="plan (2/pi) Gm R_TIA")
    for corner in CORNERS:
        path = run / "spec/vcg" / corner / "post.log"
        found = figures(path)
        vcg = [one(found, f"vcg{c}_db", path) for c in codes]
        predicted = [v + e for v, e in zip(vcg, found["pred_err_db"])]
        ax.plot(x, vcg, "o-", color=COLOURS[corner], label=f"{corner}, 700 MHz transient")
        ax.plot(x, predicted, "x", color=COLOURS[corner], ms=8, label=f"{corner}, test-mode prediction")
    ax.set_xticks(x, codes)
    ax.set_xlabel("code G1 G0")
    ax.set_ylabel("VCG (dB)")
    ax.legend(fontsize=7, ncol=2)
    finish(fig, ax, out, "vcg_codes.png", f"VCG and its test-mode prediction by code ({SOURCE}, vcg bench)")


def prediction_error(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    width = 0.25
    x = np.arange(len(branch.CODES))
    for k, corner in enumerate(CORNERS):
        path = run / "spec/vcg" / corner / "post.log"
        errors = figures(path).get("pred_err_db")
        if not errors or len(errors) != len(branch.CODES):
            raise MeasureError(f"{path}: pred_err_db not printed once per code")
        ax.bar(x + (k - 1) * width, errors, width, color=COLOURS[corner], label=corner)
    for limit in (-0.8, 0.8):
        ax.axhline(limit, color="k", lw=1, ls="--")
    ax.set_xticks(x, branch.CODES)
    ax.set_xlabel("code G1 G0")
    ax.set_ylabel("prediction minus VCG (dB)")
    ax.set_ylim(-1, 1)
    ax.legend(fontsize=7)
    finish(fig, ax, out, "prediction.png", f"test-mode prediction error, limits dashed ({SOURCE}, vcg bench)")


def if_response(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for code in branch.CODES:
        for corner, style in (("tt", "-"), ("slow_cold", ":")):
            data = read(run / "spec/ifbw" / corner / f"ac_{code}.dat", ["frequency", "h"])
            label = f"code {code}" if corner == "tt" else None
            ax.semilogx(data["frequency"], 20 * np.log10(data["h"]), style, lw=1.2, label=label,
                        color=f"C{branch.CODES.index(code)}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("parked transimpedance gain (dB)")
    ax.legend(fontsize=7, title="tt solid, slow_cold dotted", title_fontsize=7)
    finish(fig, ax, out, "if_response.png", f"IF response with the switches parked ({SOURCE}, ifbw bench)")


def loop_gains(run, out):
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for mode, style in (("dm", "-"), ("cm", "--")):
        for code in ("00", "11"):
            freq, gain = loop_gain(run / "spec/loop/tt", mode, code)
            label = f"{mode.upper()} loop, code {code}"
            mag.semilogx(freq, 20 * np.log10(np.abs(gain)), style, label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style, label=label)
    mag.axhline(0, color="k", lw=0.8)
    mag.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    mag.legend(fontsize=7)
    mag.grid(True, alpha=0.3)
    finish(fig, phase, out, "loop_gain.png", f"OTA loop gains at tt ({SOURCE}, loop bench)")


def noise(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    x = np.arange(len(CORNERS))
    gm_side, tia_side, total = [], [], []
    for corner in CORNERS:
        path = run / "spec/noise" / corner / "post.log"
        found = figures(path)
        gm_side.append(one(found, "vn_gm_side_nv", path))
        tia_side.append(one(found, "vn_tia_side_nv", path))
        total.append(one(found, "vn_nv", path))
    ax.bar(x - 0.25, gm_side, 0.25, label="Gm side")
    ax.bar(x, tia_side, 0.25, label="TIA side, switching")
    ax.bar(x + 0.25, total, 0.25, label="total")
    ax.axhline(5, color="k", ls="--", lw=1)
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("input noise at 1 MHz (nV/rtHz)")
    ax.legend(fontsize=7)
    finish(fig, ax, out, "noise.png", f"input noise estimate from .noise, code 11, limit dashed ({SOURCE}, noise bench)")


def startup(run, out):
    fig, (current, cm) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    columns = ["time", "v(vddi)", "rb", "v(ifp)", "v(ifn)", "v(park)"]
    for corner in CORNERS:
        folder = run / "spec/startup" / corner
        r_b = float((folder / "rb_ohm.txt").read_text().split()[0])
        data = read(folder / "st_fast.dat", columns)
        keep = data["time"] <= 20e-6
        t = data["time"][keep] * 1e6
        current.plot(t, data["rb"][keep] / r_b * 1e6, color=COLOURS[corner], label=corner)
        cm.plot(t, 0.5 * (data["v(ifp)"] + data["v(ifn)"])[keep], color=COLOURS[corner])
        cm.plot(t, data["v(vddi)"][keep], color=COLOURS[corner], ls=":", lw=0.8)
    current.set_ylabel("reference current (uA)")
    cm.set_ylabel("IF common mode, VDD dotted (V)")
    cm.set_xlabel("time (us)")
    current.legend(fontsize=7)
    current.grid(True, alpha=0.3)
    finish(fig, cm, out, "startup.png", f"start-up on a 10 us supply ramp ({SOURCE}, startup bench)")


def model_against_transistors(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    x = np.arange(len(CORNERS))
    model, transistors = [], []
    for corner in CORNERS:
        path = run / "spec/model" / corner / "command.log"
        found = figures(path)
        model.append(one(found, "vcg11_model_db", path))
        transistors.append(one(found, "vcg11_transistors_db", path))
    ax.bar(x - 0.2, transistors, 0.4, label="transistors, 700 MHz transient")
    ax.bar(x + 0.2, model, 0.4, label="model, parameters from block runs")
    for k, (m, t) in enumerate(zip(model, transistors)):
        ax.annotate(f"{m - t:+.2f} dB", (x[k], max(m, t) + 0.1), ha="center", fontsize=8)
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("VCG code 11 (dB)")
    ax.set_ylim(min(model + transistors) - 1.5, max(model + transistors) + 1)
    ax.legend(fontsize=7, loc="lower right")
    finish(fig, ax, out, "model.png", f"baseband model against transistors, code 11 ({SOURCE}, model bench)")


def model_by_code(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    x = np.arange(len(branch.CODES))
    for k, corner in enumerate(CORNERS):
        path = run / "spec/model" / corner / "command.log"
        found = figures(path)
        if len(found.get("err_code_db", [])) != len(branch.CODES):
            raise MeasureError(f"{path}: err_code_db is not printed once per code")
        ax.bar(x + (k - 1) * 0.25, found["err_code_db"], 0.25, label=corner, color=COLOURS[corner])
    ax.axhline(0.3, color="0.5", lw=0.8, ls="--")
    ax.axhline(-0.3, color="0.5", lw=0.8, ls="--")
    ax.set_xticks(x, [f"code {code}" for code in branch.CODES])
    ax.set_ylabel("model minus transistors, VCG (dB)")
    ax.set_ylim(-0.4, 0.4)
    ax.legend(fontsize=7)
    finish(fig, ax, out, "model_codes.png", f"baseband model against transistors, every code ({SOURCE}, model bench)")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/dolvik"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "docs/plots"
    out.mkdir(parents=True, exist_ok=True)
    for plot in (vcg_by_code, prediction_error, if_response, loop_gains, noise, startup,
                 model_against_transistors, model_by_code):
        plot(run, out)
        print(f"plots: {plot.__name__} written")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
