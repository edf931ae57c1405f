"""Figures of the supply bench: code-11 VCG at VDD = VDDLO = 1.08, 1.2 and 1.32 V, and its spread."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import branch  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

RF_COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "i(vddi)", "i(vddq)"]
SUPPLIES = {"108": "1.08", "120": "1.2", "132": "1.32"}


def main(folder):
    vcg = {}
    for tag, supply in SUPPLIES.items():
        vcg[tag] = branch.vcg_db(branch.load(folder / f"supply_{supply}.dat", RF_COLUMNS),
                                   window=branch.SHORT_WINDOW)
    for tag in SUPPLIES:
        print(f"vcg11_db_{tag} = {vcg[tag]:.4f}")
    print(f"supply_spread_db = {max(vcg.values()) - min(vcg.values()):.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError) as error:
        sys.exit(f"supply post: {error}")
