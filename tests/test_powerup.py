import math

import numpy as np
import pytest

from aafmeas import powerup

PLAN = """absent before_bias 15e-6 20e-6
absent bias_removed 55e-6 60e-6
return bias_arrives 21e-6 44e-6 5e-3
return bias_restored 61e-6 84e-6 5e-3
"""


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def run_file(path, level, idle=(60e-6, 80e-6), out_idle=(0.0, 0.0), constants=(1e-6, 1e-6)):
    """Out at out_idle while ibias is absent, then an exponential return to the input after each arrival."""
    time = np.linspace(0, 84e-6, 16801)
    signal_in = np.full_like(time, level)
    out = np.full_like(time, level)
    supply = np.full_like(time, 800e-6)
    for (start, stop), draw, held in zip(((10e-6, 21e-6), (46e-6, 61e-6)), idle, out_idle):
        span = (time >= start) & (time < stop)
        supply[span] = draw
        out[span] = held
    for start, constant, held in zip((21e-6, 61e-6), constants, out_idle):
        after = (time >= start) & (time < start + 23e-6)
        out[after] = level + (held - level) * np.exp(-(time[after] - start) / constant)
    write_data(path, time, {"v(in)": signal_in, "v(out)": out, "i(vdd)": -supply})


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def bench(folder, low=None, high=None):
    (folder / "bias_windows.txt").write_text(PLAN)
    run_file(folder / "bias_low.dat", 0.6, **(low or {}))
    run_file(folder / "bias_high.dat", 1.6, **(high or {}))


def test_known_answers(tmp_path, capsys):
    bench(tmp_path, high={"out_idle": (0.02, 0.05), "constants": (1e-6, 2e-6)})
    assert powerup.main(["--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["idd_absent_ma"] == pytest.approx(0.08, rel=1e-3)
    assert result["out_absent_v"] == pytest.approx(0.05, abs=1e-9)

    # out starts 1.55 V below 1.6 V and returns with 2 us
    assert result["bias_settle_us"] == pytest.approx(2 * math.log(1.55 / 5e-3), rel=2e-3)


@pytest.mark.parametrize("draws", [(60e-6, 95e-6), (95e-6, 60e-6)])
def test_worst_window_in_either_order(tmp_path, capsys, draws):
    bench(tmp_path, low={"idle": draws})
    assert powerup.main(["--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["idd_absent_ma"] == pytest.approx(0.095, rel=1e-3)


@pytest.mark.parametrize("constants", [((3e-6, 1e-6), (1e-6, 1e-6)), ((1e-6, 1e-6), (1e-6, 3e-6))])
def test_worst_return_in_either_file(tmp_path, capsys, constants):
    low, high = constants
    bench(tmp_path, low={"constants": low}, high={"constants": high})
    assert powerup.main(["--dir", str(tmp_path)]) == 0
    level = 0.6 if 3e-6 in low else 1.6
    expected = 3 * math.log(level / 5e-3)
    assert figures(capsys.readouterr().out)["bias_settle_us"] == pytest.approx(expected, rel=2e-3)


def test_supply_sign(tmp_path, capsys):
    bench(tmp_path)
    data = (tmp_path / "bias_low.dat").read_text().split("\n")
    assert data[0].split()[-1] == "i(vdd)"
    assert powerup.main(["--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["idd_absent_ma"] > 0


def test_unsettled_return_fails(tmp_path, capsys):
    bench(tmp_path, high={"constants": (1e-6, 30e-6)})
    assert powerup.main(["--dir", str(tmp_path)]) == 1
    assert "bias_restored" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    bench(tmp_path)
    (tmp_path / "bias_high.dat").unlink()
    assert powerup.main(["--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_data_fails(tmp_path, capsys):
    bench(tmp_path)
    path = tmp_path / "bias_low.dat"
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert powerup.main(["--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_current_fails(tmp_path, capsys):
    bench(tmp_path)
    path = tmp_path / "bias_low.dat"
    path.write_text(path.read_text().replace("i(vdd)", "v(vdd)", 1))
    assert powerup.main(["--dir", str(tmp_path)]) == 1
    assert "i(vdd)" in capsys.readouterr().err


def test_plan_without_returns_fails(tmp_path, capsys):
    bench(tmp_path)
    (tmp_path / "bias_windows.txt").write_text("absent before_bias 15e-6 20e-6\n")
    assert powerup.main(["--dir", str(tmp_path)]) == 1
    assert "no return lines" in capsys.readouterr().err
