import re

import numpy as np
import pytest

from stofrac import mismatch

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


def offset_of(line):
    found = re.findall(r"delvtrand=(\S+)", line)
    return float(found[0]) if len(found) == 1 else None


def test_fixed_seed_gives_fixed_values():
    assert mismatch.apply(INVERTER, 1) == """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 delvtrand=0.0034558
Nn y a vss vss nmos_lvt nfin=1 delvtrand=0.0082162
.ends inv
"""
    assert mismatch.offsets(4, 1) == pytest.approx([0.00345584, 0.00821618, 0.00330437, -0.01303157], abs=1e-8)


def test_same_seed_repeats_and_another_seed_differs():
    assert mismatch.apply(MIXED, 7) == mismatch.apply(MIXED, 7)
    assert mismatch.apply(MIXED, 7) != mismatch.apply(MIXED, 8)


def test_every_device_and_nothing_else_gets_one_offset():
    seeded = mismatch.apply(MIXED, 3).splitlines()
    original = MIXED.splitlines()
    assert len(seeded) == len(original)

    changed = [index for index, (new, old) in enumerate(zip(seeded, original)) if new != old]
    assert changed == [2, 5, 7]
    assert all(offset_of(seeded[index]) is not None for index in changed)
    assert seeded[4] == "nb1 x b vss vss"
    assert seeded[7].endswith(" $ pull-up")
    assert seeded[7].startswith("  Nc1 y b vdd vdd pmos_lvt nfin=1 delvtrand=")

    values = [offset_of(seeded[index]) for index in changed]
    assert values == pytest.approx(mismatch.offsets(3, 3), abs=1e-7)
    assert mismatch.devices(MIXED) == ["Na1", "nb1", "Nc1"]


def test_a_device_with_delvtrand_is_refused():
    with pytest.raises(ValueError, match="Nn"):
        mismatch.apply(INVERTER.replace("nfin=1", "nfin=1 delvtrand=0.002"), 1)
    with pytest.raises(ValueError, match="nb1"):
        mismatch.apply(MIXED.replace("+ nmos_lvt nfin=1", "+ nmos_lvt nfin=1 DELVTRAND = 0"), 1)


def test_sigma_over_many_devices():
    netlist = "".join(f"N{index} d g s b nmos_lvt nfin=1\n" for index in range(4000))
    values = np.array([offset_of(line) for line in mismatch.apply(netlist, 11).splitlines()])
    assert values.size == 4000
    assert np.std(values) == pytest.approx(0.010, rel=0.03)
    assert abs(np.mean(values)) < 0.001


def test_sigma_can_be_set():
    values = [offset_of(line) for line in mismatch.apply(INVERTER, 1, sigma=0.02).splitlines()[1:3]]
    assert values == pytest.approx([0.0069117, 0.0164324], abs=1e-7)


@pytest.mark.parametrize("netlist", ["", "\n\n", "* only a comment\n", ".subckt r a b\nR1 a b 1k\n.ends r\n"])
def test_a_netlist_without_devices_fails(netlist):
    with pytest.raises(ValueError, match="no ASAP7 device"):
        mismatch.apply(netlist, 1)


def test_deck_keeps_the_title_first():
    bench = "bench title\n.param cw=0.15f\nxinv a y vdd 0 inv\n.end\n"
    text = mismatch.deck(bench, ".temp 25\n", mismatch.apply(INVERTER, 1))
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert lines[1] == ".temp 25"
    assert lines[2] == ".subckt inv a y vdd vss"
    assert lines[-1] == ".end"


def test_write_joins_cells_in_order(tmp_path):
    first = tmp_path / "inv.sp"
    second = tmp_path / "mixed.sp"
    first.write_text(INVERTER)
    second.write_text(MIXED)
    output = tmp_path / "seeded.sp"

    text = mismatch.write(output, [first, second], seed=5)
    assert output.read_text() == text
    assert text == mismatch.apply(INVERTER + MIXED, 5)

    plain = mismatch.write(output, [first, second])
    assert "delvtrand" not in plain


def test_command_line_reports_a_device_free_netlist(tmp_path, capsys):
    cell = tmp_path / "r.sp"
    cell.write_text(".subckt r a b\nR1 a b 1k\n.ends r\n")
    assert mismatch.main([str(cell), "--seed", "1", "--output", str(tmp_path / "out.sp")]) == 1
    assert "no ASAP7 device" in capsys.readouterr().err
