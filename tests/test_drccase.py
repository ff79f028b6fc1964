import klayout.db as db

from elm_shield import drccase, template


def test_vias_sit_on_tracks_one_and_seven_beside_every_rail(tmp_path):
    out = tmp_path / "track_vias.gds"
    assert drccase.main(["--gds", "build/gds", "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    vias = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(19, 0)))
    heights = sorted({round(box.bbox().center().y * layout.dbu, 3) for box in vias.each()})
    height, low, high = template.ROW_HEIGHT, template.metal1_track(1), template.metal1_track(7)
    expected = sorted({-high, -low, low, high, height + (height - high), 2 * height - low})
    assert heights == [round(value, 3) for value in expected]

    # Every rail has a via on its nearest track, one pitch from its centre line.
    rails = [-height, 0.0, height, 2 * height]
    gaps = [min(abs(y - rail) for y in heights) for rail in rails]
    assert all(abs(gap - low) < 1e-9 for gap in gaps)


def test_missing_cell_layout_fails(tmp_path, capsys):
    assert drccase.main(["--gds", str(tmp_path), "--out", str(tmp_path / "x.gds")]) == 1
    assert "layout not found" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()
