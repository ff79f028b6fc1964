import klayout.db as db
import pytest

from elm_shield import build, cells, template


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["--out", str(folder)] + cells.CELLS) == 0
    return folder


def read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout


@pytest.mark.parametrize("name", cells.CELLS)
def test_one_top_cell_named_as_the_cell(built, name):
    layout = read(built, name)
    assert layout.cells() == 1
    assert layout.top_cell().name == name


@pytest.mark.parametrize("name", cells.CELLS)
def test_boundary_is_whole_sites(built, name):
    layout = read(built, name)
    box = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 0))).bbox()
    sites = box.width() * layout.dbu / template.SITE_WIDTH
    assert (box.left, box.bottom) == (0, 0)
    assert abs(sites - round(sites)) < 1e-9
    assert abs(box.height() * layout.dbu - template.ROW_HEIGHT) < 1e-9


def test_unknown_cell_fails(tmp_path):
    assert build.main(["--out", str(tmp_path), "NOCELL"]) == 1
    assert list(tmp_path.iterdir()) == []


def test_off_grid_rectangle_is_refused():
    from elm_shield.draw import CellDrawing
    from elm_shield.layers import ElmLayers

    cell = CellDrawing("OFFGRID", sites=1)
    with pytest.raises(ValueError):
        cell.rect(ElmLayers.Activ, 0.0, 0.0, 0.152, 0.3)
