"""Model bench: the baseband model's parameters from block runs at this corner, the model against the
transistors in every code, and the model's two-tone IM3 in code 00.

Runs in SIGNOFF_DIR with the corner's models and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). The ngspice runs
go one after another, each in a folder of its own: signoff already keeps every core busy with a simulation.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import branch, model  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

DECKS = ROOT / "benches/model"
SOURCE = ROOT / "model/dolvik_bb.va"
OSDI = ROOT / "build/model/dolvik_bb.osdi"

F_LO = 700e6
F_IF = 5e6
F_RF = F_LO + F_IF        # the gm block's RF, the vcg bench's tone
F_RF2 = F_RF + 10e6       # the gm block's second tone for the third order
V_RF = 0.01               # differential RF at the pins in the vcg bench, 5 mV a side
R_SOURCE = 100            # the benches' differential source resistance
CODES = ("00", "01", "10", "11")
# The quad runs into the TIA itself, whose input impedance rises with the IF as its loop gain falls, so
# eta reads low at a higher IF (code 11 at tt: 0.869 at 10 MHz and 0.786 at 20 MHz against 0.908 at
# 5 MHz). Every code runs at the VCG's 5 MHz IF, with its own Gm source impedance (G1) and TIA (G0):
# borrowing eta across G0 left code 10 0.26 dB off the transistors, and code 00 at 10 MHz read 0.14 dB low.
QUAD_RUNS = {code: F_IF for code in CODES}
ETA_FROM = {}


class BenchError(Exception):
    """A block run or the model could not be simulated."""


def compile_model(out=OSDI):
    """Compile the model when its source is newer than the build; a failed compile fails the bench."""
    if out.is_file() and out.stat().st_mtime >= SOURCE.stat().st_mtime:
        return
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f"{out.name}.{os.getpid()}")
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(partial)], capture_output=True, text=True)
    if result.returncode != 0 or not partial.is_file():
        raise BenchError(f"openvaf failed on {SOURCE.name}\n{result.stdout}{result.stderr}")
    os.replace(partial, out)


def write_deck(folder, template, name, params="", decks=DECKS):
    """The template under the corner's header and cells, its relative paths made absolute."""
    lines = (decks / template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\.include|pre_osdi)\s+(\S+)\s*$", line)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)} {ROOT / match.group(2)}"
        body.append(line)
    if params:
        # after the template's own .param defaults, which it would otherwise override
        if ".control" not in body:
            raise BenchError(f"{template} has no .control section")
        at = body.index(".control")
        body = body[:at] + [params, ""] + body[at:]
    text = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"] + body
    path = folder / name
    path.write_text("\n".join(text) + "\n")
    return path


def own_folder(folder, name):
    where = folder / name
    where.mkdir(exist_ok=True)
    return where


def simulate(folder, deck):
    """Run ngspice on a deck; any error in its log voids the run."""
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or bad or not text:
        raise BenchError(f"{deck.name}: ngspice failed (exit {result.returncode})\n" + "\n".join(bad[:10]))
    return text


def echoed(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name} is printed {len(found)} times")
    return float(found[0])


def point(path, names, freq):
    """Complex values of the named r/i column pairs at one frequency of an AC record."""
    data = read(path, ["frequency", *[f"{name}{part}" for name in names for part in "ri"]])
    found = [k for k, f in enumerate(data["frequency"]) if abs(f - freq) <= 1e-6 * freq]
    if len(found) != 1:
        raise MeasureError(f"{path.name}: no single point at {freq:g} Hz")
    return [complex(data[f"{name}r"][found[0]], data[f"{name}i"][found[0]]) for name in names]


def gm_block(folder, third_order=True):
    """g1 (differential current per differential volt) and the output admittance per G1, and g3 from the
    deck's two-tone transient unless third_order is false, which leaves that transient out."""
    simulate(folder, write_deck(folder, "gm.sp", "gm.sp", "" if third_order else ".param tones=0"))
    result = {}
    for g1 in "01":
        transconductance, = point(folder / f"gm_ac_{g1}.dat", ["g"], F_RF)
        admittance, = point(folder / f"gm_yout_{g1}.dat", ["y"], F_RF)
        if admittance.real <= 0 or admittance.imag <= 0:
            raise MeasureError(f"Gm output admittance {admittance:.3g} S in G1={g1} is not an RC")
        result[g1] = {"gm1": abs(transconductance), "yout": admittance}
        if third_order:
            tran = read(folder / f"gm_tran_{g1}.dat", ["time", "vd", "id"])
            stop = tran["time"][-1]
            result[g1]["gm3"] = model.third_order_two_tone(tran["time"], tran["vd"], tran["id"], F_RF, F_RF2,
                                                           stop - 1 / (F_RF2 - F_RF), stop)
    return result


def tia_block(folder):
    """R_F, C_F, second pole, output limit, input level and output common mode, per G0."""
    log = simulate(folder, write_deck(folder, "tia.sp", "tia.sp"))
    result = {}
    for g0 in "01":
        ac = read(folder / f"tia_ac_{g0}.dat", ["frequency", "zr", "zi"])
        r_f, c_f, f_p2, damping = model.transimpedance_fit(ac["frequency"], ac["zr"] + 1j * ac["zi"])
        dc = read(folder / f"tia_dc_{g0}.dat", ["vd"])
        sweep = next(iter(dc.values()))
        vlim, vknee = model.output_limit(2 * sweep, dc["vd"])
        result[g0] = {"rf": r_f, "cf": c_f, "fp2": f_p2, "damping": damping, "vlim": vlim, "vknee": vknee,
                      "vin": echoed(log, f"tia_input_v{g0}"), "vcm": echoed(log, f"tia_output_cm_v{g0}")}
    return result


def quad_block(folder, gm, tia, code, f_if):
    """eta of one code: the quad between the Gm's Norton equivalent and the TIA itself, both at this corner."""
    source = gm[code[0]]
    i_rf = 0.5 * source["gm1"] * V_RF
    params = (f".param fif={f_if:.6g} irf={i_rf:.6g} ro={1 / source['yout'].real:.6g} "
              f"co={source['yout'].imag / (2 * math.pi * F_RF):.6g} vin={tia[code[1]]['vin']:.6g} code0={code[1]}")
    where = own_folder(folder, f"quad_{code}")
    simulate(where, write_deck(where, "quad.sp", f"quad_{code}.sp", params))
    data = read(where / "quad_tran.dat", ["time", "id"])
    stop = data["time"][-1]
    return model.eta(data["time"], data["id"], 2 * i_rf, f_if, stop - 1 / f_if, stop)


def quad_etas(folder, gm, tia):
    """eta of every code: the run codes from their runs, the others from the run named in ETA_FROM."""
    if set(QUAD_RUNS) | set(ETA_FROM) != set(CODES) or set(QUAD_RUNS) & set(ETA_FROM) \
            or not set(ETA_FROM.values()) <= set(QUAD_RUNS):
        raise BenchError("the quad runs and the codes that take their eta do not cover the four codes once")
    eta = {code: quad_block(folder, gm, tia, code, f_if) for code, f_if in QUAD_RUNS.items()}
    eta.update({code: eta[run] for code, run in ETA_FROM.items()})
    return eta


def input_resistance(divider):
    """Differential input resistance whose divider with the source has the given magnitude."""
    if not 0 < divider < 1:
        raise MeasureError(f"the pins read {divider:.4g} of the source, not a passive load")
    return R_SOURCE * divider / (1 - divider)


def input_block(folder):
    """The pins over the source at the RF, per code, and the input resistance that gives that divider."""
    simulate(folder, write_deck(folder, "zin.sp", "zin.sp"))
    result = {}
    for code in CODES:
        divider, = point(folder / f"zin_{code}.dat", ["h"], F_RF)
        result[code] = {"divider": abs(divider), "rin": input_resistance(abs(divider))}
    return result


def transistor_run(folder, code):
    """One code of the branch at the 700 MHz LO; returns its record."""
    where = own_folder(folder, f"rf_{code}")
    simulate(where, write_deck(where, "branch.sp", f"branch_{code}.sp",
                               f".param case1={code[0]} case0={code[1]}"))
    return read(where / "rf.dat", ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"])


def pins_over_source(data):
    """The pins' RF amplitude over the source's, from a branch record."""
    stop = data["time"][-1]
    pins = model.tones.fit(data["time"], data["v(rfp)"] - data["v(rfn)"], [F_RF, F_LO, F_IF],
                           stop - branch.SHORT_WINDOW, stop, whole_periods=False)
    return pins[0][0] / V_RF


def model_card(gm, tia, eta, zin, vdd):
    values = {}
    for code in CODES:
        source, load = gm[code[0]], tia[code[1]]
        values.update({f"rin_{code}": zin[code]["rin"], f"gm1_{code}": source["gm1"], f"gm3_{code}": source["gm3"], f"eta_{code}": eta[code],
                       f"rf_{code}": load["rf"], f"cf_{code}": load["cf"], f"fp2_{code}": load["fp2"],
                       f"vlim_{code}": load["vlim"], f"vknee_{code}": load["vknee"]})
    values["vdd"] = vdd
    values["vcm"] = 0.5 * (tia["0"]["vcm"] + tia["1"]["vcm"])
    card = ".model dolvik_bb_model dolvik_bb"
    for name, value in values.items():
        card += f"\n+ {name}={value:.8g}"
    return card, values


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    compile_model()

    # BLOCKS
    # the quad runs take the gm and tia results
    gm = gm_block(own_folder(folder, "gm"))
    tia = tia_block(own_folder(folder, "tia"))
    zin = input_block(own_folder(folder, "zin"))
    eta = quad_etas(folder, gm, tia)

    # MODEL
    card, values = model_card(gm, tia, eta, zin, vdd)
    where = own_folder(folder, "bb")
    simulate(where, write_deck(where, "bb.sp", "bb.sp", card))
    vcg_model = {}
    for code in CODES:
        gain = read(where / f"bb_gain_{code}.dat", ["time", "vin", "vout"])
        stop = gain["time"][-1]
        vcg_model[code] = model.gain_db(gain["time"], gain["vin"], gain["vout"], F_IF, stop - 1 / F_IF, stop)
    tones = read(where / "bb_im3.dat", ["time", "vout"])
    stop = tones["time"][-1]
    im3 = model.im3_dbc(tones["time"], tones["vout"], 5e6, 5.5e6, stop - 2e-6, stop)

    # TRANSISTORS
    # most of the bench's time: a 700 MHz branch transient per code
    records = {code: transistor_run(folder, code) for code in CODES}

    vcg_transistors = {code: branch.vcg_db(records[code], window=branch.SHORT_WINDOW) for code in CODES}

    for code, f_if in QUAD_RUNS.items():
        print(f"eta_run_{code} = {eta[code]:.6g}")
        print(f"eta_run_if_mhz_{code} = {f_if / 1e6:g}")
    for code, run in ETA_FROM.items():
        print(f"code {code} not run: its eta is that of the run of code {run}")
    print(f"err_db = {vcg_model['11'] - vcg_transistors['11']:.4f}")
    # one value per code, in code order 00 01 10 11
    for code in CODES:
        print(f"err_code_db = {vcg_model[code] - vcg_transistors[code]:.4f}")
    print(f"im3_dbc = {im3:.2f}")
    for code in CODES:
        print(f"vcg{code}_model_db = {vcg_model[code]:.4f}")
        print(f"vcg{code}_transistors_db = {vcg_transistors[code]:.4f}")
    # the input: the parked divider that sets rin, beside the running branch's
    for code in CODES:
        print(f"pins_parked_{code} = {zin[code]['divider']:.5f}")
        print(f"pins_running_{code} = {pins_over_source(records[code]):.5f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (BenchError, MeasureError, KeyError, OSError) as error:
        sys.exit(f"model bench: {error}")
