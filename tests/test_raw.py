import numpy as np
import pytest

from matchtrim import raw

TEXT = """Title: * check
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\ti(vs)\tcurrent
Values:
 0\t0.0
\t1.5
\t-2e-3
 1\t1e-9
\t1.25
\t-4e-3
"""


def test_vectors_by_name(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(TEXT)
    vectors = raw.read(path)
    assert np.allclose(vectors["time"], [0, 1e-9])
    assert np.allclose(raw.voltage(vectors)("out"), [1.5, 1.25])
    assert np.allclose(vectors["i(vs)"], [-2e-3, -4e-3])


def test_cut_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(TEXT.rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        raw.read(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("v(out) = 1.2\n")
    with pytest.raises(ValueError):
        raw.read(path)


def test_missing_node_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(TEXT)
    with pytest.raises(KeyError):
        raw.voltage(raw.read(path))("absent")


def test_binary_file(tmp_path):
    head = TEXT.split("Values:")[0] + "Binary:\n"
    path = tmp_path / "run.raw"
    path.write_bytes(head.encode() + np.array([0.0, 1.5, -2e-3, 1e-9, 1.25, -4e-3], dtype="<f8").tobytes())
    vectors = raw.read(path)
    assert np.allclose(raw.voltage(vectors)("out"), [1.5, 1.25])
    assert np.allclose(vectors["i(vs)"], [-2e-3, -4e-3])


def test_cut_binary_file_fails(tmp_path):
    head = TEXT.split("Values:")[0] + "Binary:\n"
    path = tmp_path / "run.raw"
    path.write_bytes(head.encode() + np.zeros(5, dtype="<f8").tobytes())
    with pytest.raises(ValueError):
        raw.read(path)
