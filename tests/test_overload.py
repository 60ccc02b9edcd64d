import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aafmeas import overload

ROOT = Path(__file__).resolve().parent.parent


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def grid(stop=100e-6, step=5e-9, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.1 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def bench(folder, events, tolerance=5e-3):
    """Out steps at each event and approaches its new level exponentially, with optional ringing.

    events: [(name, start, end, from V, to V, time constant, ringing Hz)], in order and back to back.
    """
    time = grid()
    out = np.full_like(time, events[0][3])
    lines = []
    for name, start, end, first, last, constant, ringing in events:
        after = time >= start
        elapsed = time[after] - start
        out[after] = last + (first - last) * np.exp(-elapsed / constant) * np.cos(2 * np.pi * ringing * elapsed)
        lines.append(f"recovery {name} {start} {end} {tolerance}")
    write_data(folder / "overload.dat", time, {"v(in)": np.full_like(time, 1.1), "v(out)": out})
    (folder / "recovery.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def run(folder, capsys):
    code = overload.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return code, figures(captured.out) if code == 0 else captured.out, captured.err


@pytest.mark.parametrize("first, second, name", [(2e-6, 1e-6, "clip"), (1e-6, 2e-6, "back"), (3e-6, 0.5e-6, "clip")])
def test_longest_recovery(tmp_path, capsys, first, second, name):
    # a step of 1 V with time constant tau comes within 5 mV after tau ln(200)
    events = [("clip", 10e-6, 50e-6, 1.1, 0.1, first, 0), ("back", 50e-6, 100e-6, 0.1, 1.1, second, 0)]
    bench(tmp_path, events)
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["recovery_us"] == pytest.approx(max(first, second) * np.log(200) * 1e6, rel=1e-3)
    assert f"after {name}" in error


def test_recovery_takes_the_last_crossing(tmp_path, capsys):
    # a ringing tail enters the band early, on its zero crossings, and leaves it again
    bench(tmp_path, [("ring", 20e-6, 100e-6, 3.2, 1.1, 3e-6, 1e6)])
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    fine = np.arange(0, 80e-6, 1e-11)
    tail = np.abs(2.1 * np.exp(-fine / 3e-6) * np.cos(2 * np.pi * 1e6 * fine))
    assert result["recovery_us"] == pytest.approx(fine[tail > 5e-3][-1] * 1e6, abs=2e-3)


def test_csv(tmp_path, capsys):
    bench(tmp_path, [("clip", 10e-6, 50e-6, 1.1, 0.1, 2e-6, 0), ("back", 50e-6, 100e-6, 0.1, 1.6, 1e-6, 0)])
    assert run(tmp_path, capsys)[0] == 0
    rows = (tmp_path / "overload_recovery.csv").read_text().splitlines()
    assert rows[0] == "name,start_s,stop_s,final_v,drift_v,recovery_us"
    assert [row.split(",")[0] for row in rows[1:]] == ["clip", "back"]
    assert float(rows[1].split(",")[3]) == pytest.approx(0.1, abs=1e-6)
    assert float(rows[2].split(",")[3]) == pytest.approx(1.6, abs=1e-6)
    assert float(rows[2].split(",")[5]) == pytest.approx(np.log(300), rel=1e-3)


def test_outside_tolerance_fails(tmp_path, capsys):
    bench(tmp_path, [("early", 10e-6, 50e-6, 1.1, 0.1, 2e-6, 0), ("slow_tail", 50e-6, 60e-6, 0.1, 1.1, 5e-6, 0)])
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert "slow_tail" in error and "more than 0.005 V" in error


def test_creeping_tail_fails(tmp_path, capsys):
    # 50 mV with a 20 us time constant leaves 6.8 mV at the end of the window, while its tail holds within
    # 5 mV of its own mean
    bench(tmp_path, [("creep", 10e-6, 50e-6, 3.0, 3.05, 20e-6, 0)])
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert "creep" in error and "still moving" in error


def edit_plan(folder, old, new):
    path = folder / "recovery.txt"
    path.write_text(path.read_text().replace(old, new))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "overload.dat").unlink(), "no such file"),
    (lambda folder: (folder / "recovery.txt").unlink(), "no such file"),
    (lambda folder: (folder / "overload.dat").write_text(""), "empty file"),
    (lambda folder: (folder / "recovery.txt").write_text("# nothing\n"), "no recovery lines"),
    (lambda folder: edit_plan(folder, "recovery back", "settle back"), "unknown kind 'settle'"),
    (lambda folder: edit_plan(folder, "0.0001 0.005", "0.0002 0.005"), "outside the data"),
    (lambda folder: edit_plan(folder, "5e-05 0.0001", "5e-05 5e-05"), "is empty"),
    (lambda folder: edit_plan(folder, "0.0001 0.005", "0.0001 -0.005"), "not positive"),
    (lambda folder: edit_plan(folder, "recovery back 5e-05 0.0001 0.005", "recovery back 5e-05 0.0001"),
     "takes a name and 3 numbers"),
    (lambda folder: edit_plan(folder, "recovery back", "recovery clip"), "named twice"),
    (lambda folder: (folder / "overload.dat").write_text(
        (folder / "overload.dat").read_text().replace("v(out)", "v(outp)")), "no vector for net out"),
    (lambda folder: (folder / "overload.dat").write_text(
        (folder / "overload.dat").read_text().replace("e-0", "x-0", 1)), "is not a number"),
])
def test_garbled_input_fails(tmp_path, capsys, damage, message):
    bench(tmp_path, [("clip", 10e-6, 50e-6, 1.1, 0.1, 2e-6, 0), ("back", 50e-6, 100e-6, 0.1, 1.1, 1e-6, 0)])
    damage(tmp_path)
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert message in error


def test_command_line(tmp_path):
    bench(tmp_path, [("clip", 10e-6, 50e-6, 1.1, 0.1, 2e-6, 0), ("back", 50e-6, 100e-6, 0.1, 1.1, 1e-6, 0)])
    run = subprocess.run([sys.executable, "-m", "aafmeas.overload"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert sorted(figures(run.stdout)) == ["recovery_us"]
