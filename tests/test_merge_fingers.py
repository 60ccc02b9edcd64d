import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

DECK = """* test cell
.subckt cell a b c vss
X0 a b c vss sg13_hv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.6u pre_layout=0
X1 c b a vss sg13_hv_nmos ad=0.4p pd=2u as=0.1p ps=4u w=2u l=0.6u pre_layout=0
X2 a b c vss sg13_hv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=1u pre_layout=0
X3 a b c a sg13_hv_pmos ad=0.5p pd=3u as=0.2p ps=1u w=3u l=0.5u pre_layout=0
X4 a c vss rppd l=10u w=1u
C0 a vss 1f
.ends cell""".splitlines()


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=", 1) for word in words[6:] if "=" in word))
    return found


def test_parallel_fingers_merge_with_swapped_ends():
    lines, count = merge_fingers.merge(DECK)
    found = devices(lines)
    assert count == 3
    terminals, params = found["X0"]
    assert terminals == ["a", "b", "c", "vss", "sg13_hv_nmos"]
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert float(params["ad"]) == pytest.approx(0.5e-12 + 0.1e-12)
    assert float(params["as"]) == pytest.approx(0.2e-12 + 0.4e-12)
    assert float(params["pd"]) == pytest.approx(3e-6 + 4e-6)
    assert float(params["ps"]) == pytest.approx(1e-6 + 2e-6)
    assert params["pre_layout"] == "0"
    assert "X1" not in found


def test_different_length_body_or_model_stay_apart():
    found = devices(merge_fingers.merge(DECK)[0])
    assert float(found["X2"][1]["w"]) == pytest.approx(2e-6)
    assert found["X2"][1]["l"] == "1u"
    assert found["X3"][0][3:] == ["a", "sg13_hv_pmos"]


def test_other_lines_are_kept_inside_the_subcircuit():
    lines = merge_fingers.merge(DECK)[0]
    assert lines[-1] == ".ends cell"
    assert "X4 a c vss rppd l=10u w=1u" in lines
    assert "C0 a vss 1f" in lines


def test_garbled_value_fails():
    broken = [line.replace("w=2u", "w=2x") if line.startswith("X0") else line for line in DECK]
    with pytest.raises(ValueError):
        merge_fingers.merge(broken)


def test_missing_length_fails():
    broken = [line.replace(" l=0.6u", "") if line.startswith("X0") else line for line in DECK]
    with pytest.raises(ValueError, match="no length"):
        merge_fingers.merge(broken)


def test_fingers_with_other_parameters_stay_apart():
    changed = [line.replace("pre_layout=0", "pre_layout=0 m=2") if line.startswith("X1") else line for line in DECK]
    lines, count = merge_fingers.merge(changed)
    assert count == 4
    assert devices(lines)["X1"][1]["m"] == "2"


def test_missing_ends_fails():
    with pytest.raises(ValueError, match="no .ends"):
        merge_fingers.merge(DECK[:-1])
