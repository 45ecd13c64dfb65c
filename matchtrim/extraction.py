"""Parallel fingers of an extracted netlist merged into one device each, so a channel run keeps the schematic's pace.

Magic writes one device a finger. Fingers on the same four nets with the same model and length are one transistor,
so they become one instance with their widths, junction areas and perimeters summed and ng set to their count.
Dummies with all four terminals on one net carry no current and are left out. Every other line is kept as it is.
Run as python3 -m matchtrim.extraction IN OUT.
"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with its scale suffix, as a float."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SCALE[(found.group(2) or "").lower()]


def _device(words, models):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, or None for any other line."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or plain[4] not in models:
        return None
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    for name in ("w", "l"):
        if name not in parameters:
            raise ValueError(f"device {words[0]} has no {name}")
    return words[0], plain[:4], plain[4], parameters


def merge(text, models=("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")):
    """The netlist with every group of parallel fingers written as one device."""
    lines, groups, order = [], {}, []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0][0] not in "Xx":
            lines.append(raw)
            continue
        if raw.rstrip().endswith("\\") or any(word.startswith("+") for word in words[:1]):
            raise ValueError(f"continued lines are not read: '{raw}'")
        found = _device(words, models)
        if found is None:
            lines.append(raw)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        if len({drain, gate, source, bulk}) == 1:
            continue
        if "m" in parameters and value(parameters["m"]) != 1:
            raise ValueError(f"device {name} has m={parameters['m']}; only single fingers are merged")
        # drain and source are the same kind of diffusion, so a finger drawn the other way round is the same device
        key = (len(lines), model, gate, bulk, frozenset((drain, source)), value(parameters["l"]))
        for known in groups:
            if known[1:] == key[1:]:
                key = known
                break
        else:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "l": parameters["l"], "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "extra": {}}
            order.append(key)
            lines.append(key)
        group = groups[key]
        flipped = (drain, source) != (group["nodes"][0], group["nodes"][2])
        for parameter in SUMMED:
            source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(parameter, parameter) if flipped else parameter
            group["sums"][parameter] += value(parameters.get(source_side, "0"))
        group["count"] += 1
        for parameter, text_value in parameters.items():
            if parameter not in SUMMED + ("l", "m", "ng"):
                group["extra"].setdefault(parameter, text_value)
    written = []
    for line in lines:
        if isinstance(line, str):
            written.append(line)
            continue
        group = groups[line]
        sums = group["sums"]
        extra = " ".join(f"{name}={text_value}" for name, text_value in group["extra"].items())
        written.append(f"{group['name']} {' '.join(group['nodes'])} {line[1]} w={sums['w']:.6g} l={group['l']} "
                       f"ng={group['count']} ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} "
                       f"ps={sums['ps']:.6g}" + (f" {extra}" if extra else ""))
    return "\n".join(written) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m matchtrim.extraction IN OUT")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.exists():
        raise SystemExit(f"no extracted netlist {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text()))


if __name__ == "__main__":
    main(sys.argv)
