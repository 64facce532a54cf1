import shutil

import pytest

from stofrac.measurements import limits, spice
from stofrac.benches import bench, loopbench, matching, wireload

CASES = wireload.ROOT / "tests" / "cases"


@pytest.fixture
def rows():
    return {row.name: row for row in limits.read_rows(CASES / "wireload_limits.toml", wireload.ROOT)}


RUNS = CASES / "wireload_runs"
ESTIMATED = "wireload_runs/estimated/spec/values.csv"
DOUBLED = "wireload_runs/doubled/spec/values.csv"


def read(name, rows):
    return wireload.read_values(CASES / name, list(rows.values()))


def test_spice_numbers():
    assert wireload.spice_number("0.15f") == pytest.approx(1.5e-16)
    assert wireload.spice_number("0.15fF") == pytest.approx(1.5e-16)
    assert wireload.spice_number("150a") == pytest.approx(1.5e-16)
    assert wireload.spice_number("1.5e-16") == pytest.approx(1.5e-16)
    assert wireload.spice_number("2meg") == pytest.approx(2e6)
    assert wireload.spice_number("2m") == pytest.approx(2e-3)
    assert wireload.spice_text(2 * wireload.spice_number("0.15f")) == "0.3f"
    with pytest.raises(wireload.WireLoadError):
        wireload.spice_number("{cw}")


def test_max_row_takes_the_largest_in_either_order(rows):
    estimated = wireload.worst(rows["spur"], read(ESTIMATED, rows)["spur"])
    doubled = wireload.worst(rows["spur"], read(DOUBLED, rows)["spur"])
    assert (estimated.value, estimated.where, estimated.margin) == (-40, "ss", 5)
    assert (doubled.value, doubled.where, doubled.margin) == (-38, "ss", 3)
    assert estimated.share is None


def test_min_row_takes_the_smallest_in_either_order(rows):
    estimated = wireload.worst(rows["range_high"], read(ESTIMATED, rows)["range_high"])
    doubled = wireload.worst(rows["range_high"], read(DOUBLED, rows)["range_high"])
    assert (estimated.value, estimated.where) == (6.2, "ff")
    assert estimated.margin == pytest.approx(0.2)
    assert estimated.share == pytest.approx(100 * 0.2 / 6.0)
    assert (doubled.value, doubled.where) == (6.1, "ff")
    assert doubled.margin == pytest.approx(0.1)


def test_two_sided_row_takes_the_nearest_limit(rows):
    high = wireload.worst(rows["bandwidth"], read(ESTIMATED, rows)["bandwidth"])
    low = wireload.worst(rows["bandwidth"], read(DOUBLED, rows)["bandwidth"])
    assert (high.value, high.where) == (5.1, "ff")
    assert high.margin == pytest.approx(0.1)
    assert high.share == pytest.approx(100 * 0.1 / 5.2)
    assert (low.value, low.where) == (2.85, "tt")
    assert low.margin == pytest.approx(0.05)
    assert low.share == pytest.approx(100 * 0.05 / 2.8)


def test_a_figure_outside_its_limit_has_a_negative_margin(rows):
    count = wireload.worst(rows["count"], read(DOUBLED, rows)["count"])
    assert count.margin == -2 and count.share is None


def test_table_marks_a_row_without_a_figure(rows):
    lines = wireload.table(list(rows.values()), read(ESTIMATED, rows),
                           read(DOUBLED, rows))
    missing = next(line for line in lines if line[0].name == "no_figure")
    assert missing[1] is None and missing[2] is None
    text = wireload.markdown(lines, (1.5e-16, 3e-16))
    assert "worst at 0.15f" in text and "worst at 0.3f" in text
    table_rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert set(table_rows) == set(rows)
    assert table_rows["no_figure"].count("no figure") == 3
    cells = [cell.strip() for cell in table_rows["spur"].split("|")[1:-1]]
    assert cells == ["spur", "at most -35", "dBc", "-40", "ss", "5", "", "-38", "ss", "3", "", "-2", ""]
    cells = [cell.strip() for cell in table_rows["range_high"].split("|")[1:-1]]
    assert cells[5:7] == ["0.2", "3.3 %"] and cells[-2:] == ["-0.1", ""]
    assert "at most 12 (stretch)" in table_rows["jitter_stretch"]


def test_the_deck_check_passes_every_deck_at_the_load():
    assert wireload.check_decks(RUNS / "doubled" / "spec", 3e-16) == 2
    assert wireload.check_decks(RUNS / "estimated" / "spec", 1.5e-16) == 1


def pending(name, rows):
    return limits.pending_rows(CASES / name, ("wireload_limits",), list(rows.values()))


def test_compare_checks_both_runs_and_makes_the_table(rows):
    listed = pending("wireload_pending", rows)
    failures, text = wireload.compare(RUNS / "estimated", RUNS / "doubled", list(rows.values()), (1.5e-16, 3e-16),
                                      (listed, listed))
    assert failures == [] and "| spur | at most -35 |" in text
    table_rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert table_rows["no_figure"].count("pending") == 3 and "no figure" not in table_rows["no_figure"]
    cells = [cell.strip() for cell in table_rows["jitter_stretch"].split("|")[1:-1]]
    assert cells[3] == "10" and cells[7] == "11.5" and cells[-1] == "pending"


def test_a_built_row_without_a_figure_fails(rows):
    failures, text = wireload.compare(RUNS / "estimated", RUNS / "doubled", list(rows.values()), (1.5e-16, 3e-16))
    assert len(failures) == 2 and text is not None
    assert failures[0].startswith("estimated run: no_figure has no figure")
    assert "no reason in" in failures[0]
    assert failures[1].startswith("doubled run: no_figure has no figure")
    assert "had not finished after 6 minutes" in failures[1]


def test_a_row_pending_in_one_run_only_fails_in_the_other(rows):
    listed = pending("wireload_pending", rows)
    failures, _ = wireload.compare(RUNS / "estimated", RUNS / "doubled", list(rows.values()), (1.5e-16, 3e-16),
                                   (frozenset(), listed))
    assert len(failures) == 1 and failures[0].startswith("estimated run: no_figure")
    failures, _ = wireload.compare(RUNS / "estimated", RUNS / "doubled", list(rows.values()), (1.5e-16, 3e-16),
                                   (listed, frozenset()))
    assert len(failures) == 1 and failures[0].startswith("doubled run: no_figure")


def test_a_row_blank_at_one_load_only_fails(rows):
    lines = wireload.table(list(rows.values()), read(ESTIMATED, rows), {})
    assert ("estimated", "spur") not in wireload.blanks(lines)
    assert ("doubled", "spur") in wireload.blanks(lines)
    lines = wireload.table(list(rows.values()), {}, read(DOUBLED, rows))
    assert ("estimated", "spur") in wireload.blanks(lines)
    assert ("doubled", "spur") not in wireload.blanks(lines)


def test_compare_fails_on_a_run_at_the_wrong_load(rows):
    listed = pending("wireload_pending", rows)
    failures, text = wireload.compare(RUNS / "estimated", RUNS / "estimated", list(rows.values()), (1.5e-16, 3e-16),
                                      (listed, listed))
    assert len(failures) == 1 and "did not run at cw=0.3f" in failures[0]
    assert text is not None


def test_compare_fails_on_a_run_without_values(rows):
    failures, text = wireload.compare(RUNS / "estimated", RUNS / "mixed", list(rows.values()), (1.5e-16, 3e-16))
    assert text is None
    assert any("values.csv" in failure for failure in failures)


def test_the_deck_check_finds_a_deck_at_the_estimated_load():
    with pytest.raises(wireload.WireLoadError, match="loop.sp"):
        wireload.check_decks(RUNS / "mixed" / "spec", 3e-16)
    with pytest.raises(wireload.WireLoadError, match="ring.sp"):
        wireload.check_decks(RUNS / "mixed" / "spec", 1.5e-16)


def test_the_deck_check_finds_a_deck_without_a_load():
    with pytest.raises(wireload.WireLoadError, match="no .param cw"):
        wireload.check_decks(RUNS / "bare" / "spec", 3e-16)


def test_the_deck_check_fails_on_an_empty_run(tmp_path):
    with pytest.raises(wireload.WireLoadError):
        wireload.check_decks(tmp_path, 3e-16)
    with pytest.raises(wireload.WireLoadError):
        wireload.check_decks(tmp_path / "absent", 3e-16)


def test_decks_are_doubled_in_a_copy(tmp_path):
    shutil.copytree(CASES / "wireload_tree", tmp_path / "tree")
    tree = tmp_path / "tree"
    estimated = wireload.estimated_load(tree)
    assert estimated == pytest.approx(1.5e-16)
    changed = wireload.double_decks(tree, estimated)
    assert sorted(path.name for path in changed) == ["pump.sp", "ring.sp"]
    assert wireload.estimated_load(tree) == pytest.approx(3e-16)
    assert ".param code=7 cw=0.3f vout=0.325" in (tree / "benches" / "pump.sp").read_text()
    assert (CASES / "wireload_tree" / "benches" / "pump.sp").read_text() != (tree / "benches" / "pump.sp").read_text()


def test_decks_that_disagree_fail(tmp_path):
    shutil.copytree(CASES / "wireload_tree", tmp_path / "tree")
    ring = tmp_path / "tree" / "benches" / "ring.sp"
    ring.write_text(ring.read_text().replace("cw=0.15f", "cw=0.2f"))
    with pytest.raises(wireload.WireLoadError, match="disagree"):
        wireload.estimated_load(tmp_path / "tree")
    with pytest.raises(wireload.WireLoadError):
        wireload.double_decks(tmp_path / "tree", 1.5e-16)


def signoff_environment(monkeypatch, folder):
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_RSCALE": "1.0",
                        "SIGNOFF_CSCALE": "1.0"}.items():
        monkeypatch.setenv(name, value)


def test_command_benches_default_to_the_decks_load(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("STOFRAC_WIRE_LOAD", raising=False)
    corner = spice.corner()
    assert wireload.spice_number(corner["wire"]) == pytest.approx(wireload.estimated_load(wireload.ROOT))


def test_every_deck_builder_takes_the_environment_load(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("STOFRAC_WIRE_LOAD", "0.3f")
    corner = spice.corner()
    assert wireload.deck_wire_values(bench.fill("ring", corner, {"band": 3, "vtune": 0.3})) == [3e-16]
    assert wireload.deck_wire_values(loopbench.header(corner, [], tmp_path)) == [3e-16]
    for deck in (matching.PUMP_DECK, matching.STARTUP_DECK):
        text = matching.override((wireload.ROOT / deck).read_text(), "cw", corner["wire"])
        assert wireload.deck_wire_values(text) == [3e-16]


def test_the_offset_benchs_corners_take_the_environment_load(monkeypatch, tmp_path):
    from stofrac.benches import offsetbench

    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("STOFRAC_WIRE_LOAD", "0.3f")
    told = spice.corner()
    setups = offsetbench.corner_setups(tmp_path / "offset", told["netlist"], told["wire"])
    for setup in setups.values():
        assert wireload.deck_wire_values(bench.fill("refspur", setup, {"code": 3})) == [3e-16]


def offset_spec(folder, text):
    (folder / "offset" / "tt").mkdir(parents=True)
    (folder / "offset" / "tt" / "command.log").write_text(text)
    return folder


OFFSET_TAIL = "# largest at ss: lock point, trim 3, 0.3055 V, nominal\nstatic_offset_ps = 17\n"


def test_the_offset_row_is_placed_at_the_corner_its_bench_names(tmp_path):
    rows = [limits.Row("static_offset", "offset.static_offset_ps", high=30, unit="ps"),
            limits.Row("spur", "blocks.spur_dbc", high=-35, unit="dBc")]
    figures = {"static_offset": [(17.0, "tt")], "spur": [(-40.0, "ss")]}
    spec = offset_spec(tmp_path, "# ff: largest at high point, trim 1, 0.3710 V, nominal\n"
                                 "# largest at ff: high point, trim 1, 0.3710 V, seed 15\nstatic_offset_ps = 31\n")
    placed = wireload.offset_figures(figures, rows, spec)
    assert placed == {"static_offset": [(17.0, "ff, seed 15")], "spur": [(-40.0, "ss")]}
    assert wireload.offset_where(offset_spec(tmp_path / "b", OFFSET_TAIL)) == "ss, nominal"


def test_the_offset_row_without_its_bench_log_fails(tmp_path):
    rows = [limits.Row("static_offset", "offset.static_offset_ps", high=30, unit="ps")]
    with pytest.raises(wireload.WireLoadError):
        wireload.offset_figures({"static_offset": [(17.0, "tt")]}, rows, tmp_path)
    with pytest.raises(wireload.WireLoadError):
        wireload.offset_figures({"static_offset": [(17.0, "tt")]}, rows,
                                offset_spec(tmp_path / "a", "static_offset_ps = 17\n"))
    # a row without a figure needs no log, and its blank is judged by the table
    assert wireload.offset_figures({"static_offset": []}, rows, tmp_path) == {"static_offset": []}
