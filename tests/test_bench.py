import numpy as np
import pytest

from matchtrim import bench


def point(mod, amplitude_ma, bias=25, temp=27.0, vdd=1.2, vddh=3.3, vf_offset=0.0):
    return (mod, bias, temp, vdd, vddh, vf_offset, amplitude_ma, 6.0)


# the trim's first two eyes, then eyes the step must pass over: another bias, temperature, supply or forward voltage
POINTS = [point(32, 3.20), point(48, 4.84), point(40, 4.02), point(48, 4.90, bias=30), point(32, 3.00, temp=85.0),
          point(48, 4.70, vddh=3.0), point(32, 3.30, vf_offset=0.45)]


def test_step_between_the_trim_codes():
    # (4.84 - 3.20) mA over 16 codes
    assert bench.pattern_step(POINTS, (32, 48)) == pytest.approx(102.5e-6)


def test_step_of_codes_and_points_in_either_order():
    assert bench.pattern_step(POINTS[::-1], (48, 32)) == pytest.approx(102.5e-6)


@pytest.mark.parametrize("points", [POINTS[:1] + POINTS[2:], POINTS[1:], []])
def test_missing_code_fails(points):
    with pytest.raises(ValueError):
        bench.pattern_step(points, (32, 48))


def source_bits(start, count):
    """Bits that the data source carries from `start`, read at the middle of each bit."""
    stream = bench.prbs.pwl(bench.STREAM, bench.PERIOD, bench.EDGE, -0.1, 0.1, start=bench.START, rest=0.0)
    times, values = zip(*stream)
    middles = start + (np.arange(count) + 0.5) * bench.PERIOD
    return [int(level > 0) for level in np.interp(middles, times, values)]


def test_judged_trim_pattern_follows_forty_ns_of_data():
    judged = bench.TRIM_START + bench.SKIP * bench.PERIOD
    assert judged - bench.START >= 40e-9
    assert bench.TRIM_BITS[bench.SKIP:] == bench.prbs.TRIM_PATTERN
    assert source_bits(bench.TRIM_START, len(bench.TRIM_BITS)) == bench.TRIM_BITS
    # the repetitions before and after it
    before = bench.STREAM[bench.TRIM_AT - bench.SETTLING_REPEATS * 32:bench.TRIM_AT]
    assert before == bench.prbs.TRIM_PATTERN * bench.SETTLING_REPEATS
    assert source_bits(judged + 32 * bench.PERIOD, 8) == bench.prbs.TRIM_PATTERN[:8]


def test_judged_prbs7_follows_a_whole_period():
    prbs7 = bench.prbs.prbs(7)
    assert bench.PRBS7_BITS[bench.SKIP:] == prbs7
    assert source_bits(bench.PRBS7_START, len(bench.PRBS7_BITS)) == bench.PRBS7_BITS
    assert source_bits(bench.PRBS7_START + bench.SKIP * bench.PERIOD - 127 * bench.PERIOD, 127) == prbs7
    assert source_bits(bench.PRBS7_START + (bench.SKIP + 127) * bench.PERIOD, 8) == prbs7[:8]


def test_runs_cover_the_latest_delay():
    assert bench.TRIM_STOP >= bench.TRIM_START + len(bench.TRIM_BITS) * bench.PERIOD + bench.LATEST
    assert bench.PRBS7_STOP >= bench.PRBS7_START + len(bench.PRBS7_BITS) * bench.PERIOD + bench.LATEST
    assert bench.TRIM_STOP < bench.PRBS7_START


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * writes", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines += [f" {point}\t{vectors[names[0]][point]}"] + [f"\t{vectors[name][point]}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def writes_run(tmp_path, monkeypatch):
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    (tmp_path / "build/xschem/reference.spice").write_text(".subckt reference out vss\nxm1 out out stack vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    (tmp_path / "benches/mod_dac_writes.spice").write_text("* writes\nxbuffer0 gate in 0 buffer\nxdut gate 0 mod_dac\nxref ref 0 reference\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt mod_dac gate vss\nx1 sum gate tap vss sg13_lv_nmos w=5u l=0.13u\n.ends\n"
                     ".subckt buffer out in vss\nxp out in vss vss sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return tmp_path


@pytest.mark.parametrize("gate, reference, worst", [(1.47, 1.0, "xdut.x1 bg"), (1.0, 1.3, "xref.xm1 bd")])
def test_dac_writes_takes_the_worst_device_of_the_run(writes_run, capsys, gate, reference, worst):
    write_raw(writes_run / "mod_dac_writes.raw", {"time": [0, 1e-9, 2e-9], "v(gate)": [0, gate, 1.1],
                                                 "v(xdut.sum)": [0.3, 0.3, 0.3], "v(xdut.tap)": [0.1, 0.1, 0.1],
                                                 "v(ref)": [0.5, reference, 0.5], "v(xref.stack)": [0, 0, 0],
                                                 "v(in)": [2.0, 2.0, 2.0]})
    bench.dac_writes(writes_run, writes_run)
    printed = capsys.readouterr().out
    assert f"worst lv pair: {worst}" in printed
    assert f"lv_stress_v = {max(gate, reference):g}" in printed


def test_dac_writes_without_a_terminal_fails(writes_run):
    write_raw(writes_run / "mod_dac_writes.raw", {"time": [0, 1e-9], "v(gate)": [0, 1.2], "v(xdut.sum)": [0, 0],
                                                 "v(ref)": [0, 0], "v(xref.stack)": [0, 0]})
    with pytest.raises(KeyError):
        bench.dac_writes(writes_run, writes_run)


def test_dac_writes_without_its_raw_file_fails(writes_run):
    with pytest.raises(FileNotFoundError):
        bench.dac_writes(writes_run, writes_run)


class FakeChannel:
    """One lv device whose drain sits at a level set by the codes of the last run."""

    levels = {}

    def __init__(self, root, folder, stress=False):
        assert stress
        self.devices = [("xdut.xbias.xm21", {"s": "vddh", "d": "bias_node", "g": "pgate", "b": "vddh"})]
        self.session = self
        self.codes = None

    def run(self, mod, bias, temp, vdd, vddh, vf_offset=0.0, stop=None):
        assert stop == bench.PRBS7_STOP
        self.codes = (mod, bias)

    def vector(self, node):
        drop = self.levels[self.codes]
        return {"vddh": np.array([3.3, 3.3]), "bias_node": np.array([3.3 - drop, 3.3 - drop / 2]),
                "pgate": np.array([2.9, 2.9])}[node]


@pytest.fixture
def low_bias_run(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "Channel", FakeChannel)
    for name, value in {"temp": "27", "vdd": "1.2", "vddh": "3.3"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    return tmp_path


@pytest.mark.parametrize("codes", [((40, 0), (63, 0), (63, 1)), ((63, 1), (63, 0), (40, 0))])
def test_low_bias_takes_the_worst_code_pair(low_bias_run, monkeypatch, capsys, codes):
    FakeChannel.levels = {(40, 0): 1.21, (63, 0): 1.45, (63, 1): 1.32}
    monkeypatch.setattr(bench, "LOW_BIAS_CODES", codes)
    bench.low_bias(low_bias_run, low_bias_run)
    printed = capsys.readouterr().out
    assert "lv_stress_mod63_bias0_v = 1.45" in printed
    assert "lv_stress_mod40_bias0_v = 1.21" in printed
    assert printed.strip().endswith("lv_stress_v = 1.45")


def test_low_bias_without_a_saved_terminal_fails(low_bias_run, monkeypatch):
    FakeChannel.levels = {(40, 0): 1.21, (63, 0): 1.45, (63, 1): 1.32}
    monkeypatch.setattr(FakeChannel, "vector", lambda self, node: {"vddh": np.array([3.3, 3.3])}[node])
    with pytest.raises(KeyError):
        bench.low_bias(low_bias_run, low_bias_run)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_names_the_worst_node_in_either_order(order):
    reference = dict(list({"vcb": 1.45, "bias_node": 2.87, "tail": 0.9}.items())[::order])
    final = {"vcb": 3.20, "bias_node": 2.45, "tail": 0.9}
    error, node = bench.largest_error(reference, final)
    assert node == "vcb" and error == pytest.approx(1.75)
    final["bias_node"] = 4.87
    assert bench.largest_error(reference, final) == (pytest.approx(2.0), "bias_node")


@pytest.mark.parametrize("final", [{"vcb": 1.45}, {"vcb": 1.45, "bias_node": 2.87, "out": 1.8},
                                   {"vcb": 1.45, "bias_node": float("nan")}])
def test_largest_error_with_a_missing_or_garbled_node_fails(final):
    with pytest.raises(ValueError):
        bench.largest_error({"vcb": 1.45, "bias_node": 2.87}, final)


def test_largest_error_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.largest_error({}, {})


def test_settled_from_the_last_sample_outside_the_band():
    time = np.arange(0.0, 10.0)
    # within 0.2 of 1.0 from t = 3, one excursion past 0.02 at t = 6, within 0.02 from t = 7
    values = np.array([3.3, 3.0, 2.0, 1.1, 1.0, 1.01, 1.03, 0.99, 1.0, 1.0])
    assert bench.settled_from(time, values, 1.0, 0.02) == 7.0
    assert bench.settled_from(time, values, 1.0, 0.2) == 3.0
    # a rise onto the target is timed alike
    assert bench.settled_from(time, 2.0 - values, 1.0, 0.02) == 7.0
    assert bench.settled_from(time, 2.0 - values, 1.0, 0.2) == 3.0
    assert bench.settled_from(time, np.ones(10), 1.0, 0.02) == 0.0


def test_settled_from_values_that_end_outside_gives_the_last_time():
    assert bench.settled_from([0.0, 1.0, 2.0], [3.3, 3.2, 3.2], 1.45, 0.02) == 2.0


@pytest.mark.parametrize("time, values", [([0.0, 1.0], [1.0]), ([0.0, 0.0, 1.0], [1.0, 1.0, 1.0]), ([0.0], [1.0]),
                                          ([0.0, 1.0], [1.0, float("nan")])])
def test_settled_from_garbled_waves_fails(time, values):
    with pytest.raises(ValueError):
        bench.settled_from(time, values, 1.0, 0.02)


def test_transistor_nodes_are_every_terminal_but_ground_and_loose_metal(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias_dac vcb vddh vss\nxm26 vcb vcb top top sg13_hv_pmos w=1u l=1u\n"
                     "xr30 vddh top vss rppd w=2u l=37u\nc1 loose vss 1f\nrfloat0 loose 0 1e15\n.ends\n")
    (tmp_path / "spice").mkdir()
    ports = bench.DUT.split()[1:-1]
    (tmp_path / "spice/laser_driver.spice").write_text(f".subckt laser_driver {' '.join(ports[:-1])} vss\n"
                                                       "xbias vcb vddh vss bias_dac\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert bench.transistor_nodes(tmp_path) == ["xdut.vcb", "xdut.xbias.top"]


class FallingSession:
    """Records commands; each tran answers with the next of its given outcomes (True: the operating point fell back)."""

    def __init__(self, outcomes):
        self.outcomes, self.commands = list(outcomes), []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            return ["stderr Note: Transient op started"] if self.outcomes.pop(0) else ["stdout Initial Transient Solution"]
        return []

    def vector(self, name):
        return np.zeros(2)


def channel_with(outcomes):
    channel = object.__new__(bench.Channel)
    channel.session, channel.runs = FallingSession(outcomes), 0
    return channel


def test_fell_back_reads_the_transient_operating_point():
    assert bench.fell_back(["stderr Warning: source stepping failed", "stderr Note: Transient op started"])
    assert not bench.fell_back(["stderr Note: Dynamic gmin stepping completed", "stdout Initial Transient Solution"])


def test_run_keeps_the_default_pivot_when_the_operating_point_holds():
    channel = channel_with([False])
    channel.run(29, 25, 27.0, 1.14, 3.15, -0.25)
    assert not [line for line in channel.session.commands if "pivrel" in line]
    assert channel.runs == 1


def test_run_again_with_the_stricter_pivot_after_a_fallback():
    channel = channel_with([True, False])
    channel.run(29, 25, 85.0, 1.14, 3.15, -0.25)
    commands = channel.session.commands
    trans = [index for index, line in enumerate(commands) if line.startswith("tran")]
    assert len(trans) == 2 and channel.runs == 1
    second = commands[trans[0] + 1:trans[1]]
    assert second[0] == "reset" and "option temp=85.0" in second and f"option pivrel={bench.RETRY_PIVREL}" in second
    assert not [line for line in commands[:trans[0]] if "pivrel" in line]


def test_run_that_falls_back_twice_fails():
    with pytest.raises(bench.SimulationError):
        channel_with([True, True]).run(29, 25, 27.0, 1.14, 3.15, -0.25)
