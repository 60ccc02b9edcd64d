from pathlib import Path

import numpy as np
import pytest

from aafmeas import gates

CASE = Path(__file__).resolve().parent / "cases" / "gates"
NETS = ["fastpin", "supply", "xdut.xstage.node", "xdut.xstage.xlogic.bias", "xdut.xstage.xlogic.nb"]


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def run(capsys, *options, block="xstage.xlogic"):
    code = gates.main(["--bench", str(CASE / "bench.sp"), "--cells", str(CASE / "cells"), "--block", block,
                       *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_nets(capsys):
    code, out, error = run(capsys, "--nets")
    assert code == 0, error
    assert out == " ".join(f"v({net})" for net in NETS) + "\n"


def test_nets_of_a_wider_block(capsys):
    code, out, error = run(capsys, "--nets", block="xstage")
    assert code == 0, error
    assert out.split() == sorted([f"v({net})" for net in NETS + ["filtered", "sig"]])


# the block holds xmn (ctl, q, 0, 0), xmp (ctl, q, supply, supply), xmk (q, nb, 0, bias) and
# xmb (bias, bias, 0, 0) as (gate, drain, source, bulk), with ctl = fastpin and q = xdut.xstage.node;
# xmout sits outside it with its gate on sig, which is always the highest net
@pytest.mark.parametrize("levels, expected", [
    ({"fastpin": [0.0, 1.0, 2.0], "supply": [2.5, 2.5, 2.5], "node": [1.0, 1.0, 1.0]}, 2.5),
    ({"fastpin": [0.0, 1.0, 3.2], "supply": [2.5, 2.5, 2.5], "node": [1.0, 1.0, 1.0]}, 3.2),
    ({"fastpin": [0.0, 0.0, 0.0], "supply": [0.0, 0.0, 0.0], "node": [0.0, 0.3, 0.0], "nb": [0.0, -2.7, 0.0]}, 3.0),
    ({"fastpin": [0.0, 0.0, 0.0], "supply": [0.0, 0.0, 0.0], "node": [0.0, 1.2, 0.0], "bias": [0.0, -0.9, 0.0]},
     2.1),
    ({"fastpin": [0.0, 0.0, 0.0], "supply": [0.0, 0.0, 0.0], "node": [0.0, -1.4, 0.0]}, 1.4),
])
def test_gate_max(tmp_path, capsys, levels, expected):
    zero = [0.0, 0.0, 0.0]
    columns = {
        "v(fastpin)": levels["fastpin"],
        "v(supply)": levels["supply"],
        "v(xdut.xstage.node)": levels["node"],
        "v(xdut.xstage.xlogic.nb)": levels.get("nb", zero),
        "v(xdut.xstage.xlogic.bias)": levels.get("bias", zero),
        "v(sig)": [9.0, 9.0, 9.0],
        "v(filtered)": zero,
    }
    write_data(tmp_path / "gates.dat", [0.0, 1e-6, 2e-6], columns)
    code, out, error = run(capsys, "--data", str(tmp_path / "gates.dat"))
    assert code == 0, error
    assert out == f"gate_max_v = {expected:.6g}\n"


def test_bare_net_names(tmp_path, capsys):
    columns = {net: [0.0, 1.0] for net in NETS}
    columns["fastpin"] = [3.3, 0.0]
    write_data(tmp_path / "gates.dat", [0.0, 1e-6], columns)
    code, out, error = run(capsys, "--data", str(tmp_path / "gates.dat"))
    assert code == 0, error
    assert out == "gate_max_v = 3.3\n"


def test_missing_net_fails(tmp_path, capsys):
    columns = {f"v({net})": [0.0, 1.0] for net in NETS if net != "xdut.xstage.xlogic.bias"}
    write_data(tmp_path / "gates.dat", [0.0, 1e-6], columns)
    code, out, error = run(capsys, "--data", str(tmp_path / "gates.dat"))
    assert code == 1
    assert out == ""
    assert "xdut.xstage.xlogic.bias" in error


@pytest.mark.parametrize("options, message", [
    (["--nets"], "no instance xdut.xstage.xother"),
    (["--data", "absent.dat"], "no instance xdut.xstage.xother"),
])
def test_unknown_block_fails(capsys, options, message):
    code, out, error = run(capsys, *options, block="xstage.xother")
    assert code == 1
    assert out == ""
    assert message in error


@pytest.mark.parametrize("cell, text, message", [
    ("broken.spice", ".subckt broken a b\nxm1 a b a a sg13_hv_nmos\n", "has no .ends"),
    ("stage.spice", ".subckt stage hi lo a y sel\nxlogic hi lo sel logic\n.ends stage\n", "3 nodes for the 4 ports"),
    ("extra.spice", ".subckt logic a\n.ends logic\n", "defined twice"),
    ("stage.spice", ".subckt stage hi lo a y sel\nxlogic hi lo sel node logic\n"
                    "xm1 a y lo sg13_hv_nmos w=1u l=0.6u\n.ends stage\n", "needs 4 nodes"),
])
def test_garbled_cells_fail(tmp_path, capsys, cell, text, message):
    cells = tmp_path / "cells"
    cells.mkdir()
    for path in (CASE / "cells").glob("*.spice"):
        (cells / path.name).write_text(path.read_text())
    (cells / cell).write_text(text)
    code = gates.main(["--bench", str(CASE / "bench.sp"), "--cells", str(cells), "--block", "xstage.xlogic",
                       "--nets"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err


def test_missing_instance_fails(tmp_path, capsys):
    bench = tmp_path / "bench.sp"
    bench.write_text((CASE / "bench.sp").read_text().replace("XDUT supply", "XDUT2 supply"))
    code = gates.main(["--bench", str(bench), "--cells", str(CASE / "cells"), "--nets"])
    captured = capsys.readouterr()
    assert code == 1
    assert "0 instance lines of xdut" in captured.err


def test_nets_of_an_extracted_cell(capsys):
    code, out, error = run(capsys, "--nets", "--flat", "xstage")
    assert code == 0, error
    assert out.split() == ["v(fastpin)", "v(supply)", "v(xdut.xstage.node)", "v(xdut.xstage.xlogic_bias)",
                           "v(xdut.xstage.xlogic_nb)"]


def test_unknown_extracted_cell_fails(capsys):
    code, out, error = run(capsys, "--nets", "--flat", "xnone")
    assert code == 1
    assert out == ""
    assert "no instance xdut.xnone" in error
