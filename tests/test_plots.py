import csv
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402
import plots  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["typ", "slow", "fast"]


def write_data(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    table = np.column_stack(list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{number:.15e}" for number in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def uneven_grid(stop, step, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone_with_harmonics(time, levels_dbc):
    phase = 2 * np.pi * 1e5 * time
    out = 1.1 + 0.5 * np.cos(phase + 0.3)
    for order, level in levels_dbc.items():
        out += 0.5 * 10 ** (level / 20) * np.cos(order * phase - 0.2 * order)
    return out


@pytest.fixture
def case(tmp_path):
    """The test case with function.dat and thd.dat, which are long enough to be made here."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    time = np.linspace(0, 100e-6, 4001)
    for name, constant in [("typ", 2e-6), ("slow", 3e-6), ("fast", 1e-6), ("slow_vdd_3.6", 3e-6)]:
        out = 1.1 - 0.5 * np.exp(-np.clip(time - 55e-6, 0, None) / constant) * (time >= 55e-6)
        write_data(folder / "runs/aaf/spec/function" / name / "function.dat",
                   {"time": time, "v(in)": np.full_like(time, 1.1), "v(out)": out})
    time = uneven_grid(60e-6, 20e-9)
    write_data(folder / "runs/aaf/spec/thd/slow/thd.dat", {"time": time, "v(out)": tone_with_harmonics(time, {2: -40})})
    (folder / "runs/aaf/spec/thd/slow/thd_windows.txt").write_text("window fast 40e-6 60e-6 1e5\n")
    (folder / "doc").mkdir()
    shutil.copy(Path(__file__).resolve().parent.parent / "doc/aaf_core_layout.png", folder / "doc")
    shutil.copy(Path(__file__).resolve().parent.parent / "doc/model_sweeps.png", folder / "doc")
    return folder


def arguments(folder, *extra):
    return ["--config", str(folder / "signoff/aaf.toml"), "--aaf", str(folder / "runs/aaf"),
            "--psrr", str(folder / "runs/psrr"), "--doc", str(folder / "doc"), *extra]


@pytest.mark.parametrize("levels", [{2: -40, 3: -60}, {2: -60, 3: -40}, {3: -50, 5: -70}])
def test_harmonic_levels(levels):
    time = uneven_grid(20e-6, 20e-9)
    found = plots.harmonic_levels(time, tone_with_harmonics(time, levels), 1e5, 0, 20e-6)
    assert len(found) == plots.HARMONICS - 1
    for order in range(2, plots.HARMONICS + 1):
        if order in levels:
            assert found[order - 2] == pytest.approx(levels[order], abs=0.05)
        else:
            assert found[order - 2] < -100


def test_harmonic_levels_without_a_tone_fail():
    time = uneven_grid(20e-6, 20e-9)
    with pytest.raises(ValueError, match="no tone"):
        plots.harmonic_levels(time, np.full_like(time, 1.1), 1e5, 0, 20e-6)


def test_thd_spectra_of_the_case(case):
    spectra = plots.thd_spectra(case / "runs/aaf", CORNERS)
    fundamental, levels = spectra["fast"]["slow"]
    assert fundamental == 1e5
    assert levels[0] == pytest.approx(-40, abs=0.05)


def test_curves_of_the_case():
    ac = plots.ac_curves(CASE / "runs/aaf", CORNERS)
    frequency, gain = ac["typ"]["fast"]
    assert gain[np.argmin(abs(frequency - 1e6))] == pytest.approx(-3.01, abs=0.01)
    frequency, gain = ac["fast"]["slow"]
    assert gain[np.argmin(abs(frequency - 1e5))] == pytest.approx(-10 * np.log10(1 + 0.8 ** 4), abs=0.01)
    psrr = plots.psrr_curves(CASE / "runs/psrr", CORNERS)
    assert psrr["fast"]["slow"][1][0] == pytest.approx(88)
    model = plots.model_curves(CASE / "runs/aaf", CORNERS)
    frequency, model_db, transistors_db = model["typ"]["fast"]
    assert model_db[-1] > transistors_db[-1]


@pytest.mark.parametrize("damage, message", [
    (lambda case: shutil.rmtree(case / "runs/aaf/spec/ac/fast"), "no run at fast"),
    (lambda case: (case / "runs/aaf/spec/ac/typ/ac_slow.dat").unlink(), "no such file"),
    (lambda case: (case / "runs/aaf/spec/ac/typ/ac_slow.dat").write_text("frequency db\n1 0\n2 0\n"),
     "no column gain"),
    (lambda case: (case / "runs/psrr/spec/psrr/slow/psrr_fast.dat").write_text("frequency rejection_db\n1 x\n2 0\n"),
     "not a finite number"),
    (lambda case: (case / "runs/aaf/spec/model/fast/transistor_slow.dat").write_text("frequency fast\n1 0\n2 0\n"),
     "no column slow"),
    (lambda case: (case / "runs/aaf/spec/model/typ/transistor_fast.dat").write_text("frequency fast\n1 0\n2 0\n"),
     "frequencies differ"),
    (lambda case: (case / "doc/model_sweeps.png").unlink(), "make sweeps"),
    (lambda case: (case / "runs/aaf/spec/function/fast/windows.txt").write_text("change power_up 10e-6 30e-6 5e-3\n"),
     "one list of changes"),
    (lambda case: (case / "runs/aaf/spec/thd/slow/thd_windows.txt").write_text(""), "no window lines"),
    (lambda case: (case / "runs/aaf/spec/function/typ/function.dat").write_text("time v(out)\n0 1\n1 1\n"),
     "no vector for net in"),
    (lambda case: (case / "doc/aaf_core_layout.png").unlink(), "aaf_core_layout.png"),
    (lambda case: (case / "runs/aaf/report.json").unlink(), "no report.json"),
])
def test_missing_or_garbled_input_fails(case, capsys, damage, message):
    damage(case)
    assert plots.main(arguments(case)) == 1
    assert message in capsys.readouterr().err


def test_plots_of_the_case(case, capsys):
    assert plots.main(arguments(case, "--ac-command", "signoff sim signoff/aaf.toml ac")) == 0, capsys.readouterr().err
    with open(case / "doc/plots.csv", newline="") as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == ["file", "subject", "netlist", "run"]
    made = {row[0]: row[1:] for row in rows[1:]}
    assert set(made) == {"ac.png", "function.png", "thd.png", "psrr.png", "model.png", "model_sweeps.png",
                         "aaf_core_layout.png"}
    assert made["ac.png"][1:] == ["extracted", "signoff sim signoff/aaf.toml ac"]
    assert made["function.png"][2] == "signoff run signoff/aaf.toml"
    assert made["psrr.png"][2] == "make psrr"
    assert made["model.png"][1] == "model and extracted"
    assert made["model_sweeps.png"][1:] == ["model", "make sweeps"]
    for name in made:
        size = (case / "doc" / name).stat().st_size
        assert 1000 < size < 100_000, f"{name} is {size} bytes"

    # the datasheet takes the captions of these plots
    code = datasheet.main(["--config", str(case / "signoff/aaf.toml"),
                           "--core-config", str(case / "signoff/aaf_core.toml"),
                           "--aaf", str(case / "runs/aaf"), "--core", str(case / "runs/aaf_core"),
                           "--psrr", str(case / "runs/psrr"), "--sweeps", str(case / "sweeps"),
                           "--rating", str(case / "runs/rating"),
                           "--pending", str(case / "signoff/pending"), "--cells", str(case / "cells/aaf.spice"),
                           "--doc", str(case / "doc"), "--out", str(case / "doc/datasheet.md")])
    assert code == 0, capsys.readouterr().err
    text = (case / "doc/datasheet.md").read_text()
    assert "AC magnitude in both ranges at every corner, extracted, from `signoff sim signoff/aaf.toml ac`." in text
