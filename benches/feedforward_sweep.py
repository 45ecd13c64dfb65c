"""Channel figures at tt against the feed-forward capacitance of output_driver.

Each value gets a copy of the cell netlists and of the merged extraction of the drawn blocks with both feed-forward
cap_cmim (C2 and C3) resized alike, and the channel bench runs on it through signoff twice: trimmed for that value,
and at the codes that the trim gives for the design value, so that the feed-forward's share of the eye-centre
amplitude can be read off. Run from the project root after `make layouts`: python3 benches/feedforward_sweep.py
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
VALUES = [0.0, 0.4e-12, 0.5e-12, 0.6e-12, 0.7e-12, 0.8e-12]
DESIGN = 0.6e-12
WORKERS = 4
FIGURES = ("errors", "eye_height_ma", "ddj_ps", "power_mw", "edge_share_pct", "step_ua", "mod_code", "bias_code")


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


def variant(folder, capacitance):
    for part, source in (("cells", Path("build/xschem")), ("merged", Path("build/merged"))):
        (folder / part).mkdir(parents=True, exist_ok=True)
        for netlist in source.glob("*.spice"):
            shutil.copy(netlist, folder / part)
    resize(folder / "cells" / "output_driver.spice", r"(?im)^(xc[23] \S+ \S+ cap_cmim) w=\S+ l=\S+(.*)$", capacitance,
           lambda side: rf"\1 w={side:.4g} l={side:.4g}\2")
    resize(folder / "merged" / "output_driver.spice", r"(?m)^(X\S+ (?:gate_dummy out|gate_out dummy_load) cap_cmim) l=\S+ w=\S+$",
           capacitance, lambda side: rf"\1 l={side * 1e6:.4g}u w={side * 1e6:.4g}u")


def figures(folder):
    """The channel bench's own figures at tt, read from its log, with the trimmed codes."""
    log = folder / "spec" / "channel" / "tt" / "command.log"
    if not log.exists():
        raise SystemExit(f"signoff left no {log}")
    printed = dict(re.findall(r"(?m)^([a-z_0-9]+) = (\S+)$", log.read_text()))
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise SystemExit(f"{log} has no figure {', '.join(missing)}")
    values = [float(printed[name]) for name in FIGURES]
    return values, [int(values[FIGURES.index("mod_code")]), int(values[FIGURES.index("bias_code")])]


def run(folder, codes=None):
    environment = dict(os.environ)
    if codes:
        environment["MATCHTRIM_CODES"] = ",".join(str(code) for code in codes)
    # signoff sim exits 1 when a row is missed, which is expected on the way; only missing figures fail
    subprocess.run(["signoff", "sim", "signoff/laser_driver.toml", "channel", "--corner", "tt",
                    "-D", f"netlists={folder / 'cells'}", "-D", f"merged={folder / 'merged'}", "--out", str(folder / "run")],
                   capture_output=True, text=True, env=environment)
    return figures(folder / "run")


def main():
    base = Path("build/sweep")
    folders = {capacitance: base / f"ff{capacitance * 1e15:.0f}" for capacitance in VALUES}
    for capacitance, folder in folders.items():
        variant(folder / "trimmed", capacitance)
        variant(folder / "fixed", capacitance)
    with ThreadPoolExecutor(WORKERS) as pool:
        trimmed = list(pool.map(lambda folder: run(folder / "trimmed"), folders.values()))
    design_codes = trimmed[VALUES.index(DESIGN)][1]
    with ThreadPoolExecutor(WORKERS) as pool:
        fixed = list(pool.map(lambda folder: run(folder / "fixed", design_codes), folders.values()))
    rows = []
    for capacitance, (values, _), (held, _) in zip(VALUES, trimmed, fixed):
        rows.append([capacitance * 1e15, *values, held[4]])
        print(f"{rows[-1][0]:.0f} fF: " + ", ".join(f"{value:g}" for value in rows[-1][1:]), flush=True)
    print(f"\nfixed codes: mod {design_codes[0]}, bias {design_codes[1]}")
    print("| feed-forward (fF) | bit errors | eye height (mA) | DDJ (ps) | power (mW) | mod code | edge share, trimmed (%) "
          "| step (uA) | edge share at fixed codes (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row[0]:.0f} | {row[1]:.0f} | {row[2]:.2f} | {row[3]:.1f} | {row[4]:.1f} | {row[7]:.0f} | {row[5]:.1f} "
              f"| {row[6]:.0f} | {row[9]:.1f} |")


if __name__ == "__main__":
    sys.exit(main())
