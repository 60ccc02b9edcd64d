from pathlib import Path

import pytest

from aafmeas import gmid

TABLE = Path(__file__).resolve().parent / "cases" / "gmid_small.csv"


def test_lookup_on_the_strong_inversion_side():
    table = gmid.load(TABLE)
    assert gmid.lengths(table) == [0.5, 1.0]
    assert gmid.at_gm_id(table, 0.5, 12.5, "vgs") == pytest.approx(0.7)
    assert gmid.at_gm_id(table, 0.5, 19, "vgs") == pytest.approx(0.44)
    assert gmid.at_gm_id(table, 1, 16, "gm_gds") == pytest.approx(55)
    assert gmid.width_um(table, 0.5, 12.5, 11e-6) == pytest.approx(20)


@pytest.mark.parametrize("length, gm_id", [(0.8, 12), (0.5, 21), (1, 9)])
def test_lookup_outside_the_table_fails(length, gm_id):
    with pytest.raises(ValueError):
        gmid.at_gm_id(gmid.load(TABLE), length, gm_id, "vgs")


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("l_um,vgs,id_per_um,gm_id\n1,0.5,1e-6,10\n")
    with pytest.raises(ValueError, match="columns"):
        gmid.load(path)
