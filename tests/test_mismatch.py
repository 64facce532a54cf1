import re

import numpy as np
import pytest

from stofrac.measurements import mismatch

INVERTER = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=1
.ends inv
"""

MIXED = """.subckt mixed a b y vdd vss
* Nnot a device, only a comment
Na1 y a x vss nmos_lvt nfin=2
Rload y vdd {1k*rscale}
nb1 x b vss vss
+ nmos_lvt nfin=1
Cw_x x vss {cw}
  Nc1 y b vdd vdd pmos_lvt nfin=1 $ pull-up
Xsub a y vdd vss inv
.ends mixed
"""

BENCH = """vdd vdd 0 0.7
x1 in out1 vdd 0 inv
x2 in out2 vdd 0 inv
.control
op
.endc
.end
"""


def offset_of(line):
    found = re.findall(r"delvtrand=(\S+)", line)
    return float(found[0]) if len(found) == 1 else None


def copies(text):
    """delvtrand values of every device, by copy name and device name."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            found[name] = {}
        elif line.startswith(".ends"):
            name = None
        elif name and line.lstrip()[:1] in "Nn+" and "delvtrand" in line:
            found[name][len(found[name])] = offset_of(line)
    return found


def test_two_instances_of_one_subcircuit_get_their_own_offsets():
    text = mismatch.flatten(BENCH, INVERTER, seed=1)
    found = copies(text)
    assert set(found) == {"inv__x1", "inv__x2"}
    assert len(found["inv__x1"]) == len(found["inv__x2"]) == 2
    assert found["inv__x1"][0] != found["inv__x2"][0]
    assert found["inv__x1"][1] != found["inv__x2"][1]
    assert "x1 in out1 vdd 0 inv__x1" in text.splitlines()
    assert "x2 in out2 vdd 0 inv__x2" in text.splitlines()
    assert ".subckt inv a y vdd vss" not in text


def test_fixed_seed_gives_known_offsets_in_placement_order():
    text = mismatch.flatten(BENCH, INVERTER, seed=1)
    assert text.splitlines()[:8] == [
        ".subckt inv__x1 a y vdd vss",
        "Np y a vdd vdd pmos_lvt nfin=2 delvtrand=0.0034558",
        "Nn y a vss vss nmos_lvt nfin=1 delvtrand=0.0082162",
        ".ends inv__x1",
        ".subckt inv__x2 a y vdd vss",
        "Np y a vdd vdd pmos_lvt nfin=2 delvtrand=0.0033044",
        "Nn y a vss vss nmos_lvt nfin=1 delvtrand=-0.0130316",
        ".ends inv__x2",
    ]
    assert mismatch.offsets(4, 1) == pytest.approx([0.00345584, 0.00821618, 0.00330437, -0.01303157], abs=1e-8)


def test_nested_instances_are_copied_along_their_path():
    bench = "xa a b y vdd 0 mixed\nxb a b y2 vdd 0 mixed\n"
    text = mismatch.flatten(bench, INVERTER + MIXED, seed=3)
    found = copies(text)
    assert set(found) == {"mixed__xa", "inv__xa__xsub", "mixed__xb", "inv__xb__xsub"}
    assert "Xsub a y vdd vss inv__xa__xsub" in text.splitlines()
    values = [value for name in found for value in found[name].values()]
    assert len(values) == 10
    assert len(set(values)) == 10
    assert values == pytest.approx(mismatch.offsets(10, 3), abs=1e-7)


def test_every_device_and_nothing_else_gets_one_offset():
    text = mismatch.flatten("xa a b y vdd 0 mixed\n", INVERTER + MIXED, seed=3)
    lines = text.splitlines()
    assert sum("delvtrand" in line for line in lines) == 5
    assert "* Nnot a device, only a comment" in lines
    assert "Rload y vdd {1k*rscale}" in lines
    assert "nb1 x b vss vss" in lines
    assert any(line.startswith("+ nmos_lvt nfin=1 delvtrand=") for line in lines)
    assert any(line.startswith("  Nc1 y b vdd vdd pmos_lvt nfin=1 delvtrand=") and line.endswith(" $ pull-up")
               for line in lines)
    assert mismatch.devices(MIXED) == ["Na1", "nb1", "Nc1"]


def test_same_seed_repeats_and_another_seed_differs():
    assert mismatch.flatten(BENCH, INVERTER, 7) == mismatch.flatten(BENCH, INVERTER, 7)
    assert mismatch.flatten(BENCH, INVERTER, 7) != mismatch.flatten(BENCH, INVERTER, 8)


def test_without_a_seed_the_copies_are_plain():
    text = mismatch.flatten(BENCH, INVERTER)
    assert "delvtrand" not in text
    assert set(copies(text)) == {"inv__x1", "inv__x2"}


def test_instance_parameters_and_the_control_section_survive():
    bench = "x1 a y vdd 0\n+ inv params: k=2\n.control\nx9 is not an instance here\n.endc\n"
    lines = mismatch.flatten(bench, INVERTER, seed=1).splitlines()
    assert "x1 a y vdd 0 inv__x1 params: k=2" in lines
    assert "x9 is not an instance here" in lines


def test_sigma_over_many_instances():
    bench = "".join(f"x{index} a y vdd 0 inv\n" for index in range(2000))
    values = np.array([offset_of(line) for line in mismatch.flatten(bench, INVERTER, 11).splitlines()
                       if "delvtrand" in line])
    assert values.size == 4000
    assert np.std(values) == pytest.approx(0.010, rel=0.03)
    assert abs(np.mean(values)) < 0.001

    doubled = [offset_of(line) for line in mismatch.flatten(BENCH, INVERTER, 1, sigma=0.02).splitlines()
               if "delvtrand" in line]
    assert doubled[:2] == pytest.approx([0.0069117, 0.0164324], abs=1e-7)


def test_a_device_with_delvtrand_is_refused():
    with pytest.raises(ValueError, match="Nn"):
        mismatch.flatten(BENCH, INVERTER.replace("nfin=1", "nfin=1 delvtrand=0.002"), 1)
    with pytest.raises(ValueError, match="nb1"):
        mismatch.flatten("xa a b y vdd 0 mixed\n", INVERTER + MIXED.replace("+ nmos_lvt nfin=1",
                                                                            "+ nmos_lvt nfin=1 DELVTRAND = 0"), 1)


@pytest.mark.parametrize("bench, cells, message", [
    (BENCH, "", "not given"),
    (BENCH, ".subckt r a b\nR1 a b 1k\n.ends r\n", "not given"),
    ("x1 a b r\n", ".subckt r a b\nR1 a b 1k\n.ends r\n", "no ASAP7 device"),
    ("vdd vdd 0 0.7\n", INVERTER, "no ASAP7 device"),
    (BENCH, INVERTER.replace(".ends inv\n", ""), "no .ends"),
    (BENCH, INVERTER + INVERTER, "defined twice"),
    (BENCH, INVERTER + "Nstray a b c d nmos_lvt nfin=1\n", "outside a subcircuit"),
    (BENCH.replace(" inv\n", "\n", 1), INVERTER, "refers to subcircuit"),
    ("x1\n", INVERTER, "names no subcircuit"),
])
def test_a_missing_or_garbled_netlist_fails(bench, cells, message):
    with pytest.raises(ValueError, match=message):
        mismatch.flatten(bench, cells, seed=1)


def test_deck_keeps_the_title_first():
    text = mismatch.seeded_deck("bench title\n" + BENCH, ".temp 25\n", INVERTER, 1)
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert lines[1] == ".temp 25"
    assert lines[2] == ".subckt inv__x1 a y vdd vss"
    assert lines[-1] == ".end"

    plain = mismatch.deck("bench title\n" + BENCH, ".temp 25\n", INVERTER).splitlines()
    assert plain[:3] == ["bench title", ".temp 25", ".subckt inv a y vdd vss"]


def test_write_joins_cells_in_order(tmp_path):
    first = tmp_path / "inv.sp"
    second = tmp_path / "mixed.sp"
    bench = tmp_path / "bench.sp"
    first.write_text(INVERTER)
    second.write_text(MIXED)
    bench.write_text("title\nxa a b y vdd 0 mixed\n.end\n")
    output = tmp_path / "seeded.sp"

    text = mismatch.write(output, [first, second], seed=5, bench=bench)
    assert output.read_text() == text
    assert text == mismatch.seeded_deck(bench.read_text(), "", INVERTER + MIXED, 5)

    plain = mismatch.write(output, [first, second])
    assert plain == INVERTER + MIXED


def test_command_line_refuses_a_seed_without_a_bench(tmp_path, capsys):
    cell = tmp_path / "inv.sp"
    cell.write_text(INVERTER)
    assert mismatch.main([str(cell), "--seed", "1", "--output", str(tmp_path / "out.sp")]) == 1
    assert "needs --bench" in capsys.readouterr().err


def test_command_line_reports_a_device_free_netlist(tmp_path, capsys):
    cell = tmp_path / "r.sp"
    bench = tmp_path / "bench.sp"
    cell.write_text(".subckt r a b\nR1 a b 1k\n.ends r\n")
    bench.write_text("title\nx1 a 0 r\n.end\n")
    arguments = [str(cell), "--seed", "1", "--bench", str(bench), "--output", str(tmp_path / "out.sp")]
    assert mismatch.main(arguments) == 1
    assert "no ASAP7 device" in capsys.readouterr().err


def test_command_line_reports_a_missing_file(tmp_path, capsys):
    arguments = [str(tmp_path / "absent.sp"), "--output", str(tmp_path / "out.sp")]
    assert mismatch.main(arguments) == 1
    assert "absent.sp" in capsys.readouterr().err
