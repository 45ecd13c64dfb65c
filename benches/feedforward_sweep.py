"""Channel figures at tt and ss against the feed-forward capacitance of output_driver.

Each value gets a copy of the cell netlists and of the merged extraction of the drawn blocks with both feed-forward
cap_cmim (C2 and C3) resized alike, and the channel bench runs on it through signoff at tt and at ss, trimmed for that
value. signoff runs the bench at the corner and at both temperature ends, which gives the eye-centre amplitude of the
trim pattern over the settled one (edge share) at -20 and 85 C. Run from the project root after `make layouts`:
python3 benches/feedforward_sweep.py, or with --schematic to run every block from its schematic
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DENSITY = 1.5e-15 / 1e-12      # cap_cmim, F per m2
VALUES = [0.0, 0.25e-12, 0.3e-12, 0.35e-12, 0.4e-12, 0.45e-12, 0.6e-12, 0.8e-12]
CORNERS = ("tt", "ss")
WORKERS = 2
FIGURES = ("errors", "eye_height_ma", "ddj_ps", "edge_share_pct", "mod_code")


def resize(path, pattern, capacitance, form):
    text = path.read_text()
    if len(re.findall(pattern, text)) != 2:
        raise SystemExit(f"{path} has no feed-forward pair of cap_cmim")
    if capacitance == 0:
        text = re.sub(pattern, r"* \1 removed for the sweep", text)
    else:
        side = math.sqrt(capacitance / DENSITY)
        text = re.sub(pattern, form(side), text)
    path.write_text(text)


def variant(folder, capacitance, schematic):
    for part, source in (("cells", Path("build/xschem")), ("merged", Path("build/merged"))):
        (folder / part).mkdir(parents=True, exist_ok=True)
        for netlist in source.glob("*.spice"):
            shutil.copy(netlist, folder / part)
    resize(folder / "cells" / "output_driver.spice", r"(?im)^(xc[23] \S+ \S+ cap_cmim) w=\S+ l=\S+(.*)$", capacitance,
           lambda side: rf"\1 w={side:.4g} l={side:.4g}\2")
    if schematic:
        return
    resize(folder / "merged" / "output_driver.spice", r"(?m)^(X\S+ (?:gate_dummy out|gate_out dummy_load) cap_cmim) l=\S+ w=\S+$",
           capacitance, lambda side: rf"\1 l={side * 1e6:.4g}u w={side * 1e6:.4g}u")


def figures(folder, condition):
    """The channel bench's own figures in one of signoff's run folders, read from its log."""
    log = folder / "spec" / "channel" / condition / "command.log"
    if not log.exists():
        raise SystemExit(f"signoff left no {log}")
    printed = dict(re.findall(r"(?m)^([a-z_0-9]+) = (\S+)$", log.read_text()))
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise SystemExit(f"{log} has no figure {', '.join(missing)}")
    return {name: float(printed[name]) for name in FIGURES}


def run(folder, corner, schematic):
    """The corner's figures, with the edge share at both temperature ends."""
    # signoff sim exits 1 when a row is missed, which is expected on the way; only missing figures fail
    subprocess.run(["signoff", "sim", "signoff/laser_driver.toml", "channel", "--corner", corner,
                    "-D", f"netlists={folder / 'cells'}", "-D", f"merged={folder / 'merged'}", "--out", str(folder / corner),
                    *(["--schematic"] if schematic else [])],
                   capture_output=True, text=True)
    log = folder / corner / "spec" / "channel" / corner / "command.log"
    if log.exists() and "outside the code range" in log.read_text():
        return {"failed": log.read_text().strip().splitlines()[-1]}
    found = figures(folder / corner, corner)
    for end in ("-20", "85"):
        found[f"edge_share_{end}"] = figures(folder / corner, f"{corner}_temp_{end}")["edge_share_pct"]
    return found


def main():
    schematic = sys.argv[1:] == ["--schematic"]
    if sys.argv[1:] and not schematic:
        raise SystemExit("usage: python3 benches/feedforward_sweep.py [--schematic]")
    base = Path("build/sweep")
    folders = {capacitance: base / f"ff{capacitance * 1e15:.0f}" for capacitance in VALUES}
    for capacitance, folder in folders.items():
        variant(folder, capacitance, schematic)
    jobs = [(capacitance, corner) for capacitance in VALUES for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(folders[job[0]], job[1], schematic), jobs)))
    print("blocks from their schematics" if schematic else "output driver and modulation DAC extracted")
    print("| feed-forward (fF) | corner | bit errors | eye height (mA) | DDJ (ps) | mod code "
          "| eye-centre over settled, -20 C (%) | at 85 C (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for capacitance, corner in jobs:
        row = results[(capacitance, corner)]
        if "failed" in row:
            print(f"| {capacitance * 1e15:.0f} | {corner} | {row['failed']} | | | | | |", flush=True)
            continue
        print(f"| {capacitance * 1e15:.0f} | {corner} | {row['errors']:.0f} | {row['eye_height_ma']:.2f} | {row['ddj_ps']:.1f} "
              f"| {row['mod_code']:.0f} | {row['edge_share_-20']:+.1f} | {row['edge_share_85']:+.1f} |", flush=True)


if __name__ == "__main__":
    sys.exit(main())
