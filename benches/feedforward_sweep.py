"""Data-dependent jitter and eye height at tt against the feed-forward capacitance of output_driver.

Each value gets a copy of the cell netlists with both feed-forward cap_cmim (C2 and C3) resized, and the channel bench
runs on it through signoff. Run from the project root after `make netlists`: python3 benches/feedforward_sweep.py
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

DENSITY = 1.5e-15 / 1e-12      # cap_cmim, F per m2
VALUES = [0.0, 0.5e-12, 0.75e-12, 1.0e-12, 1.25e-12]
FIGURES = ("errors", "eye_height_ma", "ddj_ps", "mod_code")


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


def figures(log):
    found = dict(re.findall(r"(\w+)=([-\d.e+]+)", log.split("channel tt:", 1)[-1].split("\n", 1)[0]))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"the channel bench printed no {', '.join(missing)}:\n{log}")
    return [float(found[name]) for name in FIGURES]


def main():
    source, base = Path("build/xschem"), Path("build/sweep")
    rows = []
    for capacitance in VALUES:
        folder = base / f"ff{capacitance * 1e15:.0f}"
        variant(source, folder / "cells", capacitance)
        done = subprocess.run(["signoff", "sim", "signoff/laser_driver.toml", "channel", "--corner", "tt",
                               "-D", f"netlists={folder / 'cells'}", "--out", str(folder / "signoff")],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"signoff sim failed at {capacitance * 1e15:.0f} fF:\n{done.stdout}{done.stderr}")
        rows.append([capacitance * 1e15, *figures(done.stdout)])
        print(f"{rows[-1][0]:.0f} fF: " + ", ".join(f"{name} = {value:g}" for name, value in zip(FIGURES, rows[-1][1:])), flush=True)
    print("\n| feed-forward (fF) | errors | eye height (mA) | DDJ (ps) | mod code |")
    print("|---|---|---|---|---|")
    for row in rows:
        print(f"| {row[0]:.0f} | {row[1]:.0f} | {row[2]:.2f} | {row[3]:.1f} | {row[4]:.0f} |")


if __name__ == "__main__":
    sys.exit(main())
