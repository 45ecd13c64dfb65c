import pytest

from matchtrim import extraction

NETLIST = """* cell, extracted
.subckt cell a b y vdd vss
X0 y a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=3p pd=8u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2.5u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 y b vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.13u pre_layout=0
X5 a y vss rppd l=10u w=1u b=0
C0 y vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameter(line, name):
    return extraction.value(next(word.split("=")[1] for word in line.split() if word.startswith(name + "=")))


def test_parallel_fingers_become_one_device():
    merged = devices(extraction.merge(NETLIST))
    assert sorted(merged) == ["X0", "X2", "X4", "X5"]
    first = merged["X0"]
    assert first.split()[1:6] == ["y", "a", "vss", "vss", "sg13_lv_nmos"]
    assert parameter(first, "w") == pytest.approx(10e-6)
    assert parameter(first, "ng") == 2


def test_flipped_finger_adds_its_areas_to_the_right_side():
    first = devices(extraction.merge(NETLIST))["X0"]
    # X1 has its drain on vss, so its 3p of drain area belongs to the source side of X0
    assert parameter(first, "ad") == pytest.approx(1.5e-12)
    assert parameter(first, "as") == pytest.approx(5e-12)
    assert parameter(first, "pd") == pytest.approx(7e-6)
    assert parameter(first, "ps") == pytest.approx(14e-6)


def test_other_lengths_and_elements_stay_apart():
    merged = extraction.merge(NETLIST)
    assert parameter(devices(merged)["X2"], "w") == pytest.approx(2.5e-6)
    assert "X5 a y vss rppd l=10u w=1u b=0" in merged and "C0 y vss 1.5f" in merged
    assert merged.index("X0") < merged.index("X2") < merged.index(".ends")


def test_numbers_with_suffixes():
    assert extraction.value("0.95p") == pytest.approx(0.95e-12)
    assert extraction.value("4.29776m") == pytest.approx(4.29776e-3)
    assert extraction.value("2meg") == pytest.approx(2e6)
    assert extraction.value("1e-6") == pytest.approx(1e-6)


@pytest.mark.parametrize("line", [
    "X9 y a vss vss sg13_lv_nmos ad=1p w=5u",
    "X9 y a vss vss sg13_lv_nmos w=5x l=0.13u",
    "X9 y a vss vss sg13_lv_nmos w=5u l=0.13u m=2",
])
def test_garbled_devices_fail(line):
    with pytest.raises(ValueError):
        extraction.merge(NETLIST.replace(".ends", line + "\n.ends"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        extraction.main(["extraction", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
