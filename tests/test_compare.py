import pytest

from elm_shield import compare, liberty
from elm_shield.characterise import cells, config


def kit_inverter():
    corner = next(corner for corner in config.corners() if corner.name == compare.CORNER)
    return liberty.cell(config.kit_library(corner), "sg13g2_inv_1")


def test_kit_table_at_an_index_point():
    arc = cells.model("INV_X1").arcs[0]
    # sg13g2_inv_1, typical cell_fall at 0.0966 ns and 0.0234 pF
    assert compare.kit_table(kit_inverter(), arc, "delay", "fall", 0.0966, 0.0234) == pytest.approx(0.11785e-9)


def test_kit_table_off_its_index_fails():
    arc = cells.model("INV_X1").arcs[0]
    with pytest.raises(compare.CompareError, match="no point"):
        compare.kit_table(kit_inverter(), arc, "delay", "fall", 0.1, 0.0234)


LIBRARY = "build/lib/elm_shield_typ_1p20V_25C.lib"


def test_missing_kit_netlist_fails(tmp_path, capsys):
    # Any characterised Liberty serves as the kit reference here, since the run stops at the missing netlist.
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "INV_X1.spice").write_text(open("build/extracted/INV_X1.spice").read())
    assert compare.main(["--out", str(tmp_path / "compare.md"), "--extracted", str(tmp_path / "extracted"),
                         "--runs", str(tmp_path / "runs"), "--lib", LIBRARY, "--reference", LIBRARY]) == 1
    assert "sg13g2_inv_1.spice: extracted netlist not found" in capsys.readouterr().err
    assert not (tmp_path / "compare.md").exists()


def test_missing_kit_reference_liberty_fails(tmp_path, capsys):
    assert compare.main(["--out", str(tmp_path / "compare.md"), "--runs", str(tmp_path / "runs"), "--lib", LIBRARY,
                         "--reference", str(tmp_path / "kit_reference_typ_1p20V_25C.lib")]) == 1
    assert "kit_reference_typ_1p20V_25C.lib: No such file or directory" in capsys.readouterr().err
    assert not (tmp_path / "compare.md").exists()


def test_kit_cell_missing_from_the_reference_liberty_fails():
    with pytest.raises(liberty.LibertyError, match="has no cell sg13g2_buf_2"):
        compare.capacitances(liberty.read(LIBRARY), cells.KIT_CELLS["sg13g2_buf_2"])
