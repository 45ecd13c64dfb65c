"""Model bench: block runs at the corner give the Verilog-A model's parameters, then model and transistors run one PRBS7.

Run as python3 -m matchtrim.model from the root, through signoff. With MATCHTRIM_PRBS15 set to a file, the fitted model
runs the whole PRBS15 instead, and its figures or its failure are appended to that file.
"""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import eye, figures, fit, prbs, raw
from .bench import (DUT, LATEST, PERIOD, PREAMBLE, PRBS7_BITS, PRBS7_START, SETTLING_REPEATS, SKIP, START, STREAM, environment,
                    source_lines)
from .session import FATAL

MOD_CODE, BIAS_CODE = 40, 25
INPUT_CURRENT = 1e-3
PINS = "inp inn out iref mod0 mod1 mod2 mod3 mod4 mod5 bias0 bias1 bias2 bias3 bias4 bias5 vdd vddh"
# the steps follow the trim pattern's settling repetitions, so the fit sees the running channel
SETTLING_BITS = PREAMBLE + prbs.TRIM_PATTERN * SETTLING_REPEATS
STEP_BITS = SETTLING_BITS + [1] * 10 + [0] * 10 + [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0] + [1] * 10 + [0] * 10

JUNCTION = "i(v.xvcsel.vjunction)"
LA = ("v(xdut.la_p)", "v(xdut.la_n)")
GATES = ("v(xdut.xdriver.gate_dummy)", "v(xdut.xdriver.gate_out)")
SOURCES = {"transistors": "output_driver and mod_dac extracted, the other blocks schematic",
           "model": "the Verilog-A model with the parameters fitted at this corner",
           "both": "model against transistors, over the transistors' figure"}


class Corner:
    """Supplies, folders and the decks' common lines at the corner that signoff sets."""

    def __init__(self, root, folder):
        self.root, self.folder = root, folder
        self.vdd, self.vddh = float(environment("vdd")), float(environment("vddh"))
        self.header, self.netlist = environment("header"), environment("netlist")

    def lines(self, title, transistors=True):
        parts = [f"* {title}"]
        if transistors:
            parts += [f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{self.root / "spice/laser_driver.spice"}"']
        parts += [f'.include "{self.root / "benches/vcsel.spice"}"', ".options method=gear reltol=1e-4",
                  f"vvdd vdd 0 {self.vdd}", f"vvddh vddh 0 {self.vddh}", "iiref 0 iref 100u", "riref iref 0 10meg"]
        for group, code in (("mod", MOD_CODE), ("bias", BIAS_CODE)):
            for bit in range(6):
                parts += [f"v{group}{bit} {group}{bit}_drive 0 {self.vdd * ((code >> bit) & 1)}", f"r{group}{bit} {group}{bit}_drive {group}{bit} 1k"]
        return parts

    def simulate(self, name, lines, osdi=None):
        """Runs a deck in batch and gives its raw file's vectors; any ngspice error is fatal."""
        control = [".control", f"pre_osdi {osdi}", ".endc"] if osdi else []
        rawfile = self.folder / f"{name}.raw"
        rawfile.unlink(missing_ok=True)
        self._batch(name, lines + control, ["-r", rawfile.name])
        if not rawfile.exists():
            raise SystemExit(f"{name}: ngspice wrote no raw file")
        return raw.read(rawfile)

    def logged(self, name, lines):
        """Runs a deck with a .control block in batch and gives its log's lines."""
        return self._batch(name, lines, [])

    def _batch(self, name, lines, options):
        deck = self.folder / f"{name}.spice"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name, *options], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        errors = [line for line in (done.stdout + done.stderr).splitlines() if FATAL.search(line)]
        if done.returncode or errors:
            raise SystemExit(f"{name}: ngspice failed ({done.returncode}): " + "; ".join(errors[:3]))
        return done.stdout.splitlines()


def transfer(corner):
    """DC transfer from a differential current at the pins: pins, amplifier, gates, junction current, supplies."""
    saves = ["v(inp)", "v(inn)", *LA, *GATES, "v(out)", JUNCTION, "i(vvdd)", "i(vvddh)", "v(xdut.tail)", "v(xdut.bias_node)", "v(iref)"]
    lines = corner.lines("model bench: DC transfer") + [
        "iin inn inp dc 0", DUT, "xvcsel out 0 vcsel vf_offset=0",
        f".dc iin {-2 * INPUT_CURRENT} {2 * INPUT_CURRENT} {INPUT_CURRENT / 40}", ".save " + " ".join(saves)]
    return corner.simulate("transfer", lines)


def knee(corner):
    """Out current in the one state against the out voltage."""
    lines = corner.lines("model bench: compliance") + [
        f"iin inn inp dc {INPUT_CURRENT}", DUT, "vout out 0 dc 2",
        f".dc vout 1.4 {corner.vddh} 0.005", ".save i(vout)"]
    vectors = corner.simulate("compliance", lines)
    return vectors["v(v-sweep)"], vectors["i(vout)"]


def dac_currents(corner, tail, bias_node):
    """Output currents of both DACs with no bit and with each bit alone, outputs held at their levels in the channel."""
    lines = [f"* model bench: DAC bits alone", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             ".options method=gear reltol=1e-4", f"vvdd vdd 0 {corner.vdd}", f"vvddh vddh 0 {corner.vddh}",
             "iiref 0 iref 100u", "riref iref 0 10meg",
             *[f"v{group}{bit} {group}{bit} 0 0" for group in ("mod", "bias") for bit in range(6)],
             "xreference iref nbias ib_vcn ib_vcp ib_keep vcasn vdd vddh 0 reference",
             "xrvcp vddh vcp_top 0 rppd w=2e-6 l=31.1e-6 m=1 b=0",
             "xmvcp ib_vcp ib_vcp vcp_top vcp_top sg13_hv_pmos w=4.5u l=0.4u ng=1 m=1",
             "xmod mod0 mod1 mod2 mod3 mod4 mod5 nbias tail vcasn ib_vcp vddh 0 mod_dac",
             "xbias bias0 bias1 bias2 bias3 bias4 bias5 nbias bias_node vcb vcasn vddh 0 bias_dac",
             f"vtail tail 0 {tail}", f"vbias bias_node 0 {bias_node}", ".control", "set num_threads=1"]
    for state in ["none", *range(6)]:
        for group in ("mod", "bias"):
            for bit in range(6):
                lines.append(f"alter v{group}{bit} dc = {corner.vdd if state == bit else 0}")
        lines += ["op", "let mod_current = i(vtail)", "let bias_current = i(vbias)",
                  f"echo dac_state {state} $&mod_current $&bias_current"]
    lines.append(".endc")
    return dac_states(corner.logged("dacs", lines))


def dac_states(lines):
    """Both DACs' fits from the log lines 'dac_state STATE MOD BIAS' of the DAC deck."""
    found = {}
    for line in lines:
        words = line.split()
        if words[:1] != ["dac_state"]:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            state = words[1] if words[1] == "none" else int(words[1])
            found[state] = (float(words[2]), float(words[3]))
        except ValueError:
            raise ValueError(f"cannot read the DAC line '{line}'") from None
    mod = fit.dac({state: values[0] for state, values in found.items()})
    bias = fit.dac({state: values[1] for state, values in found.items()})
    return mod, bias


def out_capacitance(corner, out_level):
    """Capacitance at out from an AC run with the data held at one, out held at its level."""
    lines = corner.lines("model bench: out capacitance") + [
        f"iin inn inp dc {INPUT_CURRENT}", DUT, f"vout out 0 dc {out_level} ac 1",
        ".control", "set num_threads=1", "ac lin 1 1g 1g",
        "let admittance = -i(vout)", "let conductance = real(admittance)", "let susceptance = imag(admittance)",
        "echo out_admittance $&conductance $&susceptance", ".endc"]
    for line in corner.logged("out_ac", lines):
        words = line.split()
        if words[:1] == ["out_admittance"] and len(words) == 3:
            return fit.capacitance(1e9, complex(float(words[1]), float(words[2])))
    raise SystemExit("out_ac: no admittance in the log")


def characterise(corner):
    """Every parameter of the model from the block runs at this corner."""
    parameters = {}
    dc = transfer(corner)
    pins = dc["v(inp)"] - dc["v(inn)"]
    amplifier = dc[LA[0]] - dc[LA[1]]
    gate = dc[GATES[0]] - dc[GATES[1]]
    sweep = dc["i(i-sweep)"]
    middle = int(np.argmin(np.abs(sweep)))

    # input termination, from the slope at the centre
    near = slice(max(middle - 2, 0), middle + 3)
    parameters["r_term"] = float(np.polyfit(sweep[near], pins[near], 1)[0]) / 2
    parameters["v_centre"] = float((dc["v(inp)"][middle] + dc["v(inn)"][middle]) / 2)
    parameters["front_amplitude"], parameters["front_gain"] = fit.limiter(pins, amplifier)
    parameters["gate_amplitude"], parameters["gate_gain"] = fit.limiter(amplifier, gate)

    # compliance first, so the DC currents can be taken back to full saturation
    voltage, current = knee(corner)
    parameters["v_knee"], parameters["v_soft"] = fit.compliance(voltage, current)
    saturated = dc[JUNCTION] * (1 + np.exp((dc["v(out)"] - parameters["v_knee"]) / parameters["v_soft"]))
    centre, swing, parameters["steer_voltage"] = fit.steering(gate, saturated)

    # DACs at the levels their outputs hold in the channel
    ends = [0, -1]
    mod, bias = dac_currents(corner, float(np.mean(dc["v(xdut.tail)"][ends])), float(np.mean(dc["v(xdut.bias_node)"][ends])))
    for group, fitted in (("mod", mod), ("bias", bias)):
        base, unit, droop, power, weights = fitted
        parameters |= {f"{group}_base": base, f"{group}_unit": unit, f"{group}_droop": droop, f"{group}_power": power}
        parameters |= {f"{group}_weight{bit}": weight for bit, weight in enumerate(weights)}
    tail, bias_current = fit.dac_current(*mod, MOD_CODE), fit.dac_current(*bias, BIAS_CODE)
    parameters["keep"] = centre - bias_current - tail / 2
    parameters["steer_share"] = 2 * swing / tail

    # reference pin and supplies at the centre of the sweep
    parameters["v_iref"] = float(dc["v(iref)"][middle])
    parameters["iref_fit"] = 100e-6
    parameters["i_vdd"] = float(-dc["i(vvdd)"][middle])
    parameters["i_vddh"] = float(-dc["i(vvddh)"][middle] - dc[JUNCTION][middle])

    # time constants from the step pattern through the channel, each block from its own input to its output
    step = corner.simulate("step", corner.lines("model bench: step pattern") + source_lines(STEP_BITS) + [
        DUT, "vsense out load 0", "xvcsel load 0 vcsel vf_offset=0",
        f".tran 2p {START + len(STEP_BITS) * PERIOD + 0.3e-9}",
        ".save " + " ".join(["v(inp)", "v(inn)", *LA, *GATES, "v(out)", "i(vsense)"])])
    time = step["time"]
    window = time >= START + len(SETTLING_BITS) * PERIOD
    time = time[window]
    pins = (step["v(inp)"] - step["v(inn)"])[window]
    amplifier = (step[LA[0]] - step[LA[1]])[window]
    gate = (step[GATES[0]] - step[GATES[1]])[window]
    # front end: the receiver's pole, the amplifier's limiting, then its two stages' poles
    amplitude, gain = parameters["front_amplitude"], parameters["front_gain"]
    parameters["front_tau"] = fit.chain_time_constant(
        time, amplifier, lambda tau: fit.filtered(time, amplitude * np.tanh(fit.filtered(time, gain * pins, tau) / amplitude), tau, 2))

    # pre-driver: the pair limits, then its load and the switch gate's network
    driven = parameters["gate_amplitude"] * np.tanh(parameters["gate_gain"] * amplifier / parameters["gate_amplitude"])
    parameters["gate_tau"] = fit.time_constant(time, driven, gate, order=2)
    steered = centre + swing * np.tanh(gate / parameters["steer_voltage"])
    parameters["c_out"] = out_capacitance(corner, float(np.mean(dc["v(out)"][ends])))
    parameters["path_tau"], parameters["c_forward"] = fit.out_stage(
        time, steered, gate / 2, step["v(out)"][window], step["i(vsense)"][window], parameters["c_out"])
    if parameters["c_forward"] < 0:
        raise SystemExit(f"the fit gives a negative feed-forward capacitance ({parameters['c_forward']:.3g} F)")
    return parameters


def compile_model(root, folder):
    osdi = folder / "laser_driver.osdi"
    done = subprocess.run(["openvaf", str(root / "model/laser_driver.va"), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not osdi.exists():
        raise SystemExit(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


def model_lines(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return [f".subckt laser_driver {PINS} vss", f"nmodel {PINS} vss laser_driver_fitted", ".ends laser_driver",
            f".model laser_driver_fitted laser_driver {values}"]


def prbs_run(corner, name, stream, bits, start, parameters=None, osdi=None):
    """Eye of the junction current over the bits of a stream that leave the source from `start`, on the transistors
    or on the fitted model."""
    lines = corner.lines(f"model bench: {name}", transistors=parameters is None)
    if parameters is not None:
        lines += model_lines(parameters)
    lines += source_lines(stream) + [DUT, "xvcsel out 0 vcsel vf_offset=0",
                                     f".tran 2p {start + len(bits) * PERIOD + LATEST + 50e-12}", f".save {JUNCTION}"]
    vectors = corner.simulate(name, lines, osdi)
    time, current = vectors["time"], vectors[JUNCTION]
    found = eye.eye_centre(time, current, bits, PERIOD, start, SKIP, LATEST)
    return found, eye.jitter(time, current, found, bits, PERIOD, start, SKIP)


def _print(name, value, source=None):
    print(f"{name} = {value:.6g}" + (f"    ({SOURCES[source]})" if source else ""))


RECORD_FIELDS = ["corner", "eye_height_ma", "ddj_ps", "amplitude_ma", "mean_ma", "errors", "status", "note"]


def record(path, row):
    new = not Path(path).exists()
    with open(path, "a", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=RECORD_FIELDS)
        if new:
            writer.writeheader()
        writer.writerow({field: row.get(field, "") for field in RECORD_FIELDS})


def prbs15(root, corner, path):
    """The fitted model on the whole PRBS15; the figures, or the failure, go to the record."""
    name = environment("corner")
    try:
        osdi = compile_model(root, corner.folder)
        parameters = characterise(corner)
        bits = PREAMBLE + prbs.prbs(15)
        found, spread = prbs_run(corner, "prbs15_model", bits, bits, START, parameters, osdi)
    except (SystemExit, ValueError, RuntimeError) as error:
        record(path, {"corner": name, "status": "failed", "note": str(error).replace("\n", " ")[:300]})
        raise SystemExit(f"PRBS15 at {name}: {error}")
    record(path, {"corner": name, "eye_height_ma": f"{found.height * 1e3:.4g}", "ddj_ps": f"{spread * 1e12:.4g}",
                  "amplitude_ma": f"{found.amplitude * 1e3:.4g}", "mean_ma": f"{found.mean * 1e3:.4g}",
                  "errors": found.errors, "status": "run", "note": "model fitted at this corner"})
    _print("prbs15_eye_height_ma", found.height * 1e3, "model")
    _print("prbs15_ddj_ps", spread * 1e12, "model")
    _print("prbs15_amplitude_ma", found.amplitude * 1e3, "model")


def records(target, corners=("tt", "ss", "ff")):
    """Each corner through signoff sim in PRBS15 mode, one row a corner in the record, a failure too."""
    scratch = Path("build/prbs15")
    scratch.mkdir(parents=True, exist_ok=True)
    rows = scratch / "rows.csv"
    rows.unlink(missing_ok=True)
    for name in corners:
        done = subprocess.run(["signoff", "sim", "signoff/laser_driver.toml", "model", "--corner", name, "--out", str(scratch / name)],
                              env=os.environ | {"MATCHTRIM_PRBS15": str(rows.resolve())}, capture_output=True, text=True)
        (scratch / f"{name}.log").write_text(done.stdout + done.stderr)
        written = rows.exists() and any(line.startswith(f"{name},") for line in rows.read_text().splitlines())
        if not written:
            said = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
            record(rows, {"corner": name, "status": "failed", "note": f"signoff sim exit {done.returncode}: {said[-1] if said else 'no output'}"})
        print(f"{name}: " + next(line for line in rows.read_text().splitlines() if line.startswith(f"{name},")), flush=True)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("# generated by make prbs15: the Verilog-A model, fitted at each corner by the model bench, on the whole PRBS15\n"
                      + rows.read_text())
    failures = [line.split(",")[0] for line in rows.read_text().splitlines()[1:] if ",failed," in line]
    if failures:
        raise SystemExit(f"PRBS15 failed at {', '.join(failures)}")


def main(argv):
    if len(argv) == 2 and argv[0] == "--record":
        records(Path(argv[1]))
        return
    if argv:
        raise SystemExit("usage: python3 -m matchtrim.model [--record CSV]")
    root, folder = Path.cwd(), Path(environment("dir"))
    corner = Corner(root, folder)
    path = os.environ.get("MATCHTRIM_PRBS15")
    if path:
        prbs15(root, corner, path)
        return

    osdi = compile_model(root, folder)
    parameters = characterise(corner)
    (folder / "parameters.txt").write_text("\n".join(model_lines(parameters)) + "\n")
    for name, value in sorted(parameters.items()):
        print(f"model parameter {name}: {value:.6g}")

    model_eye, model_jitter = prbs_run(corner, "prbs7_model", STREAM, PRBS7_BITS, PRBS7_START, parameters, osdi)
    transistor_eye, transistor_jitter = prbs_run(corner, "prbs7_transistors", STREAM, PRBS7_BITS, PRBS7_START)
    print(f"codes: mod {MOD_CODE}, bias {BIAS_CODE}")
    _print("transistor_amplitude_ma", transistor_eye.amplitude * 1e3, "transistors")
    _print("model_amplitude_ma", model_eye.amplitude * 1e3, "model")
    _print("transistor_mean_ma", transistor_eye.mean * 1e3, "transistors")
    _print("model_mean_ma", model_eye.mean * 1e3, "model")
    _print("transistor_eye_height_ma", transistor_eye.height * 1e3, "transistors")
    _print("model_eye_height_ma", model_eye.height * 1e3, "model")
    _print("transistor_ddj_ps", transistor_jitter * 1e12, "transistors")
    _print("model_ddj_ps", model_jitter * 1e12, "model")
    _print("mod_error_pct", figures.error_pct(model_eye.amplitude, transistor_eye.amplitude), "both")
    _print("mean_error_pct", figures.error_pct(model_eye.mean, transistor_eye.mean), "both")


if __name__ == "__main__":
    main(sys.argv[1:])
