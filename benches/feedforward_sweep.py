"""Data-dependent jitter and eye height at tt against the feed-forward capacitance of output_driver.

Each value gets a copy of the cell netlists with both feed-forward cap_cmim (C2 and C3) resized, and the channel bench
runs on it through signoff. Run from the project root after `make netlists`: python3 benches/feedforward_sweep.py
"""

import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

DENSITY = 1.5e-15 / 1e-12      # cap_cmim, F per m2
VALUES = [0.0, 0.5e-12, 0.75e-12, 1.0e-12, 1.25e-12]
FIGURES = ("function_tt", "eye_height", "ddj", "power")


def variant(source, folder, capacitance):
    folder.mkdir(parents=True, exist_ok=True)
    for netlist in source.glob("*.spice"):
        shutil.copy(netlist, folder)
    driver = folder / "output_driver.spice"
    text = driver.read_text()
    pattern = r"(?im)^(xc[23] \S+ \S+ cap_cmim) w=\S+ l=\S+(.*)$"
    if len(re.findall(pattern, text)) != 2:
        raise SystemExit("output_driver has no feed-forward pair XC2, XC3 of cap_cmim")
    if capacitance == 0:
        text = re.sub(pattern, r"* \1 removed for the sweep", text)
    else:
        side = math.sqrt(capacitance / DENSITY)
        text = re.sub(pattern, rf"\1 w={side:.4g} l={side:.4g}\2", text)
    driver.write_text(text)


def figures(folder):
    """The rows' figures from the table that signoff leaves for datasheets."""
    table = folder / "spec" / "values.csv"
    if not table.exists():
        raise SystemExit(f"signoff left no {table}")
    rows = {row["row"]: float(row["value"]) for row in csv.DictReader(table.open()) if row["where"] == "tt"}
    missing = [name for name in FIGURES if name not in rows]
    if missing:
        raise SystemExit(f"{table} has no row {', '.join(missing)}")
    return [rows[name] for name in FIGURES]


def main():
    source, base = Path("build/xschem"), Path("build/sweep")
    rows = []
    for capacitance in VALUES:
        folder = base / f"ff{capacitance * 1e15:.0f}"
        variant(source, folder / "cells", capacitance)
        subprocess.run(["signoff", "sim", "signoff/laser_driver.toml", "channel", "--corner", "tt",
                               "-D", f"netlists={folder / 'cells'}", "--out", str(folder / "signoff")],
                       capture_output=True, text=True)
        # signoff sim exits 1 when a row is missed, which is expected on the way; only missing figures fail
        rows.append([capacitance * 1e15, *figures(folder / "signoff")])
        print(f"{rows[-1][0]:.0f} fF: " + ", ".join(f"{name} = {value:g}" for name, value in zip(FIGURES, rows[-1][1:])), flush=True)
    print("\n| feed-forward (fF) | bit errors | eye height (mA) | DDJ (ps) | power (mW) |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row[0]:.0f} | {row[1]:.0f} | {row[2]:.2f} | {row[3]:.1f} | {row[4]:.1f} |")


if __name__ == "__main__":
    sys.exit(main())
