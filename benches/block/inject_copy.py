"""Write the injection bench's copy of the I/Q pair: the I TIA with a source in series with each OTA input.

The copy is made from cells/tia.sp, cells/dolvik.sp and cells/dolvik_iq.sp each time, so that it follows them; it goes
to the folder named on the command line and is never part of the IP.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        sys.exit(f"inject_copy: {where} holds '{old.strip()}' {text.count(old)} times, not once")
    return text.replace(old, new)


def main(folder):
    tia = (ROOT / "cells/tia.sp").read_text()
    dolvik = (ROOT / "cells/dolvik.sp").read_text()
    pair = (ROOT / "cells/dolvik_iq.sp").read_text()
    tia = "\n".join(line for line in tia.splitlines() if not line.lower().startswith(".include")) + "\n"
    tia = replace_once(tia, ".subckt tia ", ".subckt tia_inject ", "cells/tia.sp")
    tia = replace_once(tia, ".ends tia", ".ends tia_inject", "cells/tia.sp")
    tia = replace_once(tia, "XA VDD VSS INP INN ", "XA VDD VSS INPX INNX ", "cells/tia.sp")
    tia = replace_once(tia, "\n* INPUT CAPS", "\n* INJECTION, DIFFERENTIAL, IN SERIES WITH THE OTA INPUTS\n"
                       "VJP INPX INP sin(0 {ainj/2} {finj})\nVJN INNX INN sin(0 {-ainj/2} {finj})\n\n* INPUT CAPS",
                       "cells/tia.sp")
    dolvik = replace_once(dolvik, ".subckt dolvik_core ", ".subckt dolvik_core_inject ", "cells/dolvik.sp")
    dolvik = replace_once(dolvik, ".ends dolvik_core\n", ".ends dolvik_core_inject\n", "cells/dolvik.sp")
    dolvik = replace_once(dolvik, " VCM tia\n", " VCM tia_inject\n", "cells/dolvik.sp")
    # the I branch of the pair takes the copy; Q keeps the IP's own branch
    pair = pair.replace("dolvik_iq_core", "dolvik_iq_core_inject")
    pair = replace_once(pair, ".subckt dolvik_iq ", ".subckt dolvik_iq_inject ", "cells/dolvik_iq.sp")
    pair = replace_once(pair, ".ends dolvik_iq\n", ".ends dolvik_iq_inject\n", "cells/dolvik_iq.sp")
    pair = replace_once(pair, " VDDI VDDLOI VSS dolvik_core\n", " VDDI VDDLOI VSS dolvik_core_inject\n",
                        "cells/dolvik_iq.sp")
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    (out / "branch_inject.sp").write_text(tia + "\n" + dolvik + "\n" + pair)


if __name__ == "__main__":
    main(sys.argv[1])
