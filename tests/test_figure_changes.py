import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import figure_changes  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def values(path, lines):
    path.write_text(HEAD + "".join(line + ",schematic\n" for line in lines))
    return path


def test_change_within_the_last_digit_is_the_same(tmp_path):
    old = values(tmp_path / "a.csv", ["range_low,tt,474.85,MHz"])
    new = values(tmp_path / "b.csv", ["range_low,tt,474.86,MHz"])
    rows = figure_changes.compare(figure_changes.read_values(old), figure_changes.read_values(new))
    assert rows == [("range_low", "tt", "474.85", "474.86", "MHz", "same")]


def test_change_of_two_digits_has_moved_either_way(tmp_path):
    low = values(tmp_path / "a.csv", ["power,tt,8.117,mW"])
    high = values(tmp_path / "b.csv", ["power,tt,8.120,mW"])
    for old, new in ((low, high), (high, low)):
        rows = figure_changes.compare(figure_changes.read_values(old), figure_changes.read_values(new))
        assert rows[0][-1] == "moved"


def test_coarser_print_sets_the_resolution(tmp_path):
    old = values(tmp_path / "a.csv", ["loop_gain,tt,4.9,%"])
    new = values(tmp_path / "b.csv", ["loop_gain,tt,4.93,%"])
    rows = figure_changes.compare(figure_changes.read_values(old), figure_changes.read_values(new))
    assert rows[0][-1] == "same"


def test_three_sigma_ends_and_new_and_gone_rows(tmp_path):
    old = values(tmp_path / "a.csv", ['duty,"tt, 3sigma of 20 samples",47.248559573,%',
                                      'duty,"tt, 3sigma of 20 samples",50.406540426,%', "lock,tt,1,"])
    new = values(tmp_path / "b.csv", ['duty,"tt, 3sigma of 20 samples",47.248559999,%',
                                      'duty,"tt, 3sigma of 20 samples",50.6,%', "jitter,tt,20.6,ps"])
    rows = figure_changes.compare(figure_changes.read_values(old), figure_changes.read_values(new))
    states = {(row, where): state for row, where, *_, state in rows}
    assert states[("duty", "tt, 3sigma of 20 samples")] == "same"
    assert states[("duty", "tt, 3sigma of 20 samples (high)")] == "moved"
    assert states[("jitter", "tt")] == "new"
    assert states[("lock", "tt")] == "gone"


def test_table_counts_the_moved_figures(tmp_path):
    old = values(tmp_path / "a.csv", ["power,tt,8.117,mW", "range_low,tt,474.85,MHz"])
    new = values(tmp_path / "b.csv", ["power,tt,9.117,mW", "range_low,tt,474.85,MHz"])
    text = figure_changes.table(figure_changes.compare(figure_changes.read_values(old),
                                                       figure_changes.read_values(new)), "t")
    assert "| power | tt | 8.117 | 9.117 | mW | moved |" in text
    assert text.rstrip().endswith("1 of 2 figures moved.")


def test_table_names_where_the_figures_came_from(tmp_path):
    old = values(tmp_path / "a.csv", ["power,tt,8.117,mW"])
    rows = figure_changes.compare(figure_changes.read_values(old), figure_changes.read_values(old))
    assert "from each run's spec/values.csv." in figure_changes.table(rows, "t")
    assert "from an earlier table's figures." in figure_changes.table(rows, "t", "an earlier table's figures")


def test_missing_file_fails(tmp_path):
    with pytest.raises(figure_changes.FigureError):
        figure_changes.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    path = values(tmp_path / "a.csv", ["power,tt,n/a,mW"])
    with pytest.raises(figure_changes.FigureError):
        figure_changes.read_values(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text("name,figure\npower,8\n")
    with pytest.raises(figure_changes.FigureError):
        figure_changes.read_values(path)
