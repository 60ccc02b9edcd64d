import numpy as np
import pytest

from aafmeas import waves

HEADER = " time            v(out)          xdut.xcore.xrange.n1 \n"


def write(path, text):
    path.write_text(text)
    return path


def test_names_and_values(tmp_path):
    path = write(tmp_path / "f.dat", HEADER + " 0.0  1.5  -2e-3\n 1e-9  1.25  3.5e+00\n\n")
    data = waves.read(path)
    assert list(data) == ["time", "v(out)", "xdut.xcore.xrange.n1"]
    assert np.array_equal(waves.time(data), [0.0, 1e-9])
    assert np.array_equal(data["xdut.xcore.xrange.n1"], [-2e-3, 3.5])


def test_voltage_in_either_spelling(tmp_path):
    data = waves.read(write(tmp_path / "f.dat", HEADER + " 0 1 2\n 1 3 4\n"))
    assert np.array_equal(waves.voltage(data, "out"), [1, 3])
    assert np.array_equal(waves.voltage(data, "XDUT.xcore.xrange.n1"), [2, 4])
    with pytest.raises(ValueError, match="no vector for net in"):
        waves.voltage(data, "in")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (HEADER, "no data rows"),
    (" 0 1 2\n 1 2 3\n", "not vector names"),
    (" frequency v(out)\n 1 2\n", "not time"),
    (" time\n 0\n", "no vector besides time"),
    (" time v(out) V(OUT)\n 0 1 1\n", "repeats a name"),
    (HEADER + " 0 1 2\n 1 2\n", "line 3 has 2 fields"),
    (HEADER + " 0 1 2\n 1 2 3 4\n", "line 3 has 4 fields"),
    (HEADER + " 0 1 2\n 1 2 x3\n", "'x3' is not a number"),
    (HEADER + " 0 1 nan\n", "'nan' is not a number"),
    (HEADER + " 0 1 2\n 1 2 3\n 1 2 3\n", "time does not increase at line 4"),
    (HEADER + " 0 1 2\n 2 2 3\n 1 2 3\n", "time does not increase at line 4"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        waves.read(write(tmp_path / "f.dat", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        waves.read(tmp_path / "absent.dat")


def test_plan(tmp_path):
    path = write(tmp_path / "w.txt", "# comment\nwindow fast 1e-5 2e-5 1e5 3e7\n\nchange up 0 1e-5 1e-3\n")
    plan = waves.read_plan(path, {"window": 4, "change": 3})
    assert plan == [("window", "fast", [1e-5, 2e-5, 1e5, 3e7]), ("change", "up", [0.0, 1e-5, 1e-3])]


@pytest.mark.parametrize("text, message", [
    ("sweep fast 1 2 3 4\n", "unknown kind 'sweep'"),
    ("window fast 1 2 3\n", "takes a name and 4 numbers"),
    ("window fast 1 2 3 4 5\n", "takes a name and 4 numbers"),
    ("window fast 1 2 3 four\n", "'four' is not a number"),
    ("window fast 1 2 3 4\nwindow fast 5 6 7 8\n", "named twice"),
    ("window fast-range 1 2 3 4\n", "not a lower-case name"),
])
def test_garbled_plan_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        waves.read_plan(write(tmp_path / "w.txt", text), {"window": 4, "change": 3})
