import klayout.db as db
import klayout.rdb as rdb
import pytest

from elm_shield.drcreport import ReportError, count_markers, main


def write_report(path, markers):
    database = rdb.ReportDatabase("drc")
    top = database.create_cell("TOP")
    for rule, count in markers.items():
        category = database.create_category(rule)
        for index in range(count):
            item = database.create_item(top.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(index, 0, index + 0.1, 0.1))
    database.save(str(path))


def test_clean_run_passes(tmp_path):
    write_report(tmp_path / "a.lyrdb", {"M1.b": 0})
    assert count_markers(str(tmp_path)) == {}
    assert main([str(tmp_path)]) == 0


def test_one_marker_fails(tmp_path):
    write_report(tmp_path / "a.lyrdb", {"M1.b": 1, "M1.a": 0})
    assert count_markers(str(tmp_path)) == {"M1.b": 1}
    assert main([str(tmp_path)]) == 1


def test_markers_add_over_reports(tmp_path):
    write_report(tmp_path / "a.lyrdb", {"M1.b": 2})
    write_report(tmp_path / "b.lyrdb", {"M1.b": 1, "V1.b": 3})
    assert count_markers(str(tmp_path)) == {"M1.b": 3, "V1.b": 3}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ReportError):
        count_markers(str(tmp_path / "absent"))
    assert main([str(tmp_path / "absent")]) == 1


def test_folder_without_report_fails(tmp_path):
    (tmp_path / "run.log").write_text("finished\n")
    assert main([str(tmp_path)]) == 1


def test_garbled_report_fails(tmp_path):
    (tmp_path / "a.lyrdb").write_text("<report-database><categories><category>")
    assert main([str(tmp_path)]) == 1
