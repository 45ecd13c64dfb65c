"""Datasheet plots and the electrical characteristics table, from the folder of a signoff run."""

import collections
import csv
import dataclasses
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

SCRIPT = "python3 -m matchtrim.datasheet"
CONFIG = Path("signoff/laser_driver.toml")
PENDING = Path("signoff/pending")
DOC = Path("doc")
TYPICAL = "tt"
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100
LARGEST_PNG = 100_000
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOG_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
LOG_TEXT = re.compile(r"^worst lv pair: \S+ \S+$")
CELL_LINE = re.compile(r"^\* (\w+)$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by the project$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (missed|met|measured|not measured)\b")
IMAGE_LINE = re.compile(r"^\s*\.\. (?:image|figure):: (\S+)\s*$")
NOMINAL = {"temp": 27.0, "vdd": 1.2, "vddh": 3.3, "vf_offset": 0.0}
MOD_NOMINAL_BIAS = 25
POWER_TOLERANCE_MW = 0.01


class DatasheetError(RuntimeError):
    pass


@dataclasses.dataclass
class Entry:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def folder(self):
        return self.where.replace(" ", "_").replace("=", "_")


@dataclasses.dataclass
class Spec:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False


@dataclasses.dataclass
class Line:
    spec: Spec
    minimum: float | None
    typical: str
    maximum: float | None
    status: str
    netlist: str


# reading

def _need(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    return path


def read_log(path):
    """Figures of a command bench's log, lines "name = number". Any other line is an error."""
    figures = {}
    for number, line in enumerate(_need(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or LOG_TEXT.match(line):
            continue
        found = LOG_LINE.match(line)
        if not found:
            raise DatasheetError(f"{path}:{number}: cannot read '{line}'")
        name, text = found.groups()
        value = _finite(text, f"{path}:{number}", name)
        if name in figures:
            raise DatasheetError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def _finite(text, place, name):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place}: {name} is {text}")
    return value


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} has no figure {name}")
    return figures[name]


def _table(path, header):
    """(line number, fields) of a CSV file under its expected header."""
    with open(_need(path), newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != list(header):
        raise DatasheetError(f"{path}: the first line must be {','.join(header)}")
    return list(enumerate(rows[1:], 2))


def read_values(path):
    """The rows of values.csv, each value finite."""
    entries = []
    for number, fields in _table(path, VALUES_HEADER):
        if len(fields) != len(VALUES_HEADER) or not all(field.strip() for field in fields):
            raise DatasheetError(f"{path}:{number}: cannot read '{','.join(fields)}'")
        row, where, text, unit, netlist = fields
        value = _finite(text, f"{path}:{number}", f"{row} at {where}")
        entries.append(Entry(row, where, value, unit, netlist))
    if not entries:
        raise DatasheetError(f"{path} holds no values")
    return entries


def read_specs(config):
    """Every [[spec]] row of the configuration and its included files, in their order."""
    specs = []
    for path in _included(Path(config)):
        with open(path, "rb") as file:
            try:
                for item in tomllib.load(file).get("spec", []):
                    bench, _, name = item["figure"].partition(".")
                    specs.append(Spec(item["name"], bench, name, item.get("unit", ""), item.get("about", item["name"]),
                                      item.get("min"), item.get("max"), item.get("stretch", False)))
            except (tomllib.TOMLDecodeError, KeyError) as error:
                raise DatasheetError(f"{path}: cannot read its rows ({error})") from None
    if not specs:
        raise DatasheetError(f"{config} has no [[spec]] rows")
    return specs


def _included(config):
    with open(_need(config), "rb") as file:
        include = tomllib.load(file).get("include", [])
    include = [include] if isinstance(include, str) else include
    return [_need(path) for path in include] + [config]


def read_pending(path, name):
    """Rows of the configuration that stand in the pending list."""
    rows = set()
    for line in _need(path).read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(f"{name}:spec:"):
            rows.add(key.split(":", 2)[2])
    return rows


def read_netlists(run, entries, specs, more=()):
    """Cells taken from layouts and from schematics, for each bench behind the values and each (bench, folder) of more."""
    benches = {spec.name: spec.bench for spec in specs}
    found = {}
    folders = [(benches[entry.row], run / "spec" / benches[entry.row] / entry.folder) for entry in entries]
    for bench, folder in folders + list(more):
        extracted, cells = set(), set()
        for line in _need(folder / "cells.spice").read_text().splitlines():
            if match := EXTRACTED_LINE.match(line):
                extracted.add(match.group(1))
            elif match := CELL_LINE.match(line):
                cells.add(match.group(1))
        if not cells:
            raise DatasheetError(f"{folder / 'cells.spice'} names no cells")
        netlist = (tuple(sorted(extracted)), tuple(sorted(cells - extracted)))
        if found.setdefault(bench, netlist) != netlist:
            raise DatasheetError(f"the {bench} runs do not all take the same cells from layouts ({folder})")
    return found


def netlist_text(netlists):
    """A sentence for each group of benches that took the same cells from layouts."""
    groups = {}
    for bench, netlist in netlists.items():
        groups.setdefault(netlist, []).append(bench)
    text = []
    for (extracted, schematic), benches in groups.items():
        who = "Every run" if len(groups) == 1 else f"The {_words(benches)} runs"
        if extracted:
            text.append(f"{who} took {_words(extracted)} from {'its layout' if len(extracted) == 1 else 'their layouts'}, "
                        f"extracted by the project, and {_words(schematic) or 'no cell'} from their schematics.")
        else:
            text.append(f"{who} took {_words(schematic)} from their schematics.")
    return " ".join(text)


# electrical characteristics

def limit_text(spec):
    if spec.minimum is not None and spec.maximum is not None:
        return f"{_number(spec.minimum)} to {_number(spec.maximum)}"
    if spec.minimum is not None:
        return f"at least {_number(spec.minimum)}"
    if spec.maximum is not None:
        return f"at most {_number(spec.maximum)}"
    return "none"


def read_verdicts(path):
    """Each row's verdict as signoff gave it in the run's report: met, not met, or reported."""
    try:
        spec = json.loads(_need(path).read_text())["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
        verdicts = {item["name"]: {"pass": "met", "fail": "not met", "error": "not measured"}[item["status"]]
                    for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read the spec check's verdicts ({error})") from None
    for note in notes:
        if match := STRETCH_NOTE.match(note):
            verdicts[match.group(1)] = {"missed": "not met (stretch)", "met": "met (stretch)", "measured": "reported",
                                        "not measured": "not measured (stretch)"}[match.group(2)]
    if not verdicts:
        raise DatasheetError(f"{path} gives no row a verdict")
    return verdicts


def summarise(spec, entries, status):
    """Least, typical and greatest value of one row over its corners, conditions and samples, with its verdict."""
    if not entries:
        raise DatasheetError(f"row {spec.name} has no values")
    for entry in entries:
        if entry.row != spec.name:
            raise DatasheetError(f"value of row {entry.row} given for row {spec.name}")
        if entry.unit != spec.unit:
            raise DatasheetError(f"row {spec.name} at {entry.where} is in {entry.unit}, its limit in {spec.unit}")
    values = [entry.value for entry in entries]
    typical = sorted(entry.value for entry in entries if entry.corner == TYPICAL)
    if len(typical) == 1:
        typical_text = _number(typical[0])
    elif typical:
        typical_text = f"{_number(typical[0])} to {_number(typical[-1])}"
    else:
        typical_text = ""
    netlist = ", ".join(sorted({entry.netlist for entry in entries}))
    return Line(spec, min(values), typical_text, max(values), status, netlist)


def characteristics(specs, entries, pending, verdicts):
    """One line a row, with signoff's verdict. A row without values must stand in the pending list."""
    known = {spec.name for spec in specs}
    unknown = sorted({entry.row for entry in entries} - known)
    if unknown:
        raise DatasheetError(f"values.csv has rows that the configuration does not hold: {', '.join(unknown)}")
    lines = []
    for spec in specs:
        mine = [entry for entry in entries if entry.row == spec.name]
        if mine:
            if spec.name not in verdicts:
                raise DatasheetError(f"the run's report gives row {spec.name} no verdict")
            lines.append(summarise(spec, mine, verdicts[spec.name]))
        elif spec.name in pending:
            lines.append(Line(spec, None, "", None, "not measured", ""))
        elif spec.stretch and verdicts.get(spec.name) == "not measured (stretch)":
            lines.append(Line(spec, None, "", None, verdicts[spec.name], ""))
        else:
            raise DatasheetError(f"row {spec.name} has no values and is not pending")
    return lines


def _words(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def _number(value):
    return "" if value is None else f"{value:.4g}"


def table(lines, run, config, netlists):
    text = [
        f".. generated by {SCRIPT} from the run in {run} of {config}, not edited by hand",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 12 8 10 8 10 6 12 10",
        "",
    ]
    header = ["Parameter", "Row", "Minimum", "Typical (tt)", "Maximum", "Limit", "Unit", "Status", "Netlist"]
    for cells in [header] + [[line.spec.about, f"``{line.spec.name}``", _number(line.minimum), line.typical,
                              _number(line.maximum), limit_text(line.spec), line.spec.unit, line.status, line.netlist]
                             for line in lines]:
        text.append(f"   * - {cells[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    text += ["", f"Minimum and maximum are taken over every corner, condition and sample of the row. "
                 f"{netlist_text(netlists)}", ""]
    return "\n".join(text)


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return pyplot


def _render(pyplot, figure_, caption):
    """The figure as PNG bytes, with its caption line at the foot."""
    from PIL import Image, PngImagePlugin

    figure_.text(0.01, 0.005, "\n".join(textwrap.wrap(caption, 150)), fontsize=6, color="0.3", va="bottom")
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure_)

    # a palette of 128 colours keeps the overlaid eye traces under the size limit
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", SCRIPT)
    image = io.BytesIO()
    Image.open(buffer).convert("RGB").quantize(128).save(image, format="png", optimize=True, pnginfo=text)
    return image.getvalue()


def read_junction(path):
    with np.load(_need(path)) as data:
        missing = {"time", "current", "delay", "period", "start", "skip", "bits"} - set(data.files)
        if missing:
            raise DatasheetError(f"{path} lacks {', '.join(sorted(missing))}")
        junction = {name: data[name] for name in data.files}
    if junction["time"].shape != junction["current"].shape or len(junction["time"]) < 2:
        raise DatasheetError(f"{path}: time and current differ in length or are empty")
    if not (np.all(np.isfinite(junction["time"])) and np.all(np.isfinite(junction["current"]))):
        raise DatasheetError(f"{path}: the waveform holds a value that is not a number")
    return junction


def eye_traces(junction):
    """Phase from the eye centre (UI) and current (mA) of every judged bit, one UI either side, NaN between bits."""
    time, current = junction["time"].astype(float), junction["current"].astype(float) * 1e3
    period, delay, start = float(junction["period"]), float(junction["delay"]), float(junction["start"])
    phases, currents = [], []
    for bit in range(int(junction["skip"]), len(junction["bits"])):
        centre = start + bit * period + delay
        first, last = np.searchsorted(time, [centre - period, centre + period])
        if last - first < 2:
            raise DatasheetError(f"the junction current does not cover bit {bit}")
        phases += [(time[first:last] - centre) / period, [np.nan]]
        currents += [current[first:last], [np.nan]]
    return np.concatenate(phases), np.concatenate(currents)


def plot_eyes(pyplot, run, corners, caption):
    figure_, axes = pyplot.subplots(1, len(corners), figsize=SIZE, sharey=True, squeeze=False, layout="constrained")
    axes = axes[0]
    for axis, corner in zip(axes, corners):
        folder = run / "spec/channel" / corner
        phase, current = eye_traces(read_junction(folder / "junction.npz"))
        figures = read_log(folder / "command.log")
        axis.plot(phase, current, color=COLOURS.get(corner, "k"), linewidth=0.4, alpha=0.5)
        axis.set_title(f"{corner}\neye {figure(figures, 'eye_height_ma', folder):.2f} mA, "
                       f"DDJ {figure(figures, 'ddj_ps', folder):.1f} ps")
        axis.set_xlabel("time from eye centre (UI)")
        axis.set_xlim(-1, 1)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("junction current (mA)")
    figure_.suptitle("PRBS7 eye of the VCSEL junction current, 10 Gb/s, trimmed at 27 C")
    figure_.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    return _render(pyplot, figure_, caption)


def read_points(path):
    """The trim-pattern eyes of one run: code, conditions, amplitude and mean."""
    fields = ["mod", "bias", "temp", "vdd", "vddh", "vf_offset", "amplitude_ma", "mean_ma"]
    points = []
    for number, row in _table(path, fields):
        try:
            values = [float(text) for text in row]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read '{','.join(row)}'") from None
        if len(values) != len(fields) or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number}: cannot read '{','.join(row)}'")
        points.append(dict(zip(fields, values)))
    if not points:
        raise DatasheetError(f"{path} holds no points")
    return points


def nominal(point):
    return all(abs(point[name] - value) < 1e-9 for name, value in NOMINAL.items())


def plot_trim_codes(pyplot, folders, caption):
    figure_, (modulation, bias) = pyplot.subplots(1, 2, figsize=SIZE, layout="constrained")
    for corner in CORNERS:
        mine = [folder for folder in folders if folder.name.split("_")[0] == corner]
        codes, amplitudes, bias_codes, means = [], [], [], []
        for folder in mine:
            trimmed = figure(read_log(folder / "command.log"), "mod_code", folder / "command.log")
            for point in filter(nominal, read_points(folder / "trim_points.csv")):
                if point["bias"] == MOD_NOMINAL_BIAS:
                    codes.append(point["mod"])
                    amplitudes.append(point["amplitude_ma"])
                if point["mod"] == trimmed:
                    bias_codes.append(point["bias"])
                    means.append(point["mean_ma"])
        if not codes or not bias_codes:
            raise DatasheetError(f"no trim points at 27 C and nominal supplies for corner {corner}")
        style = dict(color=COLOURS[corner], marker="o", markersize=3, linestyle="none", alpha=0.6, label=corner)
        modulation.plot(codes, amplitudes, **style)
        bias.plot(bias_codes, means, **style)
    for axis, target, name in ((modulation, 4.0, "mod"), (bias, 6.0, "bias")):
        axis.axhspan(target * 0.95, target * 1.05, color="0.9", zorder=0)
        axis.axhline(target, color="0.5", linewidth=0.8)
        axis.set_xlabel(f"{name} code")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left")
    modulation.set_ylabel("eye-centre amplitude (mA)")
    bias.set_ylabel("mean junction current (mA)")
    figure_.suptitle("trim search at 27 C and nominal supplies, every sample, 5% band shaded")
    figure_.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    return _render(pyplot, figure_, caption)


def flatness_sweep(figures, path):
    """Forward voltage (V) and amplitude (mA) of a flatness log's mod_vfNNN_ma figures."""
    sweep = sorted((int(name[6:-3]) / 100, value) for name, value in figures.items()
                   if re.fullmatch(r"mod_vf\d{3}_ma", name))
    if len(sweep) < 2:
        raise DatasheetError(f"{path} has fewer than two mod_vfNNN_ma figures")
    return np.array(sweep).T


def plot_flatness(pyplot, folders, caption):
    figure_, axis = pyplot.subplots(figsize=SIZE, layout="constrained")
    for folder, colour in zip(folders, ("tab:blue", "tab:orange", "tab:red")):
        forward, amplitude = flatness_sweep(read_log(folder / "command.log"), folder / "command.log")
        temperature = folder.name.split("temp_")[-1]
        axis.plot(forward, amplitude, marker="o", markersize=3, color=colour, label=f"ss, {temperature} C")
    axis.axvspan(1.6, 2.3, color="0.92", zorder=0)
    axis.set_xlabel("VCSEL forward voltage at 8 mA (V)")
    axis.set_ylabel("eye-centre amplitude (mA)")
    axis.set_title("modulation amplitude against forward voltage at ss, vddh 3.15 V, row range 1.6 to 2.3 V shaded")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left")
    figure_.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    return _render(pyplot, figure_, caption)


def condition(folder):
    """Corner, temperature, vddh and sample of a trim run's folder, as tt_temp_-20_vddh_3.15_sample_1."""
    found = re.fullmatch(r"([a-z]+)_temp_(-?[\d.]+)_vddh_([\d.]+)_sample_(\d+)", folder.name)
    if not found:
        raise DatasheetError(f"cannot read the conditions of trim run {folder}")
    return found.group(1), found.group(2), found.group(3), int(found.group(4))


def runs_text(folders):
    """Trim runs by corner and sample, as 'ff sample 3 (4 runs)'."""
    groups = collections.Counter(f"{corner} sample {sample}" for corner, _, _, sample in map(condition, folders))
    return ", ".join(f"{name} ({count} run{'s' if count > 1 else ''})" for name, count in sorted(groups.items()))


def plot_trimmed(pyplot, folders, caption):
    figure_, (modulation, bias) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    labels = []
    for folder in folders:
        figures = read_log(folder / "command.log")
        corner, temperature, vddh, sample = condition(folder)
        label = f"{corner}\n{temperature}\n{vddh}"
        labels += [] if label in labels else [label]
        position = labels.index(label) + 0.15 * (sample - 2)
        for axis, name in ((modulation, "mod"), (bias, "bias")):
            axis.plot(position, figure(figures, f"{name}_ma", folder), "o", color=COLOURS.get(corner, "k"), markersize=3)
            axis.plot(position, figure(figures, f"{name}_untrimmed_ma", folder), "o", markersize=3,
                      markerfacecolor="none", markeredgecolor="0.6")
    for axis, target, name in ((modulation, 4.0, "modulation (mA)"), (bias, 6.0, "bias (mA)")):
        axis.axhspan(target * 0.95, target * 1.05, color="0.9", zorder=0)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    bias.set_xticks(range(len(labels)), labels, fontsize=6)
    modulation.set_title("after trim (filled, farthest of Vf 1.6, 1.85 and 2.3 V) and at codes 40 and 25 (open)")
    bias.set_xlabel("corner, temperature (C), vddh (V), three mismatch samples each", fontsize=7)
    figure_.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    return _render(pyplot, figure_, caption)


def power_split(figures, path):
    parts = {name: figure(figures, f"power_{name}_mw", path) for name in ("vdd", "out", "internal")}
    total = figure(figures, "power_mw", path)
    if abs(sum(parts.values()) - total) > POWER_TOLERANCE_MW:
        raise DatasheetError(f"{path}: the power split adds to {sum(parts.values()):.4f} mW, not power_mw {total:.4f}")
    return parts, total


def plot_power(pyplot, folder, limit, caption):
    parts, total = power_split(read_log(folder / "command.log"), folder / "command.log")
    names = {"vdd": "vdd domain", "out": "vddh, current through out", "internal": "vddh, the rest"}
    figure_, axis = pyplot.subplots(figsize=SIZE, layout="constrained")
    left = 0.0
    for (name, value), colour in zip(parts.items(), ("tab:blue", "tab:orange", "tab:gray")):
        axis.barh(0, value, left=left, color=colour, label=f"{names[name]}, {value:.1f} mW")
        axis.text(left + value / 2, 0, f"{value:.1f}", ha="center", va="center", color="white", fontsize=9)
        left += value
    axis.axvline(limit, color="tab:red", linewidth=1, label=f"limit {limit:g} mW")
    axis.set_yticks([])
    axis.set_xlabel("power (mW)")
    axis.set_xlim(0, limit * 1.1)
    axis.set_ylim(-0.8, 1.2)
    axis.set_title(f"power at tt with PRBS7 running, {total:.1f} mW in all")
    axis.legend(loc="upper left", ncols=2)
    figure_.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    return _render(pyplot, figure_, caption)


# checks between the table and the logs the plots read

def agree(entries, row, where, value, path):
    found = [entry for entry in entries if entry.row == row and entry.where == where]
    if not found:
        raise DatasheetError(f"values.csv has no {row} at {where}")
    if abs(found[0].value - value) > 1e-5 * max(1.0, abs(value)):
        raise DatasheetError(f"{path} gives {value:g} for {row} at {where}, values.csv {found[0].value:g}")


def run_folders(run, entries, row, bench):
    """The run folder of each value of a row, with the value."""
    found = [(entry, run / "spec" / bench / entry.folder) for entry in entries if entry.row == row]
    if not found:
        raise DatasheetError(f"values.csv has no {row} rows, so the {bench} runs cannot be found")
    for _, folder in found:
        if not folder.is_dir():
            raise DatasheetError(f"run folder {folder} is missing")
    return found


def _number_line(line):
    found = LOG_LINE.match(line.strip())
    try:
        return bool(found) and math.isfinite(float(found.group(2)))
    except ValueError:
        return False


def trim_runs(run, entries):
    """Trim run folders that gave figures, and those of runs that gave none.

    signoff leaves a row out of values.csv when one of its runs gave no value, and the trim rows are then found from
    their folders. A log with no line "name = number" is a run that gave none; any other log must read whole.
    """
    if any(entry.row == "mod_trimmed" for entry in entries):
        return [folder for _, folder in run_folders(run, entries, "mod_trimmed", "trim")], []
    done, failed = [], []
    for folder in sorted(path for path in (run / "spec" / "trim").glob("*") if path.is_dir()):
        log = _need(folder / "command.log")
        if any(_number_line(line) for line in log.read_text().splitlines()):
            figures = read_log(log)
            for name in ("mod_ma", "bias_ma"):
                figure(figures, name, log)
            done.append(folder)
        else:
            failed.append(folder)
    if not done:
        raise DatasheetError(f"no trim run in {run / 'spec' / 'trim'} gave figures")
    return done, failed


def check_images(document, made=()):
    """Every picture that the document shows exists or is among those being made."""
    missing = [name for line in _need(document).read_text().splitlines()
               if (match := IMAGE_LINE.match(line)) and (name := match.group(1)) not in made
               and not (document.parent / name).exists()]
    if missing:
        raise DatasheetError(f"{document} shows pictures that are missing: {', '.join(missing)}")


def build(run, config=CONFIG, doc=DOC, pending=PENDING):
    run, config, doc = Path(run), Path(config), Path(doc)
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} is missing: run signoff run {config} first")
    _need(doc / "datasheet.rst")
    entries = read_values(run / "spec/values.csv")
    specs = read_specs(config)
    lines = characteristics(specs, entries, read_pending(pending, config.stem), read_verdicts(run / "report.json"))
    trims, untrimmed = trim_runs(run, entries)
    netlists = read_netlists(run, entries, specs, [("trim", folder) for folder in trims])
    plotted = {netlists.get(bench) for bench in ("channel", "trim", "flatness")}
    if len(plotted) != 1 or None in plotted:
        raise DatasheetError("the channel, trim and flatness runs do not take the same cells from layouts")
    extracted = _words(plotted.pop()[0]) or "no cell"

    channels = run_folders(run, entries, "eye_height", "channel")
    flats = run_folders(run, entries, "flatness", "flatness")
    if sorted(entry.where for entry, _ in channels) != sorted(CORNERS):
        raise DatasheetError(f"the channel runs are at {', '.join(entry.where for entry, _ in channels)}, "
                             f"not {', '.join(CORNERS)}")

    # the logs that the plots read must give the figures of the table
    measured_trims = run_folders(run, entries, "mod_trimmed", "trim") if not untrimmed else []
    for entry, folder in channels + measured_trims + flats:
        figures = read_log(folder / "command.log")
        checks = {"eye_height": [("eye_height", "eye_height_ma")], "flatness": [("flatness", "mod_change_pct")],
                  "mod_trimmed": [("mod_trimmed", "mod_ma"), ("bias_trimmed", "bias_ma")]}[entry.row]
        for row, name in checks:
            agree(entries, row, entry.where, figure(figures, name, folder / "command.log"), folder / "command.log")
    typical = run / "spec/channel" / TYPICAL
    agree(entries, "power", TYPICAL, figure(read_log(typical / "command.log"), "power_mw", typical), typical / "command.log")
    power = next((spec for spec in specs if spec.name == "power"), None)
    if power is None or power.maximum is None:
        raise DatasheetError(f"{config} has no power row with a maximum")
    channels, flats = ([folder for _, folder in found] for found in (channels, flats))

    pyplot = _pyplot()
    caption = lambda what: f"{what}, {extracted} extracted, other cells schematic. Plot by matchtrim.datasheet from the " \
                           f"{config} run in {run}."
    gave_none = f" Trim runs that gave no value: {runs_text(untrimmed)}." if untrimmed else ""
    plots = {
        "datasheet_eye.png": plot_eyes(pyplot, run, CORNERS, caption("Channel bench at tt, ss and ff")),
        "datasheet_trim_codes.png": plot_trim_codes(pyplot, channels + trims, caption("Channel and trim benches") + gave_none),
        "datasheet_flatness.png": plot_flatness(pyplot, flats, caption("Flatness bench")),
        "datasheet_trimmed.png": plot_trimmed(pyplot, trims, caption("Trim bench") + gave_none),
        "datasheet_power.png": plot_power(pyplot, typical, power.maximum, caption("Channel bench at tt")),
    }
    for name, image in plots.items():
        if len(image) > LARGEST_PNG:
            raise DatasheetError(f"plot {name} takes {len(image)} bytes, over {LARGEST_PNG}")
    check_images(doc / "datasheet.rst", plots)

    # nothing is written until every input has been read
    written = []
    for name, image in plots.items():
        (doc / name).write_bytes(image)
        written.append(doc / name)
    (doc / "datasheet_table.rst").write_text(table(lines, run, config, netlists))
    written.append(doc / "datasheet_table.rst")
    return written


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1].startswith("-")):
        raise SystemExit(f"usage: {SCRIPT} [RUN_FOLDER]")
    try:
        written = build(argv[1] if len(argv) == 2 else "build/signoff/laser_driver")
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    for path in written:
        print(path)


if __name__ == "__main__":
    main(sys.argv)
