import numpy as np
import pytest

from aafmeas import thd


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def bench(folder, fast_dbc, slow_dbc):
    """A 100 kHz tone, then a 10 kHz one, each with a second and a third harmonic at the given total."""
    steps = np.random.default_rng(5).uniform(5e-9, 15e-9, 33000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 320e-6]
    out = np.full_like(time, 1.1)
    for start, stop, frequency, level in ((10e-6, 110e-6, 1e5, fast_dbc), (200e-6, 300e-6, 1e4, slow_dbc)):
        span = (time > start - 5e-6) & (time < stop + 5e-6)
        phase = 2 * np.pi * frequency * time[span]
        share = 0.5 * 10 ** (level / 20) / np.sqrt(2)
        out[span] += 0.5 * np.cos(phase) + share * np.cos(2 * phase + 1) + share * np.sin(3 * phase)
    write_data(folder / "thd.dat", time, {"v(out)": out})
    (folder / "thd_windows.txt").write_text("window fast 1e-5 1.1e-4 1e5\nwindow slow 2e-4 3e-4 1e4\n")


def run(folder, capsys):
    code = thd.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("fast_dbc, slow_dbc", [(-62.0, -71.0), (-71.0, -62.0)])
def test_levels(tmp_path, capsys, fast_dbc, slow_dbc):
    bench(tmp_path, fast_dbc, slow_dbc)
    code, out, error = run(tmp_path, capsys)
    assert code == 0, error
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["fast_dbc", "slow_dbc"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(fast_dbc, abs=0.02)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(slow_dbc, abs=0.02)


@pytest.mark.parametrize("windows, message", [
    ("", "no window lines"),
    ("window fast 1e-5 1.1e-4 1e5\nspan slow 2e-4 3e-4 1e4\n", "unknown kind 'span'"),
    ("window fast 1e-5 1.1e-4 1e5\nwindow slow 2e-4 4e-4 1e4\n", "outside the data"),
    ("window fast 1e-5 1.15e-4 1e5\n", "not a whole number"),
    ("window fast 1e-5 1.1e-4\n", "takes a name and 3 numbers"),
])
def test_garbled_windows_fail(tmp_path, capsys, windows, message):
    bench(tmp_path, -62.0, -71.0)
    (tmp_path / "thd_windows.txt").write_text(windows)
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert message in error


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (" time v(in)\n 0 1\n 1 2\n", "no vector for net out"),
    (" time v(out)\n 0 1\n 1 2 3\n", "line 3 has 3 fields"),
])
def test_garbled_data_fails(tmp_path, capsys, text, message):
    bench(tmp_path, -62.0, -71.0)
    if text is None:
        (tmp_path / "thd.dat").unlink()
    else:
        (tmp_path / "thd.dat").write_text(text)
    code, out, error = run(tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert message in error
