"""Just enough of a SPICE reader to find every terminal of every thin-oxide transistor below a top instance."""

import dataclasses
import re

import numpy as np

LOW_VOLTAGE = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)


def _logical_lines(text):
    # xschem comments out its top cell's .subckt and .ends
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    lines = []
    for raw in text.lower().splitlines():
        line = re.sub(r"\s(\$|;).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(*texts):
    """Subcircuits by name, and the instances that stand outside any subcircuit."""
    subcircuits, top, inside = {}, [], None
    for text in texts:
        control = False
        for line in _logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            first = words[0]
            control = first == ".control" or control and first != ".endc"
            if control or first == ".endc":
                continue
            if first == ".subckt":
                if inside is not None:
                    raise ValueError(f"nested .subckt {words[1]} in {inside.name}")
                inside = Subcircuit(words[1], [word for word in words[2:] if "=" not in word and word != "params:"])
            elif first == ".ends":
                if inside is None:
                    raise ValueError(".ends without .subckt")
                subcircuits[inside.name] = inside
                inside = None
            elif first[0] == "x":
                plain = [word for word in words[1:] if "=" not in word and word != "params:"]
                if len(plain) < 2:
                    raise ValueError(f"cannot read the instance line '{line}'")
                (inside.instances if inside else top).append(Instance(first, plain[:-1], plain[-1]))
    if inside is not None:
        raise ValueError(f".subckt {inside.name} has no .ends")
    return subcircuits, top


def devices(subcircuits, top, models=LOW_VOLTAGE):
    """(path, {terminal: node}) of every device of the given models, with ngspice's flat node names."""
    found = []

    def walk(instance, path, mapping):
        if instance.model in models:
            found.append((path + instance.name, dict(zip("dgsb", (mapping(node) for node in instance.nodes)))))
            return
        part = subcircuits.get(instance.model)
        if part is None:
            return
        if len(part.ports) != len(instance.nodes):
            raise ValueError(f"{path}{instance.name} gives {len(instance.nodes)} nodes to {part.name}, which has {len(part.ports)} ports")
        outer = dict(zip(part.ports, (mapping(node) for node in instance.nodes)))
        inner = path + instance.name + "."
        for child in part.instances:
            walk(child, inner, lambda node: "0" if node in ("0", "gnd") else outer.get(node, inner + node))

    for instance in top:
        walk(instance, "", lambda node: "0" if node in ("0", "gnd") else node)
    return found


def stress(found, voltage):
    """The largest voltage across any pair of terminals: (volts, device, pair). voltage(node) gives an array."""
    worst = (-1.0, "", "")
    cache = {}

    def wave(node):
        if node not in cache:
            cache[node] = 0.0 if node == "0" else voltage(node)
        return cache[node]

    if not found:
        raise ValueError("no thin-oxide device to judge")
    for path, terminals in found:
        names = sorted(terminals)
        for first_index, first in enumerate(names):
            for second in names[first_index + 1:]:
                across = float(np.max(np.abs(wave(terminals[first]) - wave(terminals[second]))))
                if across > worst[0]:
                    worst = (across, path, first + second)
    return worst
