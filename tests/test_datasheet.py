import argparse
import shutil

import pytest

from stofrac.measurements import limits
from stofrac.reports import datasheet

CASES = datasheet.ROOT / "tests" / "cases" / "datasheet"
RUN = CASES / "run"


@pytest.fixture(scope="module")
def rows():
    return datasheet.read_rows(datasheet.ROOT / datasheet.CONFIG)


def row(name="r", low=None, high=None, about="", figure="blocks.x", stretch=False):
    return limits.Row(name, figure, low, high, "", about, stretch)


# worst corner

def test_worst_names_the_corner_of_least_margin_in_both_orders():
    limit = row(low=2.8, high=5.2)
    for values in ({"tt": 4.0, "ss": 5.0, "ff": 2.9}, {"ff": 2.9, "ss": 5.0, "tt": 4.0}):
        corner, value, distance = datasheet.worst(limit, values)
        assert (corner, value) == ("ff", 2.9)
        assert distance == pytest.approx(0.1)


def test_worst_of_nothing_is_none():
    assert datasheet.worst(row(high=1), {}) is None


# source of a row

@pytest.mark.parametrize("about, expected", [
    ("lowest ring frequency over all bands (schematic)", "schematic"),
    ("open-loop phase margin after band search and trim (model)", "model"),
    ("unity-gain frequency (model on the schematic's pump levels and ring gain at V_M +-5 mV)", "model"),
    ("integrated rms jitter, worst of N = 19 (estimate from device noise and simulated sensitivities)", "estimate"),
    ("ring gain of the interpolant (model against schematic)", "model against schematic"),
    ("monitor frequency against the output (logic bench)", "logic bench"),
    ("power of the routed logic at the typical library corner (flow)", "flow"),
    ("model against transistors on the response to a phase step", "model against schematic"),
])
def test_source_from_the_about_text(about, expected):
    assert datasheet.source(row(about=about), []) == expected


def test_source_of_a_copy_and_of_a_stretch_row():
    first = row("first", high=1, about="a figure (schematic)", figure="loop.x")
    copy = row("copy", high=1, about="as first, at every corner", figure="loop.x")
    stretch = row("stretch", high=0.5, about="stretch goal", figure="loop.x", stretch=True)
    rows = [first, copy, stretch]
    assert datasheet.source(copy, rows) == "schematic"
    assert datasheet.source(stretch, rows) == "schematic"


def test_source_from_the_bench():
    assert datasheet.source(row(about="violations left by the router", figure="flow.v"), []) == "flow"
    assert datasheet.source(row(about="failed checks", figure="logic.f"), []) == "logic bench"


def test_unknown_source_fails():
    with pytest.raises(datasheet.DatasheetError, match="r"):
        datasheet.source(row(about="a figure (a guess)"), [])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(row(about="a figure without a source", figure="blocks.x"), [])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(row("copy", about="as nothing, at every corner"), [])


def test_every_project_row_has_a_source(rows):
    sources = {item.name: datasheet.source(item, rows) for item in rows}
    assert sources["range_low"] == "schematic"
    assert sources["bandwidth"] == "model"
    assert sources["jitter_integer"] == "estimate"
    assert sources["lock_frequency"] == "schematic"
    assert sources["bandwidth_stretch"] == "model"
    assert sources["timing_setup"] == "flow"
    assert sources["model_agreement"] == "model against schematic"


# printed digits

def test_figure_text_and_its_read_back():
    assert datasheet.figure_text(2.38755) == "2.388"
    assert datasheet.figure_text(-82.0826) == "-82.08"
    assert datasheet.figure_text(0.0193) == "0.01930"
    assert datasheet.figure_text(342.038) == "342.0"
    assert datasheet.figure_text(51.0) == "51"
    assert datasheet.same_figure("2.388", 2.38755)
    assert not datasheet.same_figure("2.388", 2.3895)
    assert not datasheet.same_figure("2.388", 2 * 2.38755)
    assert not datasheet.same_figure("-82.08", 82.0826)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.same_figure("2.3.8", 2.38)


# check of a written table against a run

@pytest.fixture
def written(rows, tmp_path):
    values = datasheet.read_values(RUN / "spec" / "values.csv", rows)
    path = tmp_path / "datasheet.md"
    path.write_text("# sheet\n\n" + datasheet.row_table(rows, values) + "\nafter the table\n")
    return path


def test_check_passes_on_its_own_table(written, rows):
    assert datasheet.check(written, RUN, rows) == []


def test_check_catches_a_changed_figure(written, rows):
    written.write_text(written.read_text().replace("| 3.079 |", "| 3.080 |"))
    differences = datasheet.check(written, RUN, rows)
    assert len(differences) == 1 and "bandwidth at ss" in differences[0]


def test_check_catches_a_figure_dropped_from_a_corner(written, rows):
    text = written.read_text().replace("| -82.08 |", "|  |")
    written.write_text(text)
    differences = datasheet.check(written, RUN, rows)
    assert len(differences) == 1 and "reference_spur at ss" in differences[0]


def test_check_catches_a_missing_row(written, rows):
    lines = [line for line in written.read_text().splitlines() if not line.startswith("| range_low |")]
    written.write_text("\n".join(lines) + "\n")
    differences = datasheet.check(written, RUN, rows)
    assert differences == ["range_low: in the run, missing from the datasheet"]


def test_check_fails_on_a_garbled_line(written, rows):
    written.write_text(written.read_text().replace("| lock_count | ≤ 0 |", "| lock_count ≤ 0 |"))
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.check(written, RUN, rows)


def test_check_fails_on_a_figure_that_is_no_number(written, rows):
    written.write_text(written.read_text().replace("| 3.079 |", "| 3.O79 |"))
    with pytest.raises(datasheet.DatasheetError, match="not a figure"):
        datasheet.check(written, RUN, rows)


def test_check_fails_without_a_table(tmp_path, rows):
    path = tmp_path / "datasheet.md"
    path.write_text("# sheet\n\nno table here\n")
    with pytest.raises(datasheet.DatasheetError, match="table of rows"):
        datasheet.check(path, RUN, rows)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check(tmp_path / "missing.md", RUN, rows)


def test_check_command_exit_status(written):
    assert datasheet.main(["check", "--run", str(RUN), str(written)]) == 0
    written.write_text(written.read_text().replace("| 4.212 |", "| 4.213 |"))
    assert datasheet.main(["check", "--run", str(RUN), str(written)]) == 1


# inputs

def test_values_garbled_or_unknown_fail(rows, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nrange_low,tt,fast,GHz\n")
    with pytest.raises(limits.LimitError, match="not a number"):
        datasheet.read_values(path, rows)
    path.write_text("row,where,value,unit\nno_such_row,tt,1,GHz\n")
    with pytest.raises(limits.LimitError, match="not in the configuration"):
        datasheet.read_values(path, rows)
    path.write_text("row,where,value,unit\nrange_low,slow,1,GHz\n")
    with pytest.raises(datasheet.DatasheetError, match="no corner"):
        datasheet.read_values(path, rows)
    path.write_text("row,where,value,unit\nrange_low,tt,1,GHz\nrange_low,tt,2,GHz\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.read_values(path, rows)
    with pytest.raises(limits.LimitError):
        datasheet.read_values(tmp_path / "missing.csv", rows)


def test_provenance(tmp_path):
    assert datasheet.provenance(RUN) == "test case written by hand, not a run"
    with pytest.raises(datasheet.DatasheetError, match="provenance"):
        datasheet.provenance(tmp_path)
    (tmp_path / "provenance.txt").write_text("one\ntwo\n")
    with pytest.raises(datasheet.DatasheetError, match="one line"):
        datasheet.provenance(tmp_path)


def options(tmp_path, **changed):
    values = dict(run=RUN, wireload=CASES / "wireload", whole=[CASES / "whole_ff"], bist=[CASES / "bist" / "tt"],
                  ci_times="none", output=tmp_path / "datasheet.md", plots=tmp_path / "plots",
                  python="python3", argv=[], earlier=None)
    values.update(changed)
    return argparse.Namespace(**values)


def test_missing_input_folders_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="sign-off run folder .*nowhere"):
        datasheet.generate(options(tmp_path, run=tmp_path / "nowhere"))
    with pytest.raises(datasheet.DatasheetError, match="read-back folder"):
        datasheet.need_folder(tmp_path / "nowhere", "the read-back folder")
    assert not (tmp_path / "datasheet.md").exists()


def test_times_of_the_children():
    seconds = datasheet.read_times(CASES / "ci.times")
    assert seconds == pytest.approx(185 * 60 + 32.839 + 2 * 60 + 57.918)


def test_garbled_times_fail(tmp_path):
    path = tmp_path / "ci.times"
    path.write_text("0m0.000s 0m0.007s\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_times(path)
    path.write_text("0m0.000s 0m0.007s\n185 minutes 2m57.918s\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_times(path)


def test_bist_result(tmp_path):
    result = datasheet.read_bist(CASES / "bist" / "tt")
    assert result["transistor"]["gate"] == 256 and result["transistor"]["code"] == 344
    assert result["transistor"]["corner"] == "tt"
    assert [point["error_ppm"] for point in result["model"]["points"]] == [0.0, -162.8]
    shutil.copytree(CASES / "bist" / "tt", tmp_path / "bist")
    path = tmp_path / "bist" / "bist.json"
    text = path.read_text()
    path.write_text(text.replace('"count": 344,', ""))
    with pytest.raises(datasheet.DatasheetError, match="lacks a field"):
        datasheet.read_bist(tmp_path / "bist")
    path.write_text(text.replace('"passed": true', '"passed": false'))
    with pytest.raises(datasheet.DatasheetError, match="no passed read"):
        datasheet.read_bist(tmp_path / "bist")
    path.write_text(text.replace('"gate": 256', '"gate": 4096'))
    with pytest.raises(datasheet.DatasheetError, match="no passed read"):
        datasheet.read_bist(tmp_path / "bist")
    path.write_text(text.replace('"gate": 4096, "code_hz": 4.75e9', '"gate": 256, "code_hz": 4.75e9'))
    with pytest.raises(datasheet.DatasheetError, match="model point"):
        datasheet.read_bist(tmp_path / "bist")
    path.write_text(text.replace('"corner": "tt"', '"corner": "nokit"'))
    with pytest.raises(datasheet.DatasheetError, match="not a corner"):
        datasheet.read_bist(tmp_path / "bist")
    path.write_text("{")
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_bist(tmp_path / "bist")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_bist(tmp_path / "nowhere")


def test_bench_cpu_needs_every_figure(tmp_path):
    folder = tmp_path / "spec" / "pump" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("step_min_pct = 10.9\ncpu_s = 91.2\n")
    assert datasheet.bench_cpu(tmp_path / "spec") == {"pump": {"tt": 91.2}}
    (folder / "command.log").write_text("step_min_pct = 10.9\n")
    with pytest.raises(datasheet.DatasheetError, match="cpu_s"):
        datasheet.bench_cpu(tmp_path / "spec")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_cpu(tmp_path / "empty")


# sections read from bench logs

def log(path):
    return (*datasheet.read_log(path), path)


def test_bandwidth_and_spur_sections():
    blocks = {"ss": log(CASES / "blocks.log")}
    rows, cases, span = datasheet.bandwidth_section(blocks)
    assert ("| ss | 3.079 MHz | 3.079 to 3.390 MHz | 65.14° | 4.736 MHz | 0.7822 dB | 27 | N = 21.5, I_cal error "
            "+0.05 |") in rows
    assert "| ss | least | 21.5 | +5 % | 2 | 6 | 0.2814 | -6.257 | 3.079 | 67.26 |" in cases
    assert "| ss | most | 21.5 | -5 % | 2 | 7 | 0.2814 | -6.257 | 3.390 | 66.26 |" in cases
    assert "| ss | least margin | 21.5 | -5 % |" in cases
    assert span == "3.079 MHz (ss, N = 21.5) to 3.39 MHz (ss, N = 21.5)"
    spurs = datasheet.spur_section(blocks)
    assert "| ss | near 0.5 | 16 | -64.2 | 62500.00 | 0x80000 | 1 | -59.0 |" in spurs
    assert "| ss | drawn | 16 | no line over the floor |" in spurs
    assert "| ss | **largest** | 64 | -64.20 | 62500 | 0x80000 |" in spurs


def test_bandwidth_span_over_corners_in_both_orders(tmp_path):
    text = (CASES / "blocks.log").read_text()
    other = tmp_path / "other.log"
    other.write_text(text.replace("# least bandwidth 3.079 MHz: N = 21.5", "# least bandwidth 2.95 MHz: N = 22.031249")
                     .replace("trim 6, vtune 0.2814 V, Kvco -6.257 GHz/V (schematic), margin 67.26 deg, bandwidth "
                              "3.079 MHz, closed-loop -3 dB 4.736 MHz, peaking 0.78 dB, cal_fail 0\n# most",
                              "trim 6, vtune 0.2814 V, Kvco -6.257 GHz/V (schematic), margin 67.26 deg, bandwidth "
                              "2.950 MHz, closed-loop -3 dB 4.736 MHz, peaking 0.78 dB, cal_fail 0\n# most")
                     .replace("# most bandwidth 3.39 MHz: N = 21.5", "# most bandwidth 3.3 MHz: N = 20.75")
                     .replace("margin 66.26 deg, bandwidth 3.390 MHz, closed-loop -3 dB 5.347 MHz, peaking 0.73 dB, "
                              "cal_fail 0\n# least phase", "margin 66.26 deg, bandwidth 3.300 MHz, closed-loop -3 dB "
                              "5.347 MHz, peaking 0.73 dB, cal_fail 0\n# least phase"))
    for names in (("ss", "tt"), ("tt", "ss")):
        blocks = {names[0]: log(CASES / "blocks.log"), names[1]: log(other)}
        _, _, span = datasheet.bandwidth_section(blocks)
        assert span == f"2.95 MHz ({names[1]}, N = 22.031249) to 3.39 MHz ({names[0]}, N = 21.5)"


def test_sections_fail_without_their_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("bandwidth_mhz = 3.0\ncpu_s = 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bandwidth_section({"tt": log(path)})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spur_section({"tt": log(path)})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_section(log(path))
    # a log without its most-bandwidth case, or with it twice
    text = (CASES / "blocks.log").read_text()
    most = next(line for line in text.splitlines() if line.startswith("# most bandwidth"))
    for changed in (text.replace(most + "\n", ""), text.replace(most, most + "\n" + most)):
        path.write_text(changed)
        with pytest.raises(datasheet.DatasheetError, match="most"):
            datasheet.bandwidth_section({"tt": log(path)})


def test_whole_deck_beside_the_split(tmp_path):
    split = tmp_path / "split.log"
    text = (CASES / "whole_ff" / "spec" / "loop" / "ff" / "command.log").read_text()
    split.write_text(text.replace("# whole transistor deck", "# split at ff, because of a test")
                     + "settling_cpu_s = 250\n")
    splits = {corner: log(split) for corner in datasheet.CORNERS}
    whole = log(CASES / "whole_ff" / "spec" / "loop" / "ff" / "command.log")
    table = datasheet.loop_section(splits, {"ff": (*whole, "case")})
    assert "| figure | split in the sign-off, tt | split in the sign-off, ss | split in the sign-off, ff | " \
           "whole deck, ff |" in table
    assert "| count errors | 0 of 120 | 0 of 120 | 0 of 120 | 0 of 120 |" in table
    assert "| settling run CPU (s) | 250 | 250 | 250 |  |" in table
    broken = tmp_path / "whole.log"
    broken.write_text(text.replace("power_mw = 13.01\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="power_mw"):
        datasheet.loop_section(splits, {"ff": (*log(broken), "case")})


# ports and registers

def test_ports_and_registers():
    analog = {port[0]: port for port in datasheet.analog_ports(datasheet.ROOT / "cells" / "pll.sp")}
    assert analog["sel[2:0]"][2] == "3" and analog["b[3:0]"][2] == "4" and analog["clk_out"][1] == "out"
    logic = {port[0]: port for port in datasheet.logic_ports(datasheet.ROOT / "rtl" / "stofrac_ctrl.sv",
                                                             datasheet.ROOT / "doc" / "logic.rst")}
    assert logic["pwdata"][1:3] == ("in", "32") and logic["trim"][4] == "7"
    addresses, fields = datasheet.registers(datasheet.ROOT / "doc" / "logic.rst")
    assert [line[1] for line in addresses] == ["CTRL", "DIVIDER", "SEED", "OVERRIDE", "STATUS", "MONITOR"]
    assert ["CTRL", "5", "short_gate"] in [line[:3] for line in fields]


def test_a_pin_without_a_meaning_fails(tmp_path):
    path = tmp_path / "pll.sp"
    path.write_text(".subckt pll vdd vss ref spare\n.ends pll\n")
    with pytest.raises(datasheet.DatasheetError, match="spare"):
        datasheet.analog_ports(path)


OFFSET_LOG = """# tt: N = 19: band 15, trim 1, lock at 0.3643 V
# tt: largest at lock point, trim 3, 0.3055 V, nominal
static_offset_nominal_tt_ps = 17.0041
static_offset_tt_ps = 17.0041
static_offset_signed_tt_ps = 17.0041
preset_static_offset_tt_ps = 6.6
# ss: largest at high point, trim 6, 0.3391 V, nominal
static_offset_nominal_ss_ps = 13.56
static_offset_ss_ps = 13.56
static_offset_signed_ss_ps = 13.56
preset_static_offset_ss_ps = 6.27677
# ff: screened static offset over the seeds at that point (ps): 1:+4.50 2:-6.59
# ff: largest at lock point, trim 1, 0.3643 V, seed 15
static_offset_nominal_ff_ps = 26.4985
static_offset_ff_ps = 31.25
static_offset_signed_ff_ps = -31.25
preset_static_offset_ff_ps = 16.0205
# nominal static offsets (ps): tt 17.00, ss 13.56, ff 26.50; the largest is at ff
# seeds 1 to 16 at ff, the corner of the largest nominal figure
static_offset_seed = 15
# largest at ff: lock point, trim 1, 0.3643 V, seed 15
static_offset_signed_ps = -31.25
static_offset_ps = 31.25
cpu_s = 1374.0
"""


def offset_run(tmp_path, text=OFFSET_LOG, folders=("tt",)):
    for name in folders:
        (tmp_path / "offset" / name).mkdir(parents=True)
        (tmp_path / "offset" / name / "command.log").write_text(text)
    return datasheet.offset_log(tmp_path)


def test_offset_section_has_a_row_for_each_corner_from_the_one_log(tmp_path):
    table = datasheet.offset_section(offset_run(tmp_path))
    assert "| tt | 17.00 ps | +17.00 ps | lock point, trim 3, 0.3055 V, nominal | nominal devices | 17.00 ps |" in table
    assert "| ss | 13.56 ps | +13.56 ps | high point, trim 6, 0.3391 V, nominal | nominal devices |" in table
    assert ("| ff | 31.25 ps | -31.25 ps | lock point, trim 1, 0.3643 V, seed 15 | nominal and seeds 1 to 16 "
            "(worst 15) | 26.50 ps | +16.02 ps |") in table


@pytest.mark.parametrize("cut", ["# ss: largest at high point, trim 6, 0.3391 V, nominal\n",
                                 "static_offset_ff_ps = 31.25\n",
                                 "static_offset_nominal_tt_ps = 17.0041\n",
                                 "# seeds 1 to 16 at ff, the corner of the largest nominal figure\n",
                                 "static_offset_seed = 15\n"])
def test_offset_section_fails_without_a_corners_line(tmp_path, cut):
    assert cut in OFFSET_LOG
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_section(offset_run(tmp_path, OFFSET_LOG.replace(cut, "")))


def test_offset_section_fails_on_a_garbled_figure_or_an_unknown_seed_corner(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_section(offset_run(tmp_path / "a", OFFSET_LOG.replace("= 13.56\n", "= nan\n")))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_section(offset_run(tmp_path / "b", OFFSET_LOG.replace("16 at ff,", "16 at nokit,")))


def test_the_offset_bench_has_one_folder(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        offset_run(tmp_path / "two", folders=("tt", "ss"))
    with pytest.raises(datasheet.DatasheetError):
        offset_run(tmp_path / "none", folders=())


# the earlier run beside this one

EARLIER = CASES / "earlier"


def earlier_lines(table):
    return {line.split(" | ")[0].strip("| "): line for line in table.splitlines()[2:]}


def test_earlier_table_sets_the_runs_side_by_side(rows):
    label, earlier = datasheet.read_earlier(EARLIER, rows)
    assert label == "earlier test case written by hand, not a run"
    values = datasheet.read_values(RUN / "spec" / "values.csv", rows)
    lines = earlier_lines(datasheet.earlier_table(rows, earlier, values))
    assert set(lines) == {row.name for row in rows} | {"ring_gain_ratio"}
    assert lines["range_low"] == "| range_low | ≤ 4.75 | GHz | 4.500 | ff | 4.212 | ff | -0.2881 | +0.2881 |"
    assert lines["bandwidth"] == "| bandwidth | 2.8 to 5.2 | MHz | 3.200 | ff | 3.079 | ss | -0.1207 | -0.1207 |"
    assert lines["timing_hold"] == "| timing_hold | ≥ 0 | ns | 0.01930 | tt | 0.01930 | tt | 0 | 0 |"
    assert lines["reference_spur"] == "| reference_spur | ≤ -35 | dBc | absent |  | -82.08 | ss |  |  |"
    assert lines["range_high"] == "| range_high | ≥ 6 | GHz | 6.600 | ss | absent |  |  |  |"
    assert lines["jitter_integer_stretch"] == ("| jitter_integer_stretch | ≤ 1.5 (stretch) | ps | absent |  | absent "
                                               "|  |  |  |")
    assert lines["ring_gain_ratio"] == ("| ring_gain_ratio | not a row of this configuration |  | 3.100 at tt, "
                                        "3.400 at ff |  | absent |  |  |  |")


def test_earlier_table_in_the_other_order(rows):
    _, earlier = datasheet.read_earlier(EARLIER, rows)
    values = datasheet.read_values(RUN / "spec" / "values.csv", rows)
    lines = earlier_lines(datasheet.earlier_table(rows, values, earlier))
    assert lines["range_low"] == "| range_low | ≤ 4.75 | GHz | 4.212 | ff | 4.500 | ff | +0.2881 | -0.2881 |"
    assert lines["bandwidth"] == "| bandwidth | 2.8 to 5.2 | MHz | 3.079 | ss | 3.200 | ff | +0.1207 | +0.1207 |"
    assert lines["reference_spur"] == "| reference_spur | ≤ -35 | dBc | -82.08 | ss | absent |  |  |  |"
    assert "ring_gain_ratio" not in lines


def test_signed_change_without_float_noise():
    assert datasheet.signed_text(11.0 - 11.0001) == "-0.0001000"
    assert datasheet.signed_text(0.0001 * 2) == "+0.0002000"
    assert datasheet.signed_text(-158.65) == "-158.7"
    assert datasheet.signed_text(0.0) == "0"


def test_earlier_section_names_both_runs(rows):
    earlier = (EARLIER, *datasheet.read_earlier(EARLIER, rows))
    present = (RUN, datasheet.provenance(RUN), datasheet.read_values(RUN / "spec" / "values.csv", rows))
    section = datasheet.earlier_section(rows, earlier, present)
    assert section[0] == "## Against the earlier cells"
    assert f"{EARLIER} (earlier test case written by hand, not a run)" in section[2]
    assert f"{RUN} (test case written by hand, not a run)" in section[2]
    assert section[-1].startswith("| " + " | ".join(datasheet.EARLIER_HEADING) + " |")


def test_check_reads_the_row_table_beside_the_earlier_section(written, rows):
    earlier = (EARLIER, *datasheet.read_earlier(EARLIER, rows))
    present = (RUN, datasheet.provenance(RUN), datasheet.read_values(RUN / "spec" / "values.csv", rows))
    written.write_text(written.read_text() + "\n" + "\n".join(datasheet.earlier_section(rows, earlier, present)))
    assert datasheet.check(written, RUN, rows) == []
    written.write_text(written.read_text().replace("| 3.079 | 3.611 |", "| 3.080 | 3.611 |"))
    assert [line.split(":")[0] for line in datasheet.check(written, RUN, rows)] == ["bandwidth at ss"]


def copied_earlier(tmp_path):
    folder = tmp_path / "earlier"
    shutil.copytree(EARLIER, folder)
    return folder, folder / "spec" / "values.csv"


@pytest.mark.parametrize("garbled, message", [
    ("range_low,tt,fast,GHz,schematic\n", "not a number"),
    ("range_low,slow,2.5,GHz,schematic\n", "no corner"),
    ("range_low,tt,2.5,GHz,schematic\n", "twice"),
    ("range low,tt,2.5,GHz,schematic\n", "no row name"),
    (",tt,2.5,GHz,schematic\n", "no row name"),
])
def test_garbled_earlier_values_fail(rows, tmp_path, garbled, message):
    folder, path = copied_earlier(tmp_path)
    path.write_text(path.read_text() + garbled)
    with pytest.raises(limits.LimitError, match=message):
        datasheet.read_earlier(folder, rows)


def test_earlier_values_without_their_columns_or_lines_fail(rows, tmp_path):
    folder, path = copied_earlier(tmp_path)
    path.write_text("name,corner,figure\nrange_low,tt,2.5\n")
    with pytest.raises(limits.LimitError, match="columns"):
        datasheet.read_earlier(folder, rows)
    path.write_text("row,where,value,unit\n")
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.read_earlier(folder, rows)
    path.unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.read_earlier(folder, rows)


def test_earlier_run_without_provenance_or_folder_fails(rows, tmp_path):
    folder, _ = copied_earlier(tmp_path)
    (folder / "provenance.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="provenance"):
        datasheet.read_earlier(folder, rows)
    with pytest.raises(datasheet.DatasheetError, match="earlier run folder .*nowhere"):
        datasheet.read_earlier(tmp_path / "nowhere", rows)


def test_earlier_option_fails_before_anything_is_written(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError, match="earlier run folder .*nowhere"):
        datasheet.generate(options(tmp_path, earlier=tmp_path / "nowhere"))
    assert datasheet.main(["--run", str(RUN), "--earlier", str(tmp_path / "nowhere"),
                           "--output", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path / "plots")]) == 1
    assert "nowhere" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
