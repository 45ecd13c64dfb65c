import numpy as np
import pytest

from matchtrim import netlist

CELLS = """** sch_path: stage.sch
**.subckt stage inp outp vdd vss
XM1 outp inp tail vss sg13_lv_nmos w=10u l=0.5u
+ ng=2 m=1
XM2 tail bias vss vss sg13_lv_nmos w=4u l=0.5u
XM3 outp gate vdd vdd sg13_hv_pmos w=4u l=0.4u
**.ends
.subckt top a b vdd vss
xfirst a mid vdd vss stage
xsecond mid b vdd gnd stage
.ends top
"""


def test_flat_names_follow_ports_and_instances():
    found = dict(netlist.devices(*netlist.parse(CELLS, "xdut in out supply 0 top")))
    assert sorted(found) == ["xdut.xfirst.xm1", "xdut.xfirst.xm2", "xdut.xsecond.xm1", "xdut.xsecond.xm2"]
    assert found["xdut.xfirst.xm1"] == {"d": "xdut.mid", "g": "in", "s": "xdut.xfirst.tail", "b": "0"}
    assert found["xdut.xsecond.xm1"] == {"d": "out", "g": "xdut.mid", "s": "xdut.xsecond.tail", "b": "0"}


def test_wrong_node_count_fails():
    with pytest.raises(ValueError):
        netlist.devices(*netlist.parse(CELLS, "xdut in out 0 top"))


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.parse(".subckt lonely a b\nxm1 a b a a sg13_lv_nmos\n")


@pytest.mark.parametrize("order", [0, 1])
def test_stress_picks_the_worst_pair_in_either_order(order):
    devices = [("m1", {"d": "a", "g": "b", "s": "0", "b": "0"}), ("m2", {"d": "c", "g": "a", "s": "0", "b": "0"})]
    devices = devices[::-1] if order else devices
    waves = {"a": np.array([0.2, 1.0, 0.3]), "b": np.array([0.1, 0.1, 1.2]), "c": np.array([1.25, 0.0, 0.0])}
    volts, device, pair = netlist.stress(devices, waves.__getitem__)
    assert volts == pytest.approx(1.25) and device == "m2" and pair == "bd"


def test_stress_sees_a_negative_difference():
    devices = [("m1", {"d": "a", "g": "b", "s": "0", "b": "0"})]
    waves = {"a": np.array([0.0, 0.1]), "b": np.array([1.3, 0.2])}
    assert netlist.stress(devices, waves.__getitem__)[0] == pytest.approx(1.3)


def test_stress_with_a_missing_node_fails():
    devices = [("m1", {"d": "a", "g": "missing", "s": "0", "b": "0"})]
    with pytest.raises(KeyError):
        netlist.stress(devices, {"a": np.zeros(3)}.__getitem__)


def test_stress_of_nothing_fails():
    with pytest.raises(ValueError):
        netlist.stress([], {}.__getitem__)
