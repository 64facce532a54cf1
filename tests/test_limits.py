from pathlib import Path

import pytest

from stofrac.measurements import limits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "stofrac.toml"
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture
def rows():
    return {row.name: row for row in limits.read_rows(CASES / "wireload_limits.toml", ROOT)}


def row(low=None, high=None):
    return limits.Row("r", "blocks.x", low, high)


# rows of the configuration

def test_rows_follow_the_include(rows):
    assert list(rows) == ["bandwidth", "spur", "range_high", "count", "jitter_stretch", "no_figure"]
    assert (rows["bandwidth"].low, rows["bandwidth"].high) == (2.8, 5.2)
    assert rows["spur"].figure == "blocks.spur_dbc" and rows["spur"].corners == limits.CORNERS
    assert rows["jitter_stretch"].stretch
    assert rows["bandwidth"].limit_text() == "2.8 to 5.2"
    assert rows["spur"].limit_text() == "at most -35"
    assert rows["range_high"].limit_text() == "at least 6"
    assert rows["range_high"].limit_text("≥", "≤") == "≥ 6"
    assert rows["jitter_stretch"].limit_text("≥", "≤") == "≤ 12 (stretch)"


def test_project_rows_are_read():
    names = [row.name for row in limits.read_rows(CONFIG, ROOT, need_figure=True)]
    assert "range_low" in names and "ring_slope_agreement" in names and "pfd_reset_hold" in names


def test_a_row_without_a_figure_fails_where_one_is_needed(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "spur"\nmax = -35\n')
    assert [row.name for row in limits.read_rows(path, ROOT)] == ["spur"]
    with pytest.raises(limits.LimitError, match="no name, figure or limit"):
        limits.read_rows(path, ROOT, need_figure=True)
    path.write_text('[[spec]]\nname = "spur"\nfigure = "blocks.spur_dbc"\n')
    with pytest.raises(limits.LimitError, match="no name or limit"):
        limits.read_rows(path, ROOT)


def test_a_row_named_twice_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "spur"\nmax = -35\n\n[[spec]]\nname = "spur"\nmax = -30\n')
    with pytest.raises(limits.LimitError, match="twice"):
        limits.read_rows(path, ROOT)


# margin and worst figure

def test_margin_of_a_maximum():
    assert limits.margin(row(high=3.0), 2.5) == pytest.approx((0.5, 3.0))
    assert limits.margin(row(high=3.0), 4.0) == pytest.approx((-1.0, 3.0))
    assert limits.margin(row(high=-35), -82) == pytest.approx((47, -35))
    assert limits.margin(row(high=-35), -30) == pytest.approx((-5, -35))


def test_margin_of_a_minimum():
    assert limits.margin(row(low=55), 65) == pytest.approx((10, 55))
    assert limits.margin(row(low=55), 50) == pytest.approx((-5, 55))


def test_margin_of_two_sides_takes_the_nearer():
    limit = row(low=2.8, high=5.2)
    assert limits.margin(limit, 3.0) == pytest.approx((0.2, 2.8))
    assert limits.margin(limit, 5.0) == pytest.approx((0.2, 5.2))
    assert limits.margin(limit, 2.0) == pytest.approx((-0.8, 2.8))
    assert limits.margin(limit, 6.0) == pytest.approx((-0.8, 5.2))


def test_margin_without_a_limit_fails():
    with pytest.raises(limits.LimitError, match="no limit"):
        limits.margin(row(), 1.0)


@pytest.mark.parametrize("limit, small, large, expected", [
    (row(high=3.0), 2.2, 2.5, "large"),
    (row(low=55), 60, 66, "small"),
    (row(low=2.8, high=5.2), 3.1, 4.0, "small"),
    (row(low=2.8, high=5.2), 4.0, 5.0, "large"),
])
def test_worst_in_both_orders(limit, small, large, expected):
    for first, second in (((small, "tt"), (large, "ss")), ((large, "ss"), (small, "tt"))):
        value, where, distance, nearest = limits.worst(limit, [first, second])
        assert (value, where) == ((small, "tt") if expected == "small" else (large, "ss"))
        assert (distance, nearest) == limits.margin(limit, value)


def test_worst_of_nothing_is_none():
    assert limits.worst(row(high=1), []) is None


# a run's values.csv

def test_values_are_read_in_order(rows):
    figures = limits.read_values(CASES / "wireload_runs" / "estimated" / "spec" / "values.csv", list(rows.values()))
    assert figures and all(number == index + 2 for index, (number, *_) in enumerate(figures))
    assert {name for _, name, _, _ in figures} <= set(rows)
    assert all(isinstance(value, float) for *_, value in figures)


@pytest.mark.parametrize("name", ["wireload_garbled.csv", "wireload_no_value_column.csv",
                                  "wireload_unknown_row.csv", "wireload_absent.csv"])
def test_a_garbled_or_missing_csv_fails(name, rows):
    with pytest.raises(limits.LimitError):
        limits.read_values(CASES / name, list(rows.values()))


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nspur,tt,loud,dBc\n", "not a number"),
    ("row,where,value,unit\nspur,tt,nan,dBc\n", "not finite"),
    ("row,where,unit\nspur,tt,dBc\n", "lacks the columns"),
    ("row,where,value,unit\nno_such_row,tt,1,dBc\n", "not in the configuration"),
])
def test_a_bad_line_fails_with_its_reason(text, message, rows, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(limits.LimitError, match=message):
        limits.read_values(path, list(rows.values()))


# the pending list

def pending(name, rows, names=("wireload_limits",)):
    return limits.pending_rows(CASES / name, names, list(rows.values()))


def test_pending_rows_are_read(rows):
    assert pending("wireload_pending", rows) == {"no_figure", "jitter_stretch"}
    assert pending("wireload_pending", rows, ("other",)) == {"spur"}
    assert pending("wireload_pending", rows, ("nokit",)) == set()


@pytest.mark.parametrize("name", ["wireload_pending_no_reason", "wireload_pending_unknown_row",
                                  "wireload_pending_whole_check", "wireload_pending_every_row",
                                  "wireload_pending_absent"])
def test_a_garbled_or_missing_pending_list_fails(name, rows):
    with pytest.raises(limits.LimitError):
        pending(name, rows)


def test_the_project_pending_list_is_read():
    rows = limits.read_rows(CONFIG, ROOT)
    names = (limits.config_name(CONFIG), "stofrac")
    assert names[0] == "stofrac"
    items = limits.read_pending(PENDING)
    assert items and all(len(reason.split()) >= 3 for _, _, reason in items)
    # every spec row that the project's list holds is a row of the configuration
    assert limits.pending_rows(PENDING, names, rows) <= {row.name for row in rows}
