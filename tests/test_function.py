import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aafmeas import function

ROOT = Path(__file__).resolve().parent.parent
WINDOWS = [("fast", 10e-6, 20e-6, 1e5, 3e6), ("slow", 25e-6, 45e-6, 5e4, 1.5e6)]


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def grid(stop=100e-6, step=5e-9, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.1 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def bench(folder, gains, changes):
    """Both tones in each window, out scaled by the given gains, then a settling tail after each change.

    gains: {window: (passband gain dB, alias gain dB)}; changes: [(name, start, end, step V, time constant, ringing Hz)].
    """
    time = grid()
    signal_in = np.full_like(time, 1.1)
    out = np.full_like(time, 1.1)
    lines = []
    for name, start, stop, passband, alias in WINDOWS:
        span = (time > start - 2e-6) & (time < stop + 2e-6)
        for frequency, gain in zip((passband, alias), gains[name]):
            phase = 2 * np.pi * frequency * time[span]
            signal_in[span] += 0.2 * np.cos(phase)
            out[span] += 0.2 * 10 ** (gain / 20) * np.cos(phase - 0.7)
        lines.append(f"window {name} {start} {stop} {passband} {alias}")
    for name, start, end, step, constant, ringing in changes:
        after = time >= start
        elapsed = time[after] - start
        out[after] += step * np.exp(-elapsed / constant) * np.cos(2 * np.pi * ringing * elapsed)
        lines.append(f"change {name} {start} {end} 1e-3")
    write_data(folder / "function.dat", time, {"v(in)": signal_in, "v(out)": out})
    (folder / "windows.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def run(folder, capsys):
    code = function.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return code, figures(captured.out) if code == 0 else captured.out, captured.err


@pytest.mark.parametrize("gains, rejection, passband", [
    ({"fast": (-0.5, -40.5), "slow": (0.2, -49.8)}, 40.0, -0.5),
    ({"fast": (0.5, -49.5), "slow": (-0.2, -40.2)}, 40.0, 0.5),
    ({"fast": (-0.1, -45.1), "slow": (0.3, -37.7)}, 38.0, 0.3),
])
def test_worst_window(tmp_path, capsys, gains, rejection, passband):
    bench(tmp_path, gains, [("up", 50e-6, 75e-6, 0.5, 2e-6, 0)])
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["alias_rejection_db"] == pytest.approx(rejection, abs=0.01)
    assert result["passband_db"] == pytest.approx(passband, abs=0.005)


@pytest.mark.parametrize("first, second, longest", [(2e-6, 1e-6, 2e-6), (1e-6, 2e-6, 2e-6), (1e-6, 0.5e-6, 1e-6)])
def test_longest_settling(tmp_path, capsys, first, second, longest):
    # an exponential tail from 0.5 V settles into 1 mV after tau ln(500)
    changes = [("up", 50e-6, 75e-6, 0.5, first, 0), ("down", 75e-6, 100e-6, -0.5, second, 0)]
    bench(tmp_path, {"fast": (0, -40), "slow": (0, -40)}, changes)
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["settle_us"] == pytest.approx(longest * np.log(500) * 1e6, rel=1e-3)


def test_settling_takes_the_last_crossing(tmp_path, capsys):
    # a ringing tail enters the band early, on its zero crossings, and leaves it again
    changes = [("ring", 50e-6, 100e-6, 0.5, 3e-6, 1e6)]
    bench(tmp_path, {"fast": (0, -40), "slow": (0, -40)}, changes)
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    fine = np.arange(0, 50e-6, 1e-11)
    tail = np.abs(0.5 * np.exp(-fine / 3e-6) * np.cos(2 * np.pi * 1e6 * fine))
    assert result["settle_us"] == pytest.approx(fine[tail > 1e-3][-1] * 1e6, abs=2e-3)


def test_csv(tmp_path, capsys):
    bench(tmp_path, {"fast": (-0.5, -40.5), "slow": (0.2, -49.8)}, [("up", 50e-6, 75e-6, 0.5, 2e-6, 0)])
    assert run(tmp_path, capsys)[0] == 0
    rows = (tmp_path / "function_windows.csv").read_text().splitlines()
    assert rows[0].startswith("kind,name,")
    assert [row.split(",")[:2] for row in rows[1:]] == [["window", "fast"], ["window", "slow"], ["change", "up"]]
    assert float(rows[1].split(",")[6]) == pytest.approx(40.0, abs=0.01)


def test_unsettled_change_fails(tmp_path, capsys):
    bench(tmp_path, {"fast": (0, -40), "slow": (0, -40)}, [("slow_tail", 50e-6, 60e-6, 0.5, 5e-6, 0)])
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert "slow_tail" in error and "did not settle" in error


def edit_windows(folder, old, new):
    path = folder / "windows.txt"
    path.write_text(path.read_text().replace(old, new))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "function.dat").unlink(), "no such file"),
    (lambda folder: (folder / "windows.txt").unlink(), "no such file"),
    (lambda folder: (folder / "function.dat").write_text(""), "empty file"),
    (lambda folder: (folder / "windows.txt").write_text("change up 50e-6 75e-6 1e-3\n"), "no window lines"),
    (lambda folder: edit_windows(folder, "change up", "# change up"), "no change lines"),
    (lambda folder: edit_windows(folder, "window slow 2.5e-05 4.5e-05", "window slow 9e-05 11e-05"), "outside the data"),
    (lambda folder: edit_windows(folder, "change up", "settle up"), "unknown kind 'settle'"),
    (lambda folder: edit_windows(folder, "change up 5e-05 7.5e-05", "change up 5e-05 1.5e-04"), "outside the data"),
    (lambda folder: edit_windows(folder, "1500000.0", "1510000.0"), "not a whole number"),
    (lambda folder: (folder / "function.dat").write_text(
        (folder / "function.dat").read_text().replace("v(in)", "v(inp)")), "no vector for net in"),
])
def test_garbled_input_fails(tmp_path, capsys, damage, message):
    bench(tmp_path, {"fast": (0, -40), "slow": (0, -40)}, [("up", 50e-6, 75e-6, 0.5, 2e-6, 0)])
    damage(tmp_path)
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert message in error


def test_command_line(tmp_path):
    bench(tmp_path, {"fast": (-0.5, -40.5), "slow": (0.2, -49.8)}, [("up", 50e-6, 75e-6, 0.5, 2e-6, 0)])
    run = subprocess.run([sys.executable, "-m", "aafmeas.function"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert sorted(figures(run.stdout)) == ["alias_rejection_db", "passband_db", "settle_us"]
