"""Transistor runs of the branch for the records outside CI, as command benches of signoff
(design/records/transistors.toml): the two-tone run in code 00, and the VCG against the IF in RF mode
beside the parked .ac of the ifbw bench.

Runs in SIGNOFF_DIR with the corner's models and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); each case in a
folder of its own, at most JOBS (default 3) ngspice processes at once.

Usage: python3 design/records/branch_runs.py twotone|ifresp
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import run as bench  # noqa: E402
from measure import ac, branch, records  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

F_LO = 700e6
IFS = (1e6, 5e6, 10e6, 14e6, 20e6)
IF_CODES = ("00", "11")
COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"]


def jobs():
    value = int(os.environ.get("JOBS", "3"))
    if value < 1:
        raise bench.BenchError("JOBS must be at least 1")
    return value


def case(folder, template, name, params=""):
    """One deck in its own folder under the run's folder; returns that folder."""
    where = folder / name
    where.mkdir(exist_ok=True)
    bench.simulate(where, bench.write_deck(where, template, f"{name}.sp", params, ROOT / "design/records"))
    return where


def twotone(folder):
    where = case(folder, "twotone.sp", "twotone")
    data = read(where / "twotone.dat", COLUMNS)
    source = 0.05            # each tone's differential amplitude at the source, 25 mV a side
    figures = records.twotone_figures(data, F_LO, 705e6, 705.5e6)
    print(f"twotone_source_mv = {1e3 * source:.3f}")
    print(f"twotone_pins_mv = {1e3 * figures['pins']:.4f}")
    print(f"twotone_out_mv = {1e3 * figures['out']:.4f}")
    print(f"twotone_vcg_db = {figures['vcg_db']:.4f}")
    print(f"im3_transistors_dbc = {figures['im3_dbc']:.3f}")


def ifresp(folder):
    cases = [(code, f_if) for code in IF_CODES for f_if in IFS]
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        parked = pool.submit(case, folder, "ifresp_parked.sp", "parked")
        running = [pool.submit(case, folder, "ifresp.sp", f"rf_{code}_{f_if / 1e6:g}",
                               f".param fif={f_if:.6g} case1={code[0]} case0={code[1]}") for code, f_if in cases]
        where = parked.result()
        folders = [future.result() for future in running]
    for (code, f_if), where_rf in zip(cases, folders):
        data = read(where_rf / "ifresp.dat", COLUMNS)
        vcg = branch.vcg_db(data, f_lo=F_LO, f_rf=F_LO + f_if, window=1 / f_if)
        print(f"rf_vcg_db_{code}_{f_if / 1e6:g} = {vcg:.4f}")
    for code in IF_CODES:
        data = read(where / f"ac_{code}.dat", ["frequency", "h"])
        for f_if in IFS:
            print(f"parked_db_{code}_{f_if / 1e6:g} = {records.parked_db(data['frequency'], data['h'], f_if):.4f}")
        print(f"parked_bw_mhz_{code} = {ac.upper_3db(data['frequency'], data['h']) / 1e6:.4f}")


if __name__ == "__main__":
    try:
        {"twotone": twotone, "ifresp": ifresp}[sys.argv[1]](Path(os.environ["SIGNOFF_DIR"]))
    except (bench.BenchError, MeasureError, KeyError, IndexError, OSError, ValueError) as error:
        sys.exit(f"branch runs: {error!r}")
