"""Diagnostic runs of the offset trace, as command benches of signoff (design/offset/offset.toml).

Each case is one deck in SIGNOFF_DIR under the corner's header and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
laid out as the mismatch bench lays out its own deck, so that sample k here draws the mismatch of the mismatch
bench's sample k: the same kit devices in the same order. What the diagnosis adds is ideal and draws nothing:
a DC source in series with the I OTA's P input (a copy of the corner's TIA netlist, the input pair's P gate
moved to the far side of that source), and 1 Ohm shunts on the RF pins for the case that holds them. The
diagnostic copies are written into the run's folder and are never part of the IP.

Usage: python3 design/offset/runs.py CASE[:GROUP] [ATTEMPT]
  op     .op in code 11, parked with the LO static: the IF offset, and again with VSTEP in series with
         the OTA input (its parked DC noise gain, so the OTA's own input offset)
  op:GROUP  the same with one device group of the I TIA four times as long and as wide: the same random
         deviates, a quarter of the mismatch, the same DC currents. The offset's move is 3/4 of that
         group's share. Groups: pair, loads, stage2 (second-stage NMOS mirrors), sources (tail and
         second-stage PMOS), cmfb (its pair, diodes and the CM control devices)
  base   the mismatch bench's code-11 transient (RF 5 mV a side, Q LO in quadrature)
  vos    the same with VSTEP in series with the OTA input (the running DC noise gain)
  held   RF source at zero and the RF pins held by 1 Ohm shunts (no LO leakage, no RF at the Gm)
  quiet  RF source at zero, RF pins on their 50 Ohm sources as in base (LO leakage still there)
  long   base run to 630 ns: the offset over each 200 ns window
  noise  the project's noise bench as it is, run here so that an attempt's TIA can stand in

ATTEMPT names a mend attempt on the TIA (ATTEMPTS below), applied to the I and Q TIAs before the case runs.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

from measure import branch, offset  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402
from run import BenchError, echoed, simulate  # noqa: E402  the model bench's ngspice runner and echo reader

LONG_STOP = 630e-9         # the long run: three 200 ns windows after the bench's 30 ns
VSTEP = 2e-3              # series DC step at the OTA's P input, V: 10 mV or so at the IF, far above the solver's noise
COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"]
GATE = re.compile(r"^(X\S+\s+\S+\s+)INP(\s+xa_tail\s+xa_tail\s+sg13_lv_pmos\b.*)$", re.MULTILINE)


class RunError(Exception):
    """A diagnostic run could not be set up or simulated."""


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise RunError(f"{where} holds '{old.strip()}' {text.count(old)} times, not once")
    return text.replace(old, new)


# each group of the extracted TIA's devices, told by their drain, gate and source nets and their model
CMFB_NETS = {"xc_ct", "xc_ds", "xc_smid", "cmc"}
GROUPS = {
    "pair": lambda d, g, s, m: m == "sg13_lv_pmos" and g in ("INP", "inp_os", "INN"),
    "loads": lambda d, g, s, m: m == "sg13_lv_nmos" and g == "xa_xm",
    "stage2": lambda d, g, s, m: m == "sg13_lv_nmos" and g in ("xa_d1p", "xa_d1n"),
    "sources": lambda d, g, s, m: m == "sg13_lv_pmos" and g == "VBP" and {d, s} & {"xa_tail", "OUTP", "OUTN"},
    "cmfb": lambda d, g, s, m: bool({d, g, s} & CMFB_NETS),
}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


# mend attempts on the TIA, applied to the I and Q TIAs alike: (group, factor on W and L) each
ATTEMPTS = {
    # first-stage loads and the second-stage NMOS that mirror them, twice as long and twice as wide: the
    # same W/L and currents, four times the gate area, so their Vth and beta mismatch halves
    "loads2": (("loads", 2), ("stage2", 2)),
}


def scale_group(body, group, factor=4):
    """Devices of the group factor times as long and as wide (ng unchanged): the same deviates at 1/factor."""
    hits = 0
    out = []
    for line in body.splitlines():
        match = DEVICE.match(line)
        if match and GROUPS[group](match.group(2), match.group(3), match.group(4), match.group(6)):
            rest = re.sub(r"\b([wl])=(\S+)", lambda m: f"{m.group(1)}={factor * float(m.group(2)):.6g}", match.group(7))
            line = " ".join(match.group(i) for i in range(1, 7)) + " " + rest
            hits += 1
        out.append(line)
    if hits < 2:
        raise RunError(f"group {group} matched {hits} devices")
    return "\n".join(out) + "\n"


# project benches run as they are on an attempt: deck and post script
PROJECT_BENCHES = {"noise": ("benches/noise.sp", "benches/post/noise.py")}
TIA = re.compile(r"^\.subckt tia (.*?)^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def tia_body(netlist):
    match = TIA.search(netlist)
    if not match:
        raise RunError("the netlist holds no tia subcircuit")
    return match.group(0)


def attempt_netlist(netlist, attempt):
    """The corner's cells with the attempt's sizes in the TIA itself (I and Q): the same devices in the same
    order, so the same deviates."""
    if not attempt:
        return netlist
    body = tia_body(netlist)
    for group, factor in ATTEMPTS[attempt]:
        body = scale_group(body, group, factor)
    return netlist.replace(tia_body(netlist), body)


def tia_copy(netlist, group=None):
    """The corner's TIA subcircuit as tia_os: the P input pair's gate behind a series source {vosi}."""
    body = tia_body(netlist)
    if len(GATE.findall(body)) != 1:
        raise RunError("the tia subcircuit has no single PMOS with its gate on INP and its source on xa_tail")
    body = GATE.sub(r"\1inp_os\2", body)
    if group:
        body = scale_group(body, group)
    body = re.sub(r"^\.subckt tia ", ".subckt tia_os ", body, flags=re.MULTILINE | re.IGNORECASE)
    body = re.sub(r"^\.ends\b[^\n]*\n", "* diagnostic only: DC source in series with the OTA's P input\n"
                  "VOS inp_os INP dc {vosi}\n.ends tia_os\n", body, flags=re.MULTILINE | re.IGNORECASE)
    return body


def pair_copy():
    """dolvik_iq_os: the pair with the I branch on tia_os; the Q branch keeps the corner's tia."""
    dolvik = (ROOT / "cells/dolvik.sp").read_text()
    pair = (ROOT / "cells/dolvik_iq.sp").read_text()
    dolvik = replace_once(dolvik, ".subckt dolvik_core ", ".subckt dolvik_core_os ", "cells/dolvik.sp")
    dolvik = replace_once(dolvik, ".ends dolvik_core\n", ".ends dolvik_core_os\n", "cells/dolvik.sp")
    dolvik = replace_once(dolvik, " VCM tia\n", " VCM tia_os\n", "cells/dolvik.sp")
    pair = pair.replace("dolvik_iq_core", "dolvik_iq_core_os")
    pair = replace_once(pair, ".subckt dolvik_iq ", ".subckt dolvik_iq_os ", "cells/dolvik_iq.sp")
    pair = replace_once(pair, ".ends dolvik_iq\n", ".ends dolvik_iq_os\n", "cells/dolvik_iq.sp")
    pair = replace_once(pair, " VDDI VDDLOI VSS dolvik_core\n", " VDDI VDDLOI VSS dolvik_core_os\n",
                        "cells/dolvik_iq.sp")
    return dolvik + "\n" + pair


def harness_copy():
    """benches/harness/rf.sp with the pair on dolvik_iq_os and the pins' shunts after it."""
    rf = (ROOT / "benches/harness/rf.sp").read_text()
    rf = replace_once(rf, " vddi vddq vloi vloq 0 dolvik_iq\n",
                      " vddi vddq vloi vloq 0 dolvik_iq_os\n"
                      "* diagnostic only: 1 Ohm shunts that hold the RF pins when hold=1 (1 TOhm otherwise)\n"
                      "rhp rfp 0 {1 + (1 - hold)*1e12}\nrhn rfn 0 {1 + (1 - hold)*1e12}\n", "benches/harness/rf.sp")
    return rf


def absolute_includes(path, skip=()):
    """A bench file's lines with its .lib lines dropped (the header has the corner's) and its includes made
    absolute; includes named in skip are dropped (the cells, which come from the corner's netlist)."""
    out = []
    for line in (ROOT / path).read_text().splitlines()[1:]:
        if line.lower().startswith(".lib ") or line.strip() == ".end":
            continue
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match:
            if match.group(1) in skip:
                continue
            line = f".include {ROOT / match.group(1)}"
        out.append(line)
    return out


def deck(folder, case, group=None, attempt=None):
    """The case's deck in the mismatch bench's order: the cells, the pair, the RF harness, the loads."""
    netlist = attempt_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), attempt)
    head = [f"* Dolvik offset trace, case {case}{' on ' + attempt if attempt else ''} (diagnostic)",
            f".include {os.environ['SIGNOFF_HEADER']}"]
    if case in PROJECT_BENCHES:
        # a project bench as it is, on the attempt's TIA: its own netlist order and control
        (folder / "cells_os.spice").write_text(netlist)
        lines = head + [".include cells_os.spice"] + absolute_includes(PROJECT_BENCHES[case][0], ["cells/tia.sp"])
        lines += [".end"]
        path = folder / f"{case}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path
    (folder / "cells_os.spice").write_text(netlist + "\n" + tia_copy(netlist, group))
    # the mismatch deck's own includes, in its order; its cells/tia.sp copies are the corner's here
    (folder / "pair_os.sp").write_text(pair_copy())
    (folder / "rf_os.sp").write_text(harness_copy())
    lines = head + [".include cells_os.spice",
                    f".include {ROOT / 'cells/dolvik.sp'}",
                    f".include {ROOT / 'cells/dolvik_iq.sp'}",
                    ".include pair_os.sp",
                    ".param vosi=0 hold=0",
                    ".include rf_os.sp",
                    f".include {ROOT / 'benches/harness/branches.sp'}",
                    # the mismatch bench's options, after the header's
                    ".options method=trap reltol=1e-3 rshunt=1e12",
                    ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    if case == "op":
        lines += ["alterparam tm=1", "alterparam lodelay=1", "alterparam arf=0"]
        for name, vos in (("op0", 0.0), ("op1", VSTEP)):
            lines += [f"alterparam vosi={vos:g}", "reset", "op",
                      "let offset = 1000*(v(ifp)-v(ifn))", f'echo "{name}_mv = $&offset"', "destroy all"]
    else:
        settings = {"base": [], "long": [], "vos": [f"alterparam vosi={VSTEP:g}"],
                    "held": ["alterparam arf=0", "alterparam hold=1"], "quiet": ["alterparam arf=0"]}[case]
        stop = LONG_STOP if case == "long" else 230e-9
        # code 11 with the Q LO in quadrature, as the mismatch bench's code-11 run
        lines += ["alterparam code1=1", "alterparam code0=1", "alterparam qrun=1"] + settings
        lines += ["save v(rfp) v(rfn) v(ifp) v(ifn) i(vddi)", "reset", f"tran 20p {1e9 * stop:g}n 30n 20p",
                  f"wrdata {case}.dat v(rfp) v(rfn) v(ifp) v(ifn) i(vddi)"]
    lines += [".endc", ".end"]
    path = folder / f"{case}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(case, group=None, attempt=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = simulate(folder, deck(folder, case, group, attempt))
    if case in PROJECT_BENCHES:
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run([sys.executable, str(ROOT / PROJECT_BENCHES[case][1])], env=env, text=True,
                                capture_output=True, cwd=ROOT)
        if result.returncode != 0:
            raise RunError(f"{case} post: {result.stderr.strip()}")
        print(result.stdout, end="")
        return
    print(f"vstep_mv = {1e3 * VSTEP:.4f}")
    if case == "op":
        op0, op1 = echoed(text, "op0_mv"), echoed(text, "op1_mv")
        gain = (op1 - op0) / (1e3 * VSTEP)
        print(f"offset_op_mv = {op0:.5f}")
        print(f"ng_parked = {gain:.5f}")
        print(f"ota_os_mv = {op0 / gain:.5f}")
        return
    data = read(folder / f"{case}.dat", COLUMNS)
    print(f"offset_mv = {offset.if_offset_mv(data):.5f}")
    if case in ("base", "long"):
        print(f"vcg11_db = {branch.vcg_db(data):.4f}")
        if "i(vddi)" in data:
            # VDDI feeds the I branch and the shared reference, as the mismatch bench's p11_mw
            print(f"p11_mw = {branch.mean_power_mw(data, 'i(vddi)', float(os.environ['SIGNOFF_VDD'])):.4f}")
    print(f"drift_mv = {offset.drift_mv(data):.5f}")
    dm, cm = offset.lo_leak_mv(data)
    print(f"lo_leak_dm_mv = {dm:.5f}")
    print(f"lo_leak_cm_mv = {cm:.5f}")
    if case == "long":
        # the same figure over each 200 ns window from the bench's own to the run's end
        for k, value in enumerate(offset.windows_mv(data, 30e-9)):
            print(f"offset_window{k}_mv = {value:.5f}")


CASES = ("op", "base", "vos", "held", "quiet", "long") + tuple(PROJECT_BENCHES)


if __name__ == "__main__":
    try:
        if len(sys.argv) not in (2, 3):
            raise RunError("usage: runs.py CASE[:GROUP] [ATTEMPT]")
        case, _, group = sys.argv[1].partition(":")
        attempt = sys.argv[2] if len(sys.argv) == 3 else None
        if case not in CASES or (group and (case != "op" or group not in GROUPS)) or \
                (attempt and attempt not in ATTEMPTS):
            raise RunError("usage: runs.py CASE[:GROUP] [ATTEMPT]")
        main(case, group or None, attempt)
    except (RunError, BenchError, MeasureError, KeyError, OSError) as error:
        sys.exit(f"offset runs: {error}")
