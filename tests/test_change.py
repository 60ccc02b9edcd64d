import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aafmeas import change

ROOT = Path(__file__).resolve().parent.parent


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def grid(stop=200e-6, step=5e-9, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.1 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def bench(folder, events, level=1.1, tolerance=5e-3, spike=0.0):
    """Out jumps by a step at each change and returns to the input exponentially.

    events: [(kind, name, start, end, step V, time constant)], back to back; spike adds a pulse of that
    height between 0 and 10 us, before the first change.
    """
    time = grid()
    signal_in = np.full_like(time, level)
    out = signal_in.copy()
    lines = []
    for kind, name, start, end, step, constant in events:
        after = (time >= start) & (time < end)
        out[after] = level + step * np.exp(-(time[after] - start) / constant)
        lines.append(f"{kind} {name} {start} {end} {tolerance}")
    out[(time > 4e-6) & (time < 6e-6)] += spike
    write_data(folder / "change.dat", time, {"v(in)": signal_in, "v(out)": out})
    (folder / "changes.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def run(folder, capsys):
    code = change.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return code, figures(captured.out) if code == 0 else captured.out, captured.err


def two_pairs(slow, fast):
    """A change to slow and back, twice; slow and fast hold (step, time constant) for each pair."""
    return [("to_slow", "slow_a", 10e-6, 60e-6, *slow[0]), ("to_fast", "fast_a", 60e-6, 100e-6, *fast[0]),
            ("to_slow", "slow_b", 100e-6, 150e-6, *slow[1]), ("to_fast", "fast_b", 150e-6, 200e-6, *fast[1])]


def test_known_answer(tmp_path, capsys):
    # a step of 0.2 V that decays with 3 us comes within 5 mV after 3 us ln(40)
    bench(tmp_path, two_pairs([(-0.2, 3e-6), (-0.2, 3e-6)], [(0.05, 1e-6), (0.05, 1e-6)]))
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["change_excursion_v"] == pytest.approx(0.2, abs=1e-3)
    assert result["change_settle_us"] == pytest.approx(3 * np.log(40), rel=1e-3)
    assert result["to_fast_excursion_v"] == pytest.approx(0.05, abs=1e-3)
    assert result["to_fast_settle_us"] == pytest.approx(1 * np.log(10), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_either_side_of_the_input(tmp_path, capsys, sign):
    bench(tmp_path, two_pairs([(sign * 0.15, 2e-6), (sign * 0.1, 2e-6)], [(0.02, 1e-6), (0.02, 1e-6)]))
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["to_slow_excursion_v"] == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("first, second", [((-0.1, 2e-6), (-0.2, 4e-6)), ((-0.2, 4e-6), (-0.1, 2e-6))])
def test_worst_change_in_either_order(tmp_path, capsys, first, second):
    bench(tmp_path, two_pairs([first, second], [(0.03, 1e-6), (0.03, 1e-6)]))
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["to_slow_excursion_v"] == pytest.approx(0.2, abs=1e-3)
    assert result["to_slow_settle_us"] == pytest.approx(4 * np.log(40), rel=1e-3)


@pytest.mark.parametrize("first, second", [((0.04, 1e-6), (0.08, 2e-6)), ((0.08, 2e-6), (0.04, 1e-6))])
def test_directions_kept_apart(tmp_path, capsys, first, second):
    # the worst change to fast is larger than every change to slow here
    bench(tmp_path, two_pairs([(-0.06, 1e-6), (-0.06, 1e-6)], [first, second]))
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["to_fast_excursion_v"] == pytest.approx(0.08, abs=1e-3)
    assert result["to_slow_excursion_v"] == pytest.approx(0.06, abs=1e-3)
    assert result["change_excursion_v"] == pytest.approx(0.08, abs=1e-3)
    assert result["change_settle_us"] == pytest.approx(2 * np.log(16), rel=1e-3)


def test_outside_the_windows_is_not_counted(tmp_path, capsys):
    bench(tmp_path, two_pairs([(-0.1, 1e-6), (-0.1, 1e-6)], [(0.02, 1e-6), (0.02, 1e-6)]), spike=0.5)
    code, result, error = run(tmp_path, capsys)
    assert code == 0, error
    assert result["change_excursion_v"] == pytest.approx(0.1, abs=1e-3)


def test_unsettled_change_fails(tmp_path, capsys):
    bench(tmp_path, two_pairs([(-0.2, 3e-6), (-0.2, 20e-6)], [(0.02, 1e-6), (0.02, 1e-6)]))
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert "slow_b" in error and "still moving" in error


def test_change_outside_the_tolerance_at_the_end_fails(tmp_path, capsys):
    bench(tmp_path, two_pairs([(-0.2, 3e-6), (-0.2, 3e-6)], [(0.02, 1e-6), (0.3, 20e-6)]))
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert "fast_b" in error and "did not settle" in error


def edit_changes(folder, old, new):
    path = folder / "changes.txt"
    path.write_text(path.read_text().replace(old, new))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "change.dat").unlink(), "no such file"),
    (lambda folder: (folder / "changes.txt").unlink(), "no such file"),
    (lambda folder: (folder / "change.dat").write_text(""), "empty file"),
    (lambda folder: edit_changes(folder, "to_fast", "# to_fast"), "no to_fast lines"),
    (lambda folder: edit_changes(folder, "to_slow slow_a", "slow slow_a"), "unknown kind 'slow'"),
    (lambda folder: edit_changes(folder, "0.00015 0.0002", "0.00015 0.0003"), "outside the data"),
    (lambda folder: edit_changes(folder, "1e-05 6e-05", "6e-05 1e-05"), "is empty"),
    (lambda folder: edit_changes(folder, "1e-05 6e-05 0.005", "1e-05 6e-05 x"), "is not a number"),
    (lambda folder: edit_changes(folder, "1e-05 6e-05 0.005", "1e-05 6e-05 0"), "not positive"),
    (lambda folder: (folder / "change.dat").write_text(
        (folder / "change.dat").read_text().replace("v(in)", "v(inp)")), "no vector for net in"),
    (lambda folder: (folder / "change.dat").write_text(
        (folder / "change.dat").read_text().replace("e-", "e+", 1)), "does not increase"),
])
def test_garbled_input_fails(tmp_path, capsys, damage, message):
    bench(tmp_path, two_pairs([(-0.1, 1e-6), (-0.1, 1e-6)], [(0.02, 1e-6), (0.02, 1e-6)]))
    damage(tmp_path)
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert "=" not in out
    assert message in error


def test_command_line(tmp_path):
    bench(tmp_path, two_pairs([(-0.1, 1e-6), (-0.1, 1e-6)], [(0.02, 1e-6), (0.02, 1e-6)]))
    run = subprocess.run([sys.executable, "-m", "aafmeas.change"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert sorted(figures(run.stdout)) == ["change_excursion_v", "change_settle_us", "to_fast_excursion_v",
                                           "to_fast_settle_us", "to_slow_excursion_v", "to_slow_settle_us"]
    assert (tmp_path / "changes.csv").read_text().startswith("kind,name,")
