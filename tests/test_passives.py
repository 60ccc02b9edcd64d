from pathlib import Path

import pytest

from aafmeas import passives

CASE = Path(__file__).resolve().parent / "cases" / "model" / "aaf_small.spice"
THIN = (1e-6, 10e-6, 0.0)
WIDE = (2e-6, 5e-6, 1.0)


def rounded(geometry):
    return tuple(round(value, 12) for value in geometry)


def shape(chain):
    return [[rounded(geometry) for geometry in group] for group in chain]


@pytest.mark.parametrize("text, value", [("3.2p", 3.2e-12), ("60f", 60e-15), ("13.4u", 13.4e-6), ("2k", 2e3),
                                         ("1meg", 1e6), ("1m", 1e-3), ("0.58pF", 0.58e-12), ("2e-3", 2e-3),
                                         ("-1.5n", -1.5e-9)])
def test_numbers(text, value):
    assert passives.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "p3", "1.2.3u"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError, match="not a number"):
        passives.spice_number(text)


def test_small_filter():
    filter_ = passives.read(CASE)
    assert shape(filter_.r1) == [[THIN], [THIN, THIN], [WIDE]]
    assert shape(filter_.r2) == [[THIN], [THIN]]
    assert [rounded(geometry) for geometry in filter_.resistor_geometries()] == [THIN, WIDE]
    assert sorted(filter_.mims) == ["c1", "c1b", "c2", "c2b"]
    assert sorted(rounded(geometry) for geometry in filter_.mims["c1"]) == [(10e-6, 10e-6), (25e-6, 25e-6)]
    assert len(filter_.mims["c1b"]) == 2 and len(filter_.mims["c2b"]) == 1
    assert len(filter_.mim_geometries()) == 6
    assert dict(filter_.plain) == pytest.approx({"cx_vss": 75e-15, "cy_vss": 40e-15, "cs1_out": 0.5e-12,
                                                 "cs2_vss": 20e-15, "cout": 3.2e-12})


def test_fewer_bank_units_are_read_as_they_stand(tmp_path):
    text = CASE.read_text().replace("xc1b2 xnet p1 cap_cmim w=25u l=25u\n", "")
    path = tmp_path / "aaf.spice"
    path.write_text(text)
    assert len(passives.read(path).mims["c1b"]) == 1


@pytest.mark.parametrize("old, new, message", [
    ("xc2b1 ynet p2", "xc2b1 xnet ynet", "mim capacitor from xnet to ynet has no place"),
    ("cpy ynet vss 0.04p", "cpy in vss 0.04p", "capacitor from in to vss has no place"),
    ("cpy ynet vss 0.04p", "cpy ynet vss -0.04p", "negative"),
    ("cpy ynet vss 0.04p", "cpy ynet vss p04", "not a number"),
    ("xr2a xnet m1 vss", "xr2a xnet m1 p1", "body on p1"),
    ("xr1d n2 xnet vss rppd w=2u l=5u b=1", "xr1d n2 xnet vss rppd w=2u b=1", "no l"),
    ("xr1b n1 n2 vss", "xr1b n1 n3 vss", "branches or ends"),
    ("xr2b m1 ynet vss rppd", "xr2b m1 out vss rppd", "reaches out"),
    ("xcore vdd vss ibias ynet out out", "xcore vdd vss ibias ynet inn out", "not tied to out"),
    ("xcore vdd vss ibias ynet out out xnet p1 p2 fast aaf_core", "xcore vdd vss ynet out out xnet p1 p2 fast aaf_core",
     "takes 10 nodes"),
    ("xcore vdd vss ibias ynet out out xnet p1 p2 fast aaf_core", "", "0 instances of aaf_core"),
    ("cpx xnet vss 60f", "rpx xnet vss 60k", "neither rppd"),
    (".ends aaf\n", "", "has no .ends"),
    (".subckt aaf vdd", ".subckt aaf2 vdd", "no .subckt aaf"),
])
def test_garbled_netlists_fail(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "aaf.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        passives.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        passives.read(tmp_path / "aaf.spice")

