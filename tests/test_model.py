import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aafmeas import amplifier, model, passives, response

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "model" / "aaf_small.spice"

# a fast range near the typical corner's, with every term of the model unequal to the others
FAST = {"fast": 1, "r1": 28.1e3, "r2": 27.9e3, "cr1": 16e-15, "cr2": 17e-15, "c1": 7.78e-12, "c2": 3.69e-12,
        "c1b": 72e-12, "c2b": 36e-12, "cx_vss": 168e-15, "cx_out": 69e-15, "cxy": 5e-15, "cy_vss": 182e-15,
        "cy_out": 11e-15, "cs1_vss": 20e-15, "cs1_out": 580e-15, "cs2_vss": 25e-15, "cs2_out": 290e-15,
        "cout": 3.2e-12, "rsw1": 48.5, "rsw2": 50.6, "rk1": 8.3e3, "rk2": 3.5e3, "a0": 1.29e4, "fp1": 1.75e3,
        "fz": 29e6, "fp2": 59e6, "rout_dc": 7.9e3, "rout_hf": 135.0}
SLOW = dict(FAST, fast=0, cx_vss=81e-15, cx_out=1.6e-15, cxy=3.4e-15, cy_vss=107e-15)


def nodal_gain_db(values, frequency):
    """Gain out/in of the model's network, solved on its nodes x, y, c1s, c2s and out with 1 V on in."""
    x, y, c1s, c2s, out = range(5)
    result = []
    for f in frequency:
        s = 2j * np.pi * f
        matrix = np.zeros((5, 5), dtype=complex)
        drive = np.zeros(5, dtype=complex)

        def branch(a, b, admittance):
            for node, other in ((a, b), (b, a)):
                if node is None:
                    continue
                matrix[node, node] += admittance
                if other is not None:
                    matrix[node, other] -= admittance

        branch(x, None, 1 / values["r1"])
        drive[x] += 1 / values["r1"]
        branch(x, y, 1 / values["r2"])
        branch(x, None, s * (values["cr1"] + values["cr2"]) / 2 + s * values["cx_vss"])
        branch(y, None, s * values["cr2"] / 2 + s * (values["c2"] + values["cy_vss"]))
        branch(x, out, s * (values["c1"] + values["cx_out"]))
        branch(x, y, s * values["cxy"])
        branch(y, out, s * values["cy_out"])
        branch(x, c1s, s * values["c1b"])
        branch(y, c2s, s * values["c2b"])
        branch(c1s, None, s * values["cs1_vss"])
        branch(c1s, out, s * values["cs1_out"])
        branch(c2s, None, s * values["cs2_vss"])
        branch(c2s, out, s * values["cs2_out"])
        branch(out, None, s * values["cout"] + 1 / model.LOAD_OHM + s * model.LOAD_F)
        if values["fast"]:
            branch(x, c1s, 1 / values["rk1"])
            branch(y, c2s, 1 / values["rk2"])
        else:
            branch(c1s, out, 1 / values["rsw1"])
            branch(c2s, None, 1 / values["rsw2"])
        amp = amplifier.Amplifier(*(values[name] for name in ("a0", "fp1", "fz", "fp2", "rout_dc", "rout_hf")))
        gain, impedance = amp.gain(f), amp.output_impedance(f)
        matrix[out, out] += (1 + gain) / impedance
        matrix[out, y] -= gain / impedance
        result.append(20 * np.log10(abs(np.linalg.solve(matrix, drive)[out])))
    return np.array(result)


def test_verilog_a_model_solves_the_filter(tmp_path):
    osdi = tmp_path / "aaf.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "aaf.va"), "-o", str(osdi)], capture_output=True,
                           text=True)
    assert built.returncode == 0 and osdi.is_file(), built.stdout + built.stderr
    ranges = {"fast": FAST, "slow": SLOW}
    data, = model.Simulator(tmp_path).run("model", model.model_deck(osdi, ranges, "model_ac.dat", points=20),
                                          ["model_ac.dat"])
    for selected in ("fast", "slow"):
        expected = nodal_gain_db(ranges[selected], data["frequency"])
        assert data[selected] == pytest.approx(expected, abs=2e-4), selected
    assert response.corner_hz(data["frequency"], data["fast"]) == pytest.approx(1.0e6, rel=0.1)
    assert response.corner_hz(data["frequency"], data["slow"]) == pytest.approx(1.0e5, rel=0.1)


def test_zero_switch_resistance(tmp_path):
    osdi = tmp_path / "aaf.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "aaf.va"), "-o", str(osdi)], capture_output=True, check=True)
    ranges = {"fast": FAST, "slow": dict(SLOW, rsw1=0.0, rsw2=0.0)}
    data, = model.Simulator(tmp_path).run("model", model.model_deck(osdi, ranges, "model_ac.dat", points=20),
                                          ["model_ac.dat"])
    tiny = dict(SLOW, rsw1=1e-6, rsw2=1e-6)
    assert data["slow"] == pytest.approx(nodal_gain_db(tiny, data["frequency"]), abs=2e-4)


@pytest.mark.parametrize("out2", [1.0 + 0j, 0.96 - 0.04j])
def test_node_capacitance(out2):
    # a = 108 fF to vss, b = 69 fF to out, c = 5 fF from x to y, d = 140 fF at y with out following
    a, b, c, d = 108e-15, 69e-15, 5e-15, 140e-15
    frequency = 1e6
    s = 2j * np.pi * frequency
    out1 = 1e-4 + 2e-5j
    drive_x = (s * (a + b * (1 - out1) + c), -s * c, out1)
    drive_y = (s * (-b * out2 - c), s * (d + c), out2)
    values = model.node_capacitance(frequency, drive_x, drive_y)
    assert values["x_vss"] == pytest.approx(a, rel=1e-9)
    assert values["x_out"] == pytest.approx(b, rel=1e-9)
    assert values["xy"] == pytest.approx(c, rel=1e-9)
    assert values["y_vss"] == pytest.approx(d, rel=1e-9)


def test_node_capacitance_needs_a_follower():
    with pytest.raises(ValueError, match="no follower"):
        model.node_capacitance(1e6, (1j, 0j, 0j), (1j, 1j, 0.1 + 0j))


class FakeSimulator:
    def __init__(self, data):
        self.data = data

    def includes(self, cells=False):
        return "* includes"

    def run(self, name, deck, outputs):
        self.deck = deck
        return [self.data[output] for output in outputs]


def test_passives_add_up():
    filter_ = passives.read(CASE)
    ohms = {0: 3e3, 1: 1.5e3}
    farads = {index: (index + 1) * 1e-12 for index in range(6)}
    omega = 2 * np.pi * 1e6
    low = {"frequency": np.array([1e3])}
    high = {"frequency": np.array([1e6])}
    for index, resistance in ohms.items():
        low[f"r{index}"] = np.array([1 / resistance + 0j])
        high[f"r{index}"] = np.array([1j * omega * (index + 2) * 1e-15])
    for index, capacitance in farads.items():
        high[f"m{index}"] = np.array([1j * omega * capacitance])
    simulator = FakeSimulator({"passives_low.dat": low, "passives_high.dat": high})
    values = model.measure_passives(simulator, filter_)

    # geometries sort as thin (1 um, index 0) then wide (2 um, index 1); mims as
    # c1 10u, c1 25u, c1b 25u, c2 8u, c2 25u, c2b 25u
    assert values["r1"] == pytest.approx(3e3 + 1.5e3 + 1.5e3)
    assert values["r2"] == pytest.approx(6e3)
    assert values["cr1"] == pytest.approx((2 + 2 + 2 + 3) * 1e-15)
    assert values["cr2"] == pytest.approx(4e-15)
    assert values["c1"] == pytest.approx(1e-12 + 2e-12)
    assert values["c1b"] == pytest.approx(2 * 3e-12)
    assert values["c2"] == pytest.approx(4e-12 + 5e-12)
    assert values["c2b"] == pytest.approx(6e-12)
    assert "xra1 ra1 rb1 0 rppd w=2e-06 l=5e-06 b=1" in simulator.deck


def test_negative_resistance_fails():
    filter_ = passives.read(CASE)
    low = {"frequency": np.array([1e3]), "r0": np.array([-1e-3 + 0j]), "r1": np.array([1e-3 + 0j])}
    high = {"frequency": np.array([1e6]), "r0": np.array([0j]), "r1": np.array([0j])}
    high.update({f"m{index}": np.array([1e-6j]) for index in range(6)})
    with pytest.raises(ValueError, match="make no resistor"):
        model.measure_passives(FakeSimulator({"passives_low.dat": low, "passives_high.dat": high}), filter_)


def test_parameters_of_each_range():
    filter_ = passives.read(CASE)
    passive = {"r1": 1.0, "r2": 2.0, "cr1": 3.0, "cr2": 4.0, "c1": 5.0, "c2": 6.0, "c1b": 7.0, "c2b": 8.0}
    cores = {"fast": {"x_vss": 1e-13, "x_out": 2e-13, "xy": 3e-15, "y_vss": 4e-13, "plate_1": 8e3, "plate_2": 3e3},
             "slow": {"x_vss": 5e-14, "x_out": 6e-15, "xy": 7e-15, "y_vss": 8e-14, "plate_1": 48.0, "plate_2": 51.0}}
    amp = amplifier.Amplifier(1e4, 2e3, 3e7, 6e7, 8e3, 130.0)
    ranges = model.parameters(passive, cores, amp, filter_)
    assert ranges["fast"]["fast"] == 1 and ranges["slow"]["fast"] == 0
    assert ranges["fast"]["cx_vss"] == pytest.approx(1e-13 + 75e-15)
    assert ranges["slow"]["cx_vss"] == pytest.approx(5e-14 + 75e-15)
    assert ranges["fast"]["cy_vss"] == pytest.approx(4e-13 + 40e-15)
    assert ranges["slow"]["cx_out"] == pytest.approx(6e-15)
    for selected in ("fast", "slow"):
        assert ranges[selected]["rsw1"] == 48.0 and ranges[selected]["rsw2"] == 51.0
        assert ranges[selected]["rk1"] == 8e3 and ranges[selected]["rk2"] == 3e3
        assert ranges[selected]["cs1_out"] == pytest.approx(0.5e-12)
        assert ranges[selected]["cout"] == pytest.approx(3.2e-12)
        assert ranges[selected]["r2"] == 2.0 and ranges[selected]["rout_hf"] == 130.0
    assert "fast=1" in model.model_card("aaf_fast", ranges["fast"])


def fake_ngspice(folder, script):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return f"{folder}:{Path(shutil.which('sh')).parent}"


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector'\nprintf 'frequency a\\n1 2\\n' > out.dat\n", "no such vector"),
    ("echo 'Note: Transient op started'\nprintf 'frequency a\\n1 2\\n' > out.dat\n", "transient fallback"),
    ("exit 1\n", "exited with 1"),
    ("echo fine\n", "wrote no out.dat"),
])
def test_failed_runs_fail(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    (tmp_path / "out.dat").write_text("frequency a\n1 2\n")
    with pytest.raises(RuntimeError, match=message):
        model.Simulator(tmp_path).run("deck", "* deck\n.end\n", ["out.dat"])


def test_clean_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "printf 'frequency real(a) imag(a)\\n1 2 3\\n' > out.dat\n"))
    data, = model.Simulator(tmp_path).run("deck", "* deck\n.end\n", ["out.dat"])
    assert data["a"][0] == 2 + 3j


def test_dr5_sets_its_terms_to_zero(tmp_path, monkeypatch):
    record = {"ranges": {"fast": FAST, "slow": SLOW}, "transistor_fc_hz": {"fast": 1.0e6, "slow": 1.0e5}}
    (tmp_path / "parameters.json").write_text(json.dumps(record))
    seen = {}
    frequency = np.logspace(3, 8, 501)

    def fake_model(simulator, ranges, name):
        seen.update(ranges)
        corner = {"fast": 1.1e6, "slow": 0.95e5}
        return {"frequency": frequency,
                **{selected: -10 * np.log10(1 + (frequency / corner[selected]) ** 4) for selected in corner}}

    monkeypatch.setattr(model, "run_model", fake_model)
    figures = model.without_dr5_terms(tmp_path)
    for selected in ("fast", "slow"):
        for name in model.DR5_ZERO:
            assert seen[selected][name] == 0.0
        assert seen[selected]["c1"] == FAST["c1"] and seen[selected]["rk1"] == FAST["rk1"]
    level = (10 ** 0.3 - 1) ** 0.25
    assert figures["dr5_fc_error_fast_pct"] == pytest.approx(100 * abs(1.1 * level - 1), abs=0.02)
    assert figures["dr5_fc_error_slow_pct"] == pytest.approx(100 * abs(0.95 * level - 1), abs=0.02)


def test_errors_are_absolute():
    assert model.errors({"fast": 1.05e6, "slow": 0.9e5}, {"fast": 1e6, "slow": 1e5}) == pytest.approx(
        {"fast": 5.0, "slow": 10.0})


def test_main_needs_signoff(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_main_with_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", tmp_path / "none.spice"),
                        ("CORNER", "typ")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert model.main([]) == 1
    assert "no file" in capsys.readouterr().err


def test_dr5_without_a_run_fails(tmp_path, capsys):
    assert model.main(["--dr5", str(tmp_path)]) == 1
    assert "parameters.json" in capsys.readouterr().err
