"""Command benches of the channel: trim at 27 C, then measure. Run as python3 -m matchtrim.bench NAME from the root."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import eye, figures, netlist, prbs, raw, settled, trim
from .session import Session, SimulationError

PERIOD = 100e-12
EDGE = 30e-12
START = 0.2e-9
LATEST = 0.8e-9
PREAMBLE = [1, 0] * 4
SKIP = 8
SETTLING_REPEATS = 13

# one stream: the trim pattern repeated until the channel runs settled, the judged repetition and one more, then two
# periods of the PRBS7, the second judged. Each judged part keeps the SKIP bits before it
STREAM = PREAMBLE + prbs.TRIM_PATTERN * (SETTLING_REPEATS + 2) + prbs.prbs(7) * 2 + prbs.prbs(7)[:SKIP]
TRIM_AT = len(PREAMBLE) + SETTLING_REPEATS * len(prbs.TRIM_PATTERN)
PRBS7_AT = len(PREAMBLE) + (SETTLING_REPEATS + 2) * len(prbs.TRIM_PATTERN) + len(prbs.prbs(7))
TRIM_BITS = STREAM[TRIM_AT - SKIP:TRIM_AT + len(prbs.TRIM_PATTERN)]
PRBS7_BITS = STREAM[PRBS7_AT - SKIP:PRBS7_AT + len(prbs.prbs(7))]
TRIM_START = START + (TRIM_AT - SKIP) * PERIOD
PRBS7_START = START + (PRBS7_AT - SKIP) * PERIOD
TRIM_STOP = TRIM_START + len(TRIM_BITS) * PERIOD + LATEST + 50e-12
PRBS7_STOP = PRBS7_START + len(PRBS7_BITS) * PERIOD + LATEST + 50e-12

MOD_TARGET, BIAS_TARGET = 4.0e-3, 6.0e-3
MOD_NOMINAL, BIAS_NOMINAL = 40, 25
MOD_TOP = 63
# a low bias code under a high mod code leaves the bias node to the bias cascode alone
LOW_BIAS_CODES = ((40, 0), (63, 0), (63, 1))
VF_NOMINAL = 1.85
NOMINAL = {"vdd": 1.2, "vddh": 3.3, "temp": 27.0}

JUNCTION = "v.xvcsel.vjunction#branch"
TAIL = "xdut.tail"
BIAS_NODE = "xdut.bias_node"
GATE = "xdut.xdriver.gate_out"
# the bias DAC stays a schematic cell, so its output device keeps its name in every run
BIAS_MIRROR = "@n.xdut.xbias.xm21.nsg13_lv_pmos[ids]"
STEP_CODES = (38, 42)
EYE_STEP_CODES = (32, 48)
TEMPERATURE_ENDS = (-20.0, 85.0)
# power-up from every node at 0 V: (vddh's ramp start, vdd's and iref's ramp start, ramp time, vcb held at vddh)
POWER_UPS = {"together": (0.0, 0.0, 10e-6, False), "vddh_first": (0.0, 10e-6, 10e-6, False),
             "vdd_first": (10e-6, 0.0, 10e-6, False), "together_1us": (0.0, 0.0, 1e-6, False),
             "vcb_held": (0.0, 0.0, 0.0, True)}
POWER_UP_DELAY = 0.1e-6
POWER_UP_SETTLE = 5e-6
# the start-up rows' limits, also the bands of the settling time after the last ramp
POWER_UP_VOLTS, POWER_UP_PCT = 20e-3, 0.5
POINT_FIELDS = ("mod", "bias", "temp", "vdd", "vddh", "vf_offset", "amplitude_ma", "mean_ma")
SAMPLE_STEP = 1e-12
FALLBACK = "Transient op started"
# a run whose operating point fell back is run again once with this pivot threshold: at the default 1e-3 the sparse
# solver can order the extracted DAC's matrix around small pivots and every stepping method fails
RETRY_PIVREL = 1e-2
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SystemExit(f"SIGNOFF_{name.upper()} is not set: run this bench through signoff")
    return value


DUT = "xdut inp inn out iref mod0 mod1 mod2 mod3 mod4 mod5 bias0 bias1 bias2 bias3 bias4 bias5 vdd vddh 0 laser_driver"


def lv_devices(root, models=netlist.LOW_VOLTAGE):
    """The channel's devices of the given models, thin-oxide transistors unless told."""
    texts = [Path(environment("netlist")).read_text(), (root / "spice/laser_driver.spice").read_text(), DUT]
    return netlist.devices(*netlist.parse(*texts), models=models)


def transistor_nodes(root):
    """Every node at a transistor terminal in the IP: the nodes with a DC state, not the extraction's loose metal."""
    found = lv_devices(root, models=TRANSISTORS)
    nodes = {node for _, terminals in found for node in terminals.values() if node != "0"}
    if not nodes:
        raise ValueError("no transistor in the channel's netlist")
    return sorted(nodes)


def fell_back(lines):
    """Whether ngspice ended its operating point in a transient ramp of the sources, after gmin and source stepping
    failed: the ramp stops long before the board's 100 nF coupling capacitors charge, so the state is no DC solution."""
    return any(FALLBACK in line for line in lines)


def source_lines(bits):
    """The data source: 50 ohm a side, 400 mVppd open circuit, board capacitors."""
    stream = prbs.pwl(bits, PERIOD, EDGE, -0.1, 0.1, start=START, rest=0.0)
    inverse = [(time, -value) for time, value in stream]
    return [f"vinp inp_drive 0 pwl({prbs.pwl_text(stream)})", f"vinn inn_drive 0 pwl({prbs.pwl_text(inverse)})",
            "rinp inp_drive inp_board 50", "rinn inn_drive inn_board 50", "cinp inp_board inp 100n", "cinn inn_board inn 100n"]


def includes(root):
    """The corner's header, the cells, the top level and the VCSEL model."""
    return [f'.include "{environment("header")}"', f'.include "{environment("netlist")}"',
            f'.include "{root / "spice/laser_driver.spice"}"', f'.include "{root / "benches/vcsel.spice"}"']


def code_pins(drive):
    """Every code pin through its 1 kohm source resistance; drive(group, bit) gives the pin's source line."""
    lines = []
    for group in ("mod", "bias"):
        for bit in range(6):
            lines += [drive(group, bit), f"r{group}{bit} {group}{bit}_drive {group}{bit} 1k"]
    return lines


def deck(root, folder, saves, corner_vdd, corner_vddh):
    bits = lambda: [f".param mod_b{bit}=0 bias_b{bit}=0" for bit in range(6)]
    codes = code_pins(lambda group, bit: f"v{group}{bit} {group}{bit}_drive 0 {{supply_vdd*{group}_b{bit}}}")
    lines = [
        "* matchtrim channel, trim pattern then PRBS7",
        *includes(root),
        f".param supply_vdd={corner_vdd} supply_vddh={corner_vddh} vf_offset=0",
        *bits(),
        ".options method=gear reltol=1e-4",
        "vvdd vdd 0 {supply_vdd}",
        "vvddh vddh 0 {supply_vddh}",
        "* host reference current with its source resistance",
        "iiref 0 iref 100u",
        "riref iref 0 10meg",
        *codes,
        "* 50 ohm a side, 400 mVppd open circuit, board capacitors",
        *source_lines(STREAM),
        DUT,
        "xvcsel out 0 vcsel vf_offset={vf_offset}",
        ".save " + " ".join(sorted(saves)),
        ".end",
    ]
    path = folder / "channel.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


class Channel:
    """The laser driver in one ngspice session, with its codes, supplies, temperature and forward voltage."""

    def __init__(self, root, folder, stress=False, probes=(GATE,)):
        self.folder = folder
        self.devices = lv_devices(root) if stress else []
        saves = {JUNCTION, "vvdd#branch", "vvddh#branch", "inp", "inn", TAIL, *probes}
        saves |= {node for _, terminals in self.devices for node in terminals.values() if node != "0"}
        corner = (float(environment("vdd")), float(environment("vddh")))
        self.session = Session(folder / "ngspice.log")
        self.session.command(f"source {deck(root, folder, saves, *corner)}")
        self.runs = 0
        self.points = []

    def run(self, mod, bias, temp, vdd, vddh, vf_offset=0.0, stop=None):
        changes = {f"mod_b{bit}": (mod >> bit) & 1 for bit in range(6)} | {f"bias_b{bit}": (bias >> bit) & 1 for bit in range(6)}
        changes |= {"supply_vdd": vdd, "supply_vddh": vddh, "vf_offset": vf_offset}
        for name, value in changes.items():
            self.session.command(f"alterparam {name}={value}")
        settings = [f"option temp={temp}"]
        # reset brings back the header's temperature and drops options set here
        for attempt in (settings, settings + [f"option pivrel={RETRY_PIVREL}"]):
            self.session.command("reset")
            for line in attempt:
                self.session.command(line)
            if not fell_back(self.session.command(f"tran 2p {stop or TRIM_STOP}")):
                break
        else:
            raise SimulationError(f"no DC operating point at mod {mod}, bias {bias}, {temp} C, Vf offset {vf_offset} V")
        self.runs += 1
        return self.session.vector("time"), self.session.vector(JUNCTION)

    def trim_eye(self, mod, bias, temp, vdd, vddh, vf_offset=0.0):
        time, current = self.run(mod, bias, temp, vdd, vddh, vf_offset)
        found = eye.eye_centre(time, current, TRIM_BITS, PERIOD, TRIM_START, SKIP, LATEST)
        self.points.append((mod, bias, temp, vdd, vddh, vf_offset, found.amplitude * 1e3, found.mean * 1e3))
        return found

    def write_points(self):
        """Every trim-pattern eye of this run, for the datasheet's trim plots."""
        with open(self.folder / "trim_points.csv", "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(POINT_FIELDS)
            for point in self.points:
                writer.writerow([f"{value:.6g}" for value in point])

    def trim(self):
        """Codes for 4 mA of modulation and 6 mA of mean current at 27 C and nominal supplies."""
        at = dict(NOMINAL)
        try:
            mod, _ = trim.search(lambda code: self.trim_eye(code, BIAS_NOMINAL, **at).amplitude, MOD_TARGET, 32, 48)
            bias, _ = trim.search(lambda code: self.trim_eye(mod, code, **at).mean, BIAS_TARGET, 18, 32)
        except trim.OutOfRange as error:
            raise SystemExit(f"trim at corner {os.environ.get('SIGNOFF_CORNER', '?')}: {error}")
        return mod, bias

    def long_runs(self, mod, bias, temp, vdd, vddh):
        """Settled amplitude of the PRBS7's runs of five and more."""
        time, current = self.run(mod, bias, temp, vdd, vddh, stop=PRBS7_STOP)
        found = eye.eye_centre(time, current, PRBS7_BITS, PERIOD, PRBS7_START, SKIP, LATEST)
        return settled.settled(time, current, PRBS7_BITS, PERIOD, PRBS7_START, found.delay, SKIP).amplitude

    def gate_swing(self, mod, bias, temp, vdd, vddh):
        """Settled swing and peak-to-peak excursion of the out switch's gate over the trim pattern.

        The settled swing is taken from the bits that are the fifth or later of their run, sampled at the gate's own
        eye centre, so the edges' overshoot does not count in it. The gate is low for a one.
        """
        time, _ = self.run(mod, bias, temp, vdd, vddh)
        gate = -self.session.vector(GATE)
        found = eye.eye_centre(time, gate, TRIM_BITS, PERIOD, TRIM_START, SKIP, LATEST)
        levels = settled.settled(time, gate, TRIM_BITS, PERIOD, TRIM_START, found.delay, SKIP)
        judged = gate[time >= TRIM_START + SKIP * PERIOD]
        return levels.amplitude, float(judged.max() - judged.min())


def pattern_step(points, codes, bias=BIAS_NOMINAL, at=NOMINAL):
    """Trim-pattern amplitude step per code between the codes, from the eyes recorded at the conditions, in A a code."""
    amplitudes = {}
    for mod, point_bias, temp, vdd, vddh, vf_offset, amplitude_ma, _ in points:
        here = np.allclose((temp, vdd, vddh, vf_offset), (at["temp"], at["vdd"], at["vddh"], 0.0), rtol=0, atol=1e-9)
        if mod in codes and point_bias == bias and here:
            amplitudes.setdefault(mod, amplitude_ma * 1e-3)
    missing = sorted(set(codes) - set(amplitudes))
    if missing:
        raise ValueError(f"no trim-pattern eye at mod code {missing} with bias code {bias} at {at}")
    return settled.step_per_code(amplitudes)


def fixed_codes():
    """Codes given by the feed-forward sweep in MATCHTRIM_CODES ("mod,bias"), in place of a trim."""
    text = os.environ.get("MATCHTRIM_CODES")
    if not text:
        return None
    codes = [int(word) for word in text.split(",")]
    if len(codes) != 2 or not all(0 <= code <= 63 for code in codes):
        raise SystemExit(f"MATCHTRIM_CODES must be two codes from 0 to 63, not '{text}'")
    return tuple(codes)


def conditions():
    """Temperature and supplies of this run: the corner's, with the row's own conditions applied."""
    return float(environment("temp")), float(environment("vdd")), float(environment("vddh"))


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _print_codes(mod, bias):
    _print("mod_code", mod)
    _print("bias_code", bias)


def write_junction(folder, time, current, found):
    """The judged PRBS7 part of the junction current on a 1 ps grid, in float32, for the datasheet's eye plot."""
    grid = np.arange(PRBS7_START, min(time[-1], PRBS7_START + len(PRBS7_BITS) * PERIOD + LATEST), SAMPLE_STEP)
    np.savez_compressed(folder / "junction.npz", time=grid.astype(np.float32),
                        current=np.interp(grid, time, current).astype(np.float32), delay=found.delay,
                        period=PERIOD, start=PRBS7_START, skip=SKIP, bits=np.asarray(PRBS7_BITS, np.int8))


def channel(root, folder):
    bench = Channel(root, folder, stress=True, probes=(GATE, BIAS_NODE, BIAS_MIRROR))
    given = fixed_codes()
    mod, bias = given or bench.trim()
    temp, vdd, vddh = conditions()
    time, current = bench.run(mod, bias, temp, vdd, vddh, stop=PRBS7_STOP)
    found = eye.eye_centre(time, current, PRBS7_BITS, PERIOD, PRBS7_START, SKIP, LATEST)
    spread = eye.jitter(time, current, found, PRBS7_BITS, PERIOD, PRBS7_START, SKIP)
    window = time >= PRBS7_START + SKIP * PERIOD
    average = lambda values: np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])

    # power split: the out share is vddh times the mean junction current, the rest of vddh stays inside
    power_vdd = -average(bench.session.vector("vvdd#branch")) * vdd
    power_vddh = -average(bench.session.vector("vvddh#branch")) * vddh
    power_out = average(current) * vddh
    supply = power_vdd + power_vddh
    pins = bench.session.vector("inp")[window] - bench.session.vector("inn")[window]
    worst, device, pair = netlist.stress(bench.devices, bench.session.vector)

    # what sets the modulation: the settled long runs against the eye centre of the trim pattern
    runs = settled.settled(time, current, PRBS7_BITS, PERIOD, PRBS7_START, found.delay, SKIP)
    pattern = eye.eye_centre(time, current, TRIM_BITS, PERIOD, TRIM_START, SKIP, LATEST)
    mirror = bench.session.vector(BIAS_MIRROR)[window]
    tail = bench.session.vector(TAIL)[window]
    bias_node = bench.session.vector(BIAS_NODE)[window]

    # settled step per code, then the pre-driver swing and the settled amplitude at both temperature ends
    steps = {code: bench.long_runs(code, bias, temp, vdd, vddh) for code in STEP_CODES}
    swings = [bench.gate_swing(mod, bias, end, vdd, vddh) for end in TEMPERATURE_ENDS]
    long_ends = [bench.long_runs(mod, bias, end, vdd, vddh) for end in TEMPERATURE_ENDS]

    # eye-centre step per code: the trim starts at these codes, so only given codes need eyes of their own
    if given:
        for code in EYE_STEP_CODES:
            bench.trim_eye(code, BIAS_NOMINAL, **NOMINAL)
    eye_step = pattern_step(bench.points, EYE_STEP_CODES)
    running = bench.trim_eye(mod, bias, **NOMINAL)

    print(f"worst lv pair: {device} {pair}")
    _print("errors", found.errors)
    _print("eye_height_ma", found.height * 1e3)
    _print("ddj_ps", spread * 1e12)
    _print("lv_stress_v", worst)
    _print("power_mw", supply * 1e3)
    _print("power_vdd_mw", power_vdd * 1e3)
    _print("power_out_mw", power_out * 1e3)
    _print("power_internal_mw", (power_vddh - power_out) * 1e3)
    _print("input_mvpp", (pins.max() - pins.min()) * 1e3)
    _print("dac_mirror_vsd_min_v", vddh - tail.max())
    _print("amplitude_ma", found.amplitude * 1e3)
    _print("mean_ma", found.mean * 1e3)
    _print("settled_ma", runs.amplitude * 1e3)
    _print("pattern_amplitude_ma", pattern.amplitude * 1e3)
    _print("edge_share_pct", settled.share_pct(pattern.amplitude, runs.amplitude))
    _print("step_ua", settled.step_per_code(steps) * 1e6)
    _print("swing_cold_v", swings[0][0])
    _print("swing_hot_v", swings[1][0])
    _print("swing_change_pct", figures.spread_pct([swing for swing, _ in swings]))
    _print("swing_peak_cold_v", swings[0][1])
    _print("swing_peak_hot_v", swings[1][1])
    _print("settled_cold_ma", long_ends[0] * 1e3)
    _print("settled_hot_ma", long_ends[1] * 1e3)
    _print("settled_change_pct", figures.spread_pct(long_ends))
    _print("eye_step_ua", eye_step * 1e6)
    _print("mod_running_ma", running.amplitude * 1e3)
    _print("mean_running_ma", running.mean * 1e3)
    _print("bias_movement_pct", settled.movement_pct(mirror, mirror.mean()))
    _print("tail_movement_mv", (tail.max() - tail.min()) * 1e3)
    _print("bias_node_movement_mv", (bias_node.max() - bias_node.min()) * 1e3)
    _print_codes(mod, bias)
    write_junction(folder, time, current, found)
    bench.write_points()


def trimmed(root, folder):
    bench = Channel(root, folder)
    mod, bias = bench.trim()
    temp, vdd, vddh = conditions()
    eyes = {vf: bench.trim_eye(mod, bias, temp, vdd, vddh, vf - VF_NOMINAL) for vf in (1.6, VF_NOMINAL, 2.3)}
    for vf, found in eyes.items():
        _print(f"mod_vf{vf * 100:.0f}_ma", found.amplitude * 1e3)
        _print(f"bias_vf{vf * 100:.0f}_ma", found.mean * 1e3)
    _print("mod_ma", figures.farthest([found.amplitude for found in eyes.values()], MOD_TARGET) * 1e3)
    _print("bias_ma", figures.farthest([found.mean for found in eyes.values()], BIAS_TARGET) * 1e3)
    nominal = bench.trim_eye(MOD_NOMINAL, BIAS_NOMINAL, temp, vdd, vddh)
    _print("mod_untrimmed_ma", nominal.amplitude * 1e3)
    _print("bias_untrimmed_ma", nominal.mean * 1e3)
    _print_codes(mod, bias)
    bench.write_points()


def range_top(root, folder):
    """The trim pattern at the top mod code: the trim can end in range only where this reaches the target."""
    bench = Channel(root, folder)
    time, current = bench.run(MOD_TOP, BIAS_NOMINAL, **NOMINAL)
    found = eye.eye_centre(time, current, TRIM_BITS, PERIOD, TRIM_START, SKIP, LATEST)
    tail = bench.session.vector(TAIL)[time >= TRIM_START + SKIP * PERIOD]
    _print("mod_top_ma", found.amplitude * 1e3)
    _print("mean_top_ma", found.mean * 1e3)
    _print("dac_mirror_vsd_min_v", NOMINAL["vddh"] - tail.max())


def low_bias(root, folder):
    """lv stress with PRBS7 running at low bias codes under high mod codes, the worst of the code pairs."""
    bench = Channel(root, folder, stress=True)
    temp, vdd, vddh = conditions()
    worst = []
    for mod, bias in LOW_BIAS_CODES:
        bench.run(mod, bias, temp, vdd, vddh, stop=PRBS7_STOP)
        volts, device, pair = netlist.stress(bench.devices, bench.session.vector)
        print(f"worst lv pair at mod {mod}, bias {bias}: {device} {pair}")
        _print(f"lv_stress_mod{mod}_bias{bias}_v", volts)
        worst.append(volts)
    _print("lv_stress_v", max(worst))


def flatness(root, folder):
    bench = Channel(root, folder)
    mod, bias = bench.trim()
    temp, vdd, vddh = conditions()
    sweep = np.round(np.arange(1.6, 2.55, 0.1), 2)
    amplitudes = []
    for vf in sweep:
        amplitudes.append(bench.trim_eye(mod, bias, temp, vdd, vddh, vf - VF_NOMINAL).amplitude)
        _print(f"mod_vf{vf * 100:.0f}_ma", amplitudes[-1] * 1e3)
    _print("mod_change_pct", figures.spread_pct(amplitudes[:8]))
    _print("mod_change_2v5_pct", figures.spread_pct(amplitudes))
    bench.write_points()


def largest_error(reference, final):
    """Largest absolute difference between two sets of named values, with its name; every name must be in both."""
    if not reference or set(reference) != set(final):
        missing = sorted(set(reference) ^ set(final))
        raise ValueError(f"the two sets differ in {missing[:5]}" if reference else "no values to compare")
    errors = {name: abs(final[name] - reference[name]) for name in reference}
    if not all(np.isfinite(value) for value in errors.values()):
        raise ValueError("a value is not finite")
    name = max(sorted(errors), key=errors.get)
    return errors[name], name


def settled_from(time, values, target, tolerance):
    """First time after which the values stay within the tolerance of the target; the last time if they end outside."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("a settling time needs one value at each of two or more rising times")
    if not (np.all(np.isfinite(values)) and np.isfinite(target)):
        raise ValueError("a value is not finite")
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    if not len(outside):
        return float(time[0])
    return float(time[min(outside[-1] + 1, len(time) - 1)])


def power_up_deck(root, folder, corner_vdd, corner_vddh):
    """The channel from 0 V: supplies, iref and the code pins ramp, a static one at the input, no board capacitors."""
    delay = POWER_UP_DELAY
    ramp = lambda lo, start, top: f"pwl(0 {{{lo}}} {{{delay}+{start}}} {{{lo}}} {{{delay}+{start}+ramp}} {{{top}}})"
    code = {"mod": MOD_NOMINAL, "bias": BIAS_NOMINAL}
    codes = code_pins(lambda group, bit: f"e{group}{bit} {group}{bit}_drive 0 vdd 0 {(code[group] >> bit) & 1}")
    lines = [
        "* matchtrim channel, power-up from every node at 0 V, or from vcb held at vddh",
        *includes(root),
        f".param supply_vdd={corner_vdd} supply_vddh={corner_vddh} start_vdd=0 start_vddh=0 ramp=10u on=0 hold=0",
        ".options method=gear reltol=1e-4",
        f"vvdd vdd 0 {ramp('on*supply_vdd', 'start_vdd', 'supply_vdd')}",
        f"vvddh vddh 0 {ramp('on*supply_vddh', 'start_vddh', 'supply_vddh')}",
        "* host reference current with its source resistance, with vdd",
        f"iiref 0 iref {ramp('on*100u', 'start_vdd', '100u')}",
        "riref iref 0 10meg",
        "* code pins from CMOS outputs on vdd: codes 40 and 25",
        *codes,
        "* a static one, 200 mV at the pins, 50 ohm a side",
        "vdata inp_drive inn_drive dc 0.2",
        "rinp inp_drive inp 50",
        "rinn inn_drive inn 50",
        "* vcb held at vddh through the operating point, released after the delay",
        "shold vddh xdut.vcb hold 0 hold_switch",
        f"vhold hold 0 pwl(0 {{hold}} {delay} {{hold}} {delay * 1.01} 0)",
        ".model hold_switch sw vt=0.5 ron=100 roff=1e15",
        DUT,
        "xvcsel out 0 vcsel vf_offset=0",
        ".end",
    ]
    path = folder / "power_up.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def node_values(session, nodes):
    """The nodes' voltages at the last point of the current plot."""
    return {name: float(session.vector(name)[-1]) for name in nodes}


def power_up(root, folder):
    """State a few microseconds after each power-up against the DC operating point, at both temperature ends."""
    temp, vdd, vddh = conditions()
    nodes = transistor_nodes(root)
    session = Session(folder / "ngspice.log")
    session.command(f"source {power_up_deck(root, folder, vdd, vddh)}")
    node_errors, currents, vcb_errors, bias_errors, settling = [], [], [], [], []
    for at in sorted({temp, *TEMPERATURE_ENDS}):
        settings = {"on": 1, "hold": 0, "start_vdd": 0, "start_vddh": 0}
        for name, value in settings.items():
            session.command(f"alterparam {name}={value}")
        session.command("reset")
        session.command(f"option temp={at}")
        if fell_back(session.command("op")):
            raise SimulationError(f"no DC operating point at {at:g} C")
        reference, current = node_values(session, nodes), float(session.vector(JUNCTION)[-1])
        print(f"operating point at {at:g} C: vcb {reference['xdut.vcb']:.4f} V, bias_node {reference[BIAS_NODE]:.4f} V, "
              f"VCSEL {current * 1e3:.4f} mA")
        for case, (start_vddh, start_vdd, ramp_time, held) in POWER_UPS.items():
            settings = {"on": int(held), "hold": int(held), "start_vdd": start_vdd, "start_vddh": start_vddh,
                        "ramp": max(ramp_time, 1e-9)}
            for name, value in settings.items():
                session.command(f"alterparam {name}={value}")
            session.command("reset")
            session.command(f"option temp={at}")
            stop = POWER_UP_DELAY + max(start_vdd, start_vddh) + ramp_time + POWER_UP_SETTLE
            if fell_back(session.command(f"tran 5n {stop}" + ("" if held else " uic"))):
                raise SimulationError(f"no DC operating point with vcb held at {at:g} C")
            final, final_current = node_values(session, nodes), float(session.vector(JUNCTION)[-1])
            # settling after the last ramp, or after the release of vcb: vcb, the bias node and the VCSEL current
            time, ramped = session.vector("time"), stop - POWER_UP_SETTLE
            since = [settled_from(time, session.vector(node), reference[node], POWER_UP_VOLTS) for node in ("xdut.vcb", BIAS_NODE)]
            since.append(settled_from(time, session.vector(JUNCTION), current, current * POWER_UP_PCT / 100))
            settling.append(max(max(since) - ramped, 0.0))
            error, node = largest_error(reference, final)
            label = f"{case}_{at:+.0f}c".replace("+", "p").replace("-", "m")
            print(f"{label}: largest node error at {node}")
            _print(f"node_error_{label}_mv", error * 1e3)
            _print(f"vcb_{label}_v", final["xdut.vcb"])
            _print(f"current_{label}_ma", final_current * 1e3)
            _print(f"settling_{label}_us", settling[-1] * 1e6)
            node_errors.append(error)
            vcb_errors.append(abs(final["xdut.vcb"] - reference["xdut.vcb"]))
            bias_errors.append(abs(final[BIAS_NODE] - reference[BIAS_NODE]))
            currents.append(figures.error_pct(final_current, current))
    _print("node_error_mv", max(node_errors) * 1e3)
    _print("vcb_error_mv", max(vcb_errors) * 1e3)
    _print("bias_node_error_mv", max(bias_errors) * 1e3)
    _print("current_error_pct", max(currents))
    _print("settling_us", max(settling) * 1e6)


def supply_order(root, folder):
    """Post script of the supply-order deck: the largest lv stress over its whole run."""
    vectors = raw.read(folder / "supply_order.raw")
    worst, device, pair = netlist.stress(lv_devices(root), raw.voltage(vectors))
    print(f"worst lv pair: {device} {pair}")
    _print("lv_stress_v", worst)


def dac_writes(root, folder):
    """Post script of the modulation DAC's code-write deck: the largest lv stress in the DAC and the reference."""
    texts = [Path(environment("netlist")).read_text(), (root / "build/xschem/reference.spice").read_text(),
             (root / "benches/mod_dac_writes.spice").read_text()]
    subcircuits, top = netlist.parse(*texts)
    # the host's buffers are the kit's cells at their own supply, not part of the IP
    top = [instance for instance in top if instance.model in ("mod_dac", "reference")]
    vectors = raw.read(folder / "mod_dac_writes.raw")
    worst, device, pair = netlist.stress(netlist.devices(subcircuits, top), raw.voltage(vectors))
    print(f"worst lv pair: {device} {pair}")
    _print("lv_stress_v", worst)


def main(argv):
    benches = {"channel": channel, "trim": trimmed, "flatness": flatness, "range": range_top, "low_bias": low_bias,
               "power_up": power_up, "supply_order": supply_order, "dac_writes": dac_writes}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit(f"usage: python3 -m matchtrim.bench {{{','.join(benches)}}}")
    root, folder = Path.cwd(), Path(environment("dir"))
    benches[argv[1]](root, folder)


if __name__ == "__main__":
    main(sys.argv)
