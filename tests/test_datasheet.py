import json
import shutil
import sys
from pathlib import Path

import pytest

from aafmeas import results

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["typ", "slow", "fast"]


def value(where, number, unit="V", netlist="configured"):
    corner, at, sample, statistic, count = results.parse_where(where, CORNERS)
    return results.Value(where, corner, at, sample, statistic, count, number, unit, netlist)


@pytest.fixture
def case(tmp_path):
    """A copy of the test case with plots.csv and stand-ins for the plots, ready for datasheet.main."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    doc = folder / "doc"
    doc.mkdir()
    names = ["ac.png", "function.png", "thd.png", "psrr.png", "model.png", "model_sweeps.png", "aaf_core_layout.png"]
    for name in names:
        (doc / name).write_bytes(b"png")
    (doc / "plots.csv").write_text("file,subject,netlist,run\n" + "".join(
        f"{name},subject of {name},extracted,make plots\n" for name in names))
    return folder


def arguments(folder):
    return ["--config", str(folder / "signoff/aaf.toml"), "--core-config", str(folder / "signoff/aaf_core.toml"),
            "--aaf", str(folder / "runs/aaf"), "--core", str(folder / "runs/aaf_core"),
            "--psrr", str(folder / "runs/psrr"), "--sweeps", str(folder / "sweeps"),
            "--rating", str(folder / "runs/rating"), "--pending", str(folder / "signoff/pending"), "--cells", str(folder / "cells/aaf.spice"),
            "--doc", str(folder / "doc"), "--out", str(folder / "doc/datasheet.md")]


def generate(folder, capsys):
    code = datasheet.main(arguments(folder))
    captured = capsys.readouterr()
    text = (folder / "doc/datasheet.md").read_text() if code == 0 else ""
    return code, text, captured.err


def line_of(text, start):
    found = [line for line in text.split("\n") if line.startswith(start)]
    assert len(found) == 1, f"{start!r} starts {len(found)} lines"
    return found[0]


# reading what signoff leaves

@pytest.mark.parametrize("where, expected", [
    ("typ", ("typ", "", None, None, None)),
    ("slow vdd=3.6", ("slow", "vdd=3.6", None, None, None)),
    ("typ sample 12", ("typ", "", 12, None, None)),
    ("typ, 3sigma of 30 samples", ("typ", "", None, "3sigma", 30)),
])
def test_where_fields(where, expected):
    assert results.parse_where(where, CORNERS) == expected


@pytest.mark.parametrize("where", ["hot", "typ sample", "typ sample 0", "typ, 3sigma of samples", "", "typ vdd"])
def test_garbled_where_fails(where):
    with pytest.raises(ValueError):
        results.parse_where(where, CORNERS)


def test_values_of_the_case():
    values = results.read_values(CASE / "runs/aaf/spec/values.csv", CORNERS)
    fc = values["fc_fast"]
    assert [(item.corner, item.value, item.unit) for item in fc] == [
        ("typ", 1e6, "Hz"), ("slow", 8e5, "Hz"), ("fast", 1.25e6, "Hz")]
    assert [item.sample for item in values["ratio_mismatch"]] == [1, 2, 3, 4]
    assert [item.value for item in values["offset"]] == [-6, 4]
    assert values["gate_max_slow_3v6"][0].at == "vdd=3.6"


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nfc_fast,typ,1,Hz\n", "header"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\nfc_fast,typ,fast,Hz,configured\n", "not a number"),
    ("row,where,value,unit,netlist\nfc_fast,typ,nan,Hz,configured\n", "not a number"),
    ("row,where,value,unit,netlist\nfc_fast,hot,1,Hz,configured\n", "corner hot"),
    ("row,where,value,unit,netlist\nfc_fast,typ,1,Hz\n", "fields"),
    ("row,where,value,unit,netlist\nfc_fast,typ,1,Hz,\n", "netlist"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        results.read_values(path, CORNERS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        results.read_values(tmp_path / "values.csv", CORNERS)


def test_config_puts_the_locked_rows_first():
    config = results.read_config(CASE / "signoff/aaf.toml")
    assert [corner["name"] for corner in config.corners] == CORNERS
    names = list(config.rows)
    assert names[:2] == ["fc_fast", "thd_fast"]
    assert names.index("offset") < names.index("gate_max")
    assert "psrr" in config.benches and config.library["extracted"]


@pytest.mark.parametrize("extra, message", [
    ('[[spec]]\nname = "fc_fast"\nfigure = "ac.fc_fast_hz"\n', "twice"),
    ('[[spec]]\nname = "broken"\nfigure = "fc_fast_hz"\n', "BENCH.NAME"),
    ('[[spec\n', "aaf.toml"),
])
def test_garbled_config_fails(tmp_path, extra, message):
    shutil.copytree(CASE / "signoff", tmp_path / "signoff")
    path = tmp_path / "signoff/aaf.toml"
    path.write_text(path.read_text() + "\n" + extra)
    with pytest.raises(ValueError, match=message):
        results.read_config(path)


def test_report_statuses(tmp_path):
    report = json.loads((CASE / "runs/aaf/report.json").read_text())
    report["checks"]["spec"]["items"][0] = {"name": "fc_fast", "status": "fail", "text": "x"}
    report["checks"]["spec"]["items"][1] = {"name": "thd_fast", "status": "fail", "text": "x", "pending": "why"}
    report["checks"]["spec"]["notes"][0] = "stretch row noise_fast, not met: 70 uV (at most 60) at slow"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    read = results.read_report(path)
    assert read.name == "aaf"
    assert read.items["fc_fast"].status == "unmet" and not read.items["fc_fast"].pending
    assert read.items["thd_fast"].status == "unmet" and read.items["thd_fast"].pending == "why"
    assert read.items["noise_fast"].status == "unmet"
    assert read.items["offset"].status == "met"
    assert read.items["supply_current"].status == "met"


@pytest.mark.parametrize("change", ["status", "note", "json", "keys"])
def test_garbled_report_fails(tmp_path, change):
    report = json.loads((CASE / "runs/aaf/report.json").read_text())
    text = None
    if change == "status":
        report["checks"]["spec"]["items"][0]["status"] = "maybe"
    elif change == "note":
        report["checks"]["spec"]["notes"][0] = "stretch row noise_fast, perhaps: 50 uV"
    elif change == "keys":
        del report["checks"]["spec"]
    else:
        text = json.dumps(report)[:-20]
    path = tmp_path / "report.json"
    path.write_text(text or json.dumps(report))
    with pytest.raises(ValueError):
        results.read_report(path)


def test_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\naaf:spec:model_*   no model yet\npsrr_bench  not written yet\n")
    pending = results.read_pending(path)
    assert results.pending_reason(pending, "aaf:spec:model_fc_fast") == "no model yet"
    assert results.pending_reason(pending, "psrr_bench") == "not written yet"
    assert results.pending_reason(pending, "overload_bench") is None


@pytest.mark.parametrize("text", ["psrr_bench\n", "psrr_bench one\npsrr_bench two\n"])
def test_garbled_pending_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.read_pending(path)


def test_printed_figures(tmp_path):
    (tmp_path / "run.log").write_text("settle_us_before = 1\nworst_db            =  -1.25e+01 at=  4.5e+07\n"
                                      "Doing analysis at TEMP = 27.000000\n")
    (tmp_path / "post.log").write_text("gates: largest at xm1\nsettle_us = 13.5\n")
    assert results.printed(tmp_path, "settle_us") == 13.5
    assert results.printed(tmp_path, "worst_db") == -12.5


@pytest.mark.parametrize("log, message", [
    ("other = 1\n", "no line"),
    ("settle_us = 1\nsettle_us = 2\n", "2 times"),
    ("settle_us = fast\n", "not 'settle_us = number'"),
    ("settle_us = 1 2\n", "not 'settle_us = number'"),
])
def test_garbled_printed_figure_fails(tmp_path, log, message):
    (tmp_path / "post.log").write_text(log)
    with pytest.raises(ValueError, match=message):
        results.printed(tmp_path, "settle_us")


def test_printed_figure_without_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="neither"):
        results.printed(tmp_path, "settle_us")


@pytest.mark.parametrize("name, expected", [
    ("slow_cold", ("slow_cold", "", None)),
    ("slow", ("slow", "", None)),
    ("slow_cold_vdd_3.6", ("slow_cold", "vdd=3.6", None)),
    ("typ_sample_12", ("typ", "", 12)),
    ("slow_vdd_3.6_sample_2", ("slow", "vdd=3.6", 2)),
])
def test_folder_names(name, expected):
    assert results.folder_where(name, ["typ", "slow", "slow_cold"]) == expected


def test_folder_of_no_corner_fails():
    with pytest.raises(ValueError):
        results.folder_where("hot", CORNERS)


def test_device_area():
    areas = results.device_area(CASE / "cells/aaf.spice")
    assert areas["rppd"] == (2, pytest.approx(20))
    assert areas["cap_cmim"] == (2, pytest.approx(225))


@pytest.mark.parametrize("text, message", [
    ("xr1 a b vss rppd w=1u b=0\nxc1 a b cap_cmim w=1u l=1u\n", "no w or no l"),
    ("xr1 a b vss rppd w=1u l=2q\nxc1 a b cap_cmim w=1u l=1u\n", "not a length"),
    ("xc1 a b cap_cmim w=1u l=1u\n", "no instance of rppd"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "aaf.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        results.device_area(path)


def test_sweep_file():
    data = results.read_sweep(CASE / "runs/aaf/spec/ac/slow/ac_fast.dat")
    assert list(data) == ["frequency", "gain"]
    assert data["frequency"][0] == pytest.approx(1e3)
    assert data["gain"][0] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("text", [
    "time gain\n1 0\n2 0\n",
    "frequency gain\n1 0\n",
    "frequency gain\n2 0\n1 0\n",
    "frequency gain\n1 0\n2 x\n",
    "frequency gain\n1 0\n2\n",
    "frequency gain gain\n1 0 0\n2 0 0\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "ac_fast.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.read_sweep(path)


def test_generated_table():
    source, rows = results.read_table(CASE / "sweeps/summary.csv")
    assert source.startswith("generated by make sweeps")
    assert [(row["corner"], row["range"]) for row in rows][:2] == [("typ", "fast"), ("typ", "slow")]
    assert rows[4]["rejection_min_db"] == "46.125"


@pytest.mark.parametrize("text", [
    "corner,range\ntyp,fast\n",
    "# run\ncorner,range\ntyp\n",
    "# run\ncorner,range\ntyp,\n",
    "# run\ncorner,range\ntyp,fast\n# more\nslow,fast\n",
    "# run\ncorner,corner\ntyp,fast\n",
    "# run\ncorner,range\n",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "summary.csv").write_text(text)
    with pytest.raises(ValueError):
        results.read_table(tmp_path / "summary.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        results.read_table(tmp_path / "summary.csv")


# min, typ and max

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_corner_summary_in_any_order(order):
    values = [value("typ", 2.0), value("slow", 1.5), value("fast", 3.25), value("typ sample 1", 9.0)]
    summary = datasheet.corner_summary([values[index] for index in order] + [values[3]])
    assert (summary.least, summary.least_where) == (1.5, "slow")
    assert (summary.greatest, summary.greatest_where) == (3.25, "fast")
    assert summary.typ == 2.0
    assert sorted(summary.wheres) == ["fast", "slow", "typ"]


@pytest.mark.parametrize("pick, expected", [(max, 3.02), (min, 3.01)])
@pytest.mark.parametrize("first", [3.01, 3.02])
def test_corner_summary_picks_one_of_several_typ_values(pick, expected, first):
    other = 6.03 - first
    values = [value("typ", first), value("typ", other), value("slow", 2.5)]
    assert datasheet.corner_summary(values, pick=pick).typ == pytest.approx(expected)


def test_corner_summary_without_a_pick_refuses_several_typ_values():
    with pytest.raises(ValueError, match="more than one value at typ"):
        datasheet.corner_summary([value("typ", 3.01), value("typ", 3.02)])


def test_corner_summary_keeps_the_extra_settings_apart_from_typ():
    summary = datasheet.corner_summary([value("typ vdd=3.6", 3.0), value("slow vdd=3.6", 2.0)])
    assert summary.typ is None
    assert summary.greatest_where == "typ vdd=3.6"


@pytest.mark.parametrize("values, message", [
    ([value("typ sample 1", 1.0)], "no value"),
    ([value("typ", 1.0), value("typ", 2.0)], "more than one"),
    ([value("typ", 1.0), value("slow", 2.0, "mV")], "unit"),
])
def test_corner_summary_fails(values, message):
    with pytest.raises(ValueError, match=message):
        datasheet.corner_summary(values)


@pytest.mark.parametrize("numbers", [[9.95, 9.9, 10.05, 10.0], [10.05, 10.0, 9.9, 9.95]])
def test_mismatch_summary_in_either_order(numbers):
    values = [value(f"typ sample {index}", number, "") for index, number in enumerate(numbers, start=1)]
    spread = datasheet.mismatch_summary(values + [value("typ", 20.0, "")])
    assert (spread.count, spread.least, spread.greatest) == (4, 9.9, 10.05)
    assert spread.mean == pytest.approx(9.975)
    assert spread.corners == ["typ"]


def test_mismatch_sample_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        datasheet.mismatch_summary([value("typ sample 1", 1.0), value("typ sample 1", 2.0)])


@pytest.mark.parametrize("numbers", [(-6.0, 4.0), (4.0, -6.0)])
def test_three_sigma_in_either_order(numbers):
    values = [value("typ, 3sigma of 4 samples", number, "mV") for number in numbers]
    spread = datasheet.statistic_summary(values)
    assert (spread.low, spread.high, spread.count, spread.corner) == (-6.0, 4.0, 4, "typ")


@pytest.mark.parametrize("values", [
    [value("typ, 3sigma of 4 samples", 1.0)],
    [value("typ, sigma of 4 samples", 1.0), value("typ, sigma of 4 samples", 2.0)],
    [value("typ", 1.0)],
])
def test_three_sigma_fails(values):
    with pytest.raises(ValueError):
        datasheet.statistic_summary(values)


@pytest.mark.parametrize("unit, numbers, expected", [
    ("Hz", [8.148e5, 1.226e6], (1e6, "MHz")),
    ("Hz", [8.131e4, 1.243e5], (1e3, "kHz")),
    ("Hz", [50.0], (1.0, "Hz")),
    ("dB", [45.7, 52.0], (1.0, "dB")),
])
def test_scale(unit, numbers, expected):
    assert datasheet.scale(unit, numbers) == expected


@pytest.mark.parametrize("number, text", [
    (49.2592, "49.26"), (996.0197, "996.0"), (0.0001378764, "0.0001379"), (-5.838779, "-5.839"),
    (0.5, "0.5000"), (1226476.0, "1226476"), (0, "0"),
])
def test_number(number, text):
    assert datasheet.number(number) == text


def test_limit_text():
    assert datasheet.limit_text({"min": 550e3, "max": 1450e3}, 1e6, "MHz") == "0.55 to 1.45 MHz"
    assert datasheet.limit_text({"min": 35}, 1.0, "dB") == "at least 35 dB"
    assert datasheet.limit_text({"max": -60}, 1.0, "dBc") == "at most -60 dBc"


def test_netlist_marks():
    config = results.read_config(CASE / "signoff/aaf.toml")
    core = results.read_config(CASE / "signoff/aaf_core.toml")
    assert datasheet.netlist_mark("ac", [value("typ", 1.0)], config) == "extracted"
    assert datasheet.netlist_mark("ac", [value("typ", 1.0)], core) == "schematic"
    assert datasheet.netlist_mark("stability", [value("typ", 1.0, netlist="layout")], core) == "extracted"
    assert datasheet.netlist_mark("model", [value("typ", 1.0)], config) == "model"
    with pytest.raises(ValueError):
        datasheet.netlist_mark("ac", [value("typ", 1.0, netlist="guessed")], config)
    with pytest.raises(ValueError):
        datasheet.netlist_mark("ac", [value("typ", 1.0), value("slow", 1.0, netlist="schematic")], config)


# the whole datasheet of the test case

def test_datasheet_of_the_case(case, capsys):
    code, text, error = generate(case, capsys)
    assert code == 0, error
    assert text.startswith("# aaf datasheet\n\nGenerated by `make datasheet`")
    assert line_of(text, "| -3 dB corner, fast range |") == (
        "| -3 dB corner, fast range | every corner | 0.8000 (slow) | 1.000 | 1.250 (fast) | MHz | 0.55 to 1.45 MHz "
        "| met | extracted | `signoff run signoff/aaf.toml` |")
    assert "| -70.50 (slow) | dBc | at most -60 dBc |" in line_of(text, "| THD")
    assert "| typ |  | 0.7500 |  | mA |" in line_of(text, "| Supply current")
    assert ("| 70.00 (fast) | 80.00 | 85.00 (slow) | deg | at least 55 deg | met | extracted | "
            "`signoff run signoff/aaf_core.toml` |") in line_of(text, "| Phase margin of aaf_core")
    assert "| typ | 4 | 9.900 | 9.975 | 10.05 |  | 9.7 to 10.3 | met |" in line_of(text, "| Range ratio")
    assert "| -6.000 | -1.000 | 4.000 | mV | -10 to 10 mV | met (stretch) |" in line_of(text, "| Output offset")
    assert "| 30.00 (fast) | 40.00 | 50.00 (slow) | uV |" in line_of(text, "| Output noise")
    assert "| 0.5000 (fast) | 1.500 | 2.500 (slow) | % | at most 5 % | met | model |" in line_of(text, "| Model")
    assert "3.280 V (slow, vdd = 3.6 V" in line_of(text, "| Supply vdd | vss to")
    assert "-0.1200 V (slow, vdd = 3.6 V) and the largest gate-oxide voltage 3.550 V (fast" in line_of(text, "| Input in")
    assert "3.220 V (fast, row gate_max_late_bias" in line_of(text, "| Bias ibias")
    assert "settle_us ranges from 9.000 us (fast) to 14.00 us (slow)." in text
    assert line_of(text, "| slow | 3.6 |") == "| slow | 3.6 | 13.50 |"
    assert "| fast | 1 MHz | 28.00 (slow) | 30.00 | 33.00 (fast) | dB |" in text
    assert "| slow | worst, 1 kHz to 100 MHz | 12.00 (slow) | 14.00 | 17.00 (fast) | dB |" in text
    assert "within 2.500 us (slow, vdd = 3.6 V)" in text and "1.500 us at best (fast, vdd = 3.6 V)" in text
    assert "| fast | fast | 46.25 | 46.00 at 35.00 MHz | 46.12 at 35.00 MHz |" in text
    assert "| slow | slow | 62.00 | 57.25 at 10.00 MHz | 55.50 at 2.000 MHz |" in text
    assert "the largest gate-oxide voltage is 3.552 V (slow, vdd = 3.6 V) and the lowest bank plate -0.5230 V (slow" in text
    assert "| aaf_core, drawn | 1,000 |" in text
    assert "| cap_cmim of aaf, 2 instances | 225 |" in text
    assert "| rppd of aaf, 2 segments | 20 |" in text
    assert "| whole filter | 1,245 |" in text
    assert "the run with the node capacitance set to zero needs the model" in text
    for name in ["ac.png", "function.png", "thd.png", "psrr.png", "model.png", "model_sweeps.png"]:
        assert f"]({name})" in text


def test_unconfigured_parts_take_their_pending_reasons(case, capsys):
    config = case / "signoff/aaf.toml"
    text = config.read_text()
    for bench in ["overload", "psrr", "rating"]:
        text = text.replace(f'[[bench]]\nname = "{bench}"\n', '[[bench]]\nname = "spare_' + bench + '"\n')
    text = text[:text.index('[[spec]]\nname = "overload_plate_min"')]
    config.write_text(text.replace('[[bench]]\nname = "model"\n', '[[bench]]\nname = "spare_model"\n'))
    (case / "signoff/pending").write_text("aaf:spec:model_*  the model is not built yet\n"
                                          "psrr_bench  the psrr bench is not written yet\n"
                                          "overload_bench  the overload bench is not written yet\n"
                                          "input_rating  the rating bench is not written yet\n")
    shutil.rmtree(case / "runs/psrr")
    code, text, error = generate(case, capsys)
    assert code == 0, error
    assert "Supply rejection was not characterised: the psrr bench is not written yet." in text
    assert "Input overload was not characterised: the overload bench is not written yet." in text
    assert "- model_fc_fast: the model is not built yet." in text
    assert "The input at the edges of its rating was not characterised: the rating bench is not written yet." in text
    assert "psrr.png" not in text and "model.png" not in text


def test_unconfigured_part_without_pending_reason_fails(case, capsys):
    config = case / "signoff/aaf.toml"
    config.write_text(config.read_text().replace('[[bench]]\nname = "psrr"\n', '[[bench]]\nname = "spare"\n'))
    code, _, error = generate(case, capsys)
    assert code == 1
    assert "psrr bench is neither configured nor open" in error


@pytest.mark.parametrize("damage, message", [
    (lambda case: shutil.rmtree(case / "runs/psrr/spec/psrr/slow"), "no psrr run at slow"),
    (lambda case: (case / "runs/psrr/spec/psrr/typ/run.log").write_text("psrr_fast_1m_db = 3\n"), "psrr_fast_10k_db"),
    (lambda case: (case / "runs/aaf/spec/function/fast/post.log").unlink(), "neither post.log"),
    (lambda case: (case / "runs/aaf/spec/values.csv").write_text("row,where\n"), "header"),
    (lambda case: (case / "runs/aaf/report.json").write_text("{"), "report.json"),
    (lambda case: (case / "runs/aaf_core/report.json").unlink(), "no such file"),
    (lambda case: (case / "runs/aaf/spec/overload/fast_vdd_3.6/post.log").write_text("recovery_us = slow\n"),
     "recovery_us"),
    (lambda case: (case / "sweeps/summary.csv").write_text("corner,range\ntyp,fast\n"), "# line"),
    (lambda case: (case / "sweeps/summary.csv").write_text("# run\ncorner,range,attenuation_30fc_db\ntyp,fast,1\n"),
     "no column attenuation_min_db"),
    (lambda case: shutil.rmtree(case / "runs/rating/spec/rating/fast_vdd_3.6"), "no run at fast"),
    (lambda case: (case / "runs/rating/spec/rating/typ_vdd_3.6/post.log").write_text("gate_max_v = high\n"),
     "gate_max_v"),
    (lambda case: (case / "doc/psrr.png").unlink(), "psrr.png is missing"),
    (lambda case: (case / "doc/plots.csv").write_text("file,subject\n"), "header"),
    (lambda case: (case / "cells/aaf.spice").unlink(), "no such file"),
])
def test_missing_or_garbled_input_fails(case, capsys, damage, message):
    damage(case)
    code, _, error = generate(case, capsys)
    assert code == 1
    assert message in error


def test_row_without_value_that_is_not_open_fails(case, capsys):
    path = case / "runs/aaf/spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("gate_max,")))
    code, _, error = generate(case, capsys)
    assert code == 1
    assert "gate_max has no value" in error


def test_unmet_and_open_rows_say_so(case, capsys):
    path = case / "runs/aaf/report.json"
    report = json.loads(path.read_text())
    items = report["checks"]["spec"]["items"]
    items[0]["status"] = "fail"
    items[1].update(status="fail", pending="the slow corner misses by 2 dB")
    path.write_text(json.dumps(report))
    code, text, error = generate(case, capsys)
    assert code == 0, error
    assert "| 0.55 to 1.45 MHz | unmet |" in line_of(text, "| -3 dB corner, fast range |")
    assert "| open: the slow corner misses by 2 dB |" in line_of(text, "| THD")


def test_open_row_without_values_is_written_as_open(case, capsys):
    path = case / "runs/aaf/spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith(("model_fc_fast,", "ratio_mismatch,"))))
    report_path = case / "runs/aaf/report.json"
    report = json.loads(report_path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] in ("model_fc_fast", "ratio_mismatch"):
            item.update(status="fail", pending=f"{item['name']} is not run yet")
    report_path.write_text(json.dumps(report))
    code, text, error = generate(case, capsys)
    assert code == 0, error
    assert "| open: model_fc_fast is not run yet |  | `signoff run signoff/aaf.toml` |" in line_of(text, "| Model")
    assert line_of(text, "| Range ratio").count("|") == 12
    assert "| open: ratio_mismatch is not run yet |" in line_of(text, "| Range ratio")
