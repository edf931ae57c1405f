#!/usr/bin/env python3
"""Counts the violations in the kit deck's report databases; fails on any, or if the deck did not finish."""
import sys
from pathlib import Path

import klayout.rdb as rdb

folder = Path(sys.argv[1])
reports = sorted(folder.glob("*.lyrdb"))
log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
if not reports or "Total DRC Run time" not in log:
    sys.exit(f"DRC: the kit deck did not run to its end; see {folder}/run.log")
errors = 0
for path in reports:
    database = rdb.ReportDatabase("drc")
    database.load(str(path))
    for category in database.each_category():
        if category.num_items():
            errors += category.num_items()
            print(f"  {category.name()}: {category.num_items()}  {category.description[:100]}")
print(f"DRC errors: {errors}")
sys.exit(1 if errors else 0)
