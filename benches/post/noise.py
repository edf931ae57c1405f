"""Input-referred noise estimate of the noise bench, from the records in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import noise  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

# the deck's switching fixture: 5 MHz drive, one period after 50 ns
DRIVE_HZ = 5e6
WINDOW = (50e-9, 250e-9)


def probe_gain(path):
    values = noise.parse(path.read_text())
    try:
        v = {name: complex(values[name + "r"], values[name + "i"]) for name in ("vo", "vi", "vf")}
    except KeyError as error:
        raise MeasureError(f"{path}: no {error}") from None
    return noise.noise_gain(v["vo"], v["vi"], v["vf"])


def main(folder):
    gains = noise.parse((folder / "gains.txt").read_text())
    used = noise.parse((folder / "equivalent.txt").read_text())
    for name in ("g_sw", "b_sw", "g_park", "b_park", "g_eq", "b_eq"):
        if name not in used:
            raise MeasureError(f"equivalent.txt has no {name}: the deck applied no equivalent")

    # the deck's own figures against the record of its switching run; ngspice's meas integ and a
    # trapezoid over the written points differ by up to 2% on the current spikes at the LO edges
    record = read(folder / "quad_switching.dat", ["time", "vd", "id"])
    y_sw = noise.admittance(record["time"], record["vd"], record["id"], DRIVE_HZ, *WINDOW)
    y_deck = complex(used["g_sw"], used["b_sw"])
    if abs(y_sw - y_deck) > 0.03 * abs(y_sw):
        raise MeasureError(f"switching admittance {y_sw:.4g} S from the record, {y_deck:.4g} S in the deck")
    y_eq = noise.equivalent(y_deck, complex(used["g_park"], used["b_park"]))
    if abs(y_eq - complex(used["g_eq"], used["b_eq"])) > 1e-3 * abs(y_eq):
        raise MeasureError("the deck's equivalent is not the switching less the parked admittance")

    values_rf = noise.parse((folder / "noise_rf.txt").read_text())
    parked = noise.parse((folder / "noise_if_parked.txt").read_text())
    switching = noise.parse((folder / "noise_if.txt").read_text())
    vn, gm_side, tia_side = noise.estimate(switching, values_rf, gains["h_if"], gains["h_rf"])
    vn_parked, _, tia_parked = noise.estimate(parked, values_rf, gains["h_if"], gains["h_rf"])

    print(f"vn_nv = {vn * 1e9:.4f}")
    print(f"vn_gm_side_nv = {gm_side * 1e9:.4f}")
    print(f"vn_tia_side_nv = {tia_side * 1e9:.4f}")
    print(f"vn_parked_nv = {vn_parked * 1e9:.4f}")
    print(f"vn_tia_side_parked_nv = {tia_parked * 1e9:.4f}")
    print(f"noise_gain_switching = {probe_gain(folder / 'probe_switching.txt'):.4f}")
    print(f"noise_gain_parked = {probe_gain(folder / 'probe_parked.txt'):.4f}")
    print(f"r_switching_side_ohm = {1 / (2 * y_sw.real):.2f}")
    print(f"r_parked_side_ohm = {1 / (2 * used['g_park']):.2f}")
    print(f"r_equivalent_diff_ohm = {1 / y_eq.real:.2f}")
    print(f"b_equivalent_diff_us = {y_eq.imag * 1e6:.4f}")
    print(f"gain_parked_if = {gains['h_if']:.4f}")
    print(f"gain_parked_rf_tia_in = {gains['h_rf']:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"noise post: {error}")
