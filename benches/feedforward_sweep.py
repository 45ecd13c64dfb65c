"""Channel figures at tt against the feed-forward capacitance of output_driver.

Each value gets a copy of the cell netlists with both feed-forward cap_cmim (C2 and C3) resized, and the channel bench
runs on it through signoff, on the schematic, twice: trimmed for that value, and at the codes that the trim gives for the design value,
so that the feed-forward's share of the eye-centre amplitude can be read off. Run from the project root after
`make netlists`: python3 benches/feedforward_sweep.py
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DENSITY = 1.5e-15 / 1e-12      # cap_cmim, F per m2
VALUES = [0.0, 0.4e-12, 0.6e-12, 0.8e-12, 1.0e-12]
DESIGN = 0.8e-12
FIGURES = ("errors", "eye_height_ma", "ddj_ps", "power_mw", "edge_share_pct", "step_ua", "mod_code", "bias_code")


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


def run(folder, cells, codes=None):
    environment = dict(os.environ)
    if codes:
        environment["MATCHTRIM_CODES"] = ",".join(str(code) for code in codes)
    # signoff sim exits 1 when a row is missed, which is expected on the way; only missing figures fail
    subprocess.run(["signoff", "sim", "signoff/laser_driver.toml", "channel", "--corner", "tt", "--schematic",
                    "-D", f"netlists={cells}", "--out", str(folder)], capture_output=True, text=True, env=environment)
    return figures(folder)


def main():
    source, base = Path("build/xschem"), Path("build/sweep")
    design = base / f"ff{DESIGN * 1e15:.0f}"
    variant(source, design / "cells", DESIGN)
    _, design_codes = run(design / "trimmed", design / "cells")
    rows = []
    for capacitance in VALUES:
        folder = base / f"ff{capacitance * 1e15:.0f}"
        variant(source, folder / "cells", capacitance)
        trimmed, codes = run(folder / "trimmed", folder / "cells")
        fixed, _ = run(folder / "fixed", folder / "cells", design_codes)
        rows.append([capacitance * 1e15, *trimmed, fixed[4]])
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
