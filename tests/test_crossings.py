import tomllib

import pytest

from stofrac.measurements import spice
from stofrac.benches import crossings, offsetbench, ringsweep


def test_a_crossing_gets_its_kit_temperature_supply_and_passives(tmp_path):
    corner = crossings.corner("slow_cold", tmp_path / "slow_cold")
    assert corner["name"] == "slow_cold"
    assert corner["vdd"] == 0.665 and corner["rscale"] == 1.2 and corner["cscale"] == 1.2
    header = open(corner["header"]).read().splitlines()
    assert header[0] == "* slow_cold"
    assert header[1] == f".include {ringsweep.MODELS / '7nm_SS.pm'}"
    assert ".temp -40" in header
    assert {".param vdd=0.665", ".param rscale=1.2", ".param cscale=1.2"} <= set(header)
    cells = open(corner["netlist"]).read()
    for cell in ("bias", "cp", "vco", "calref", "clkbuf"):
        assert f"cells/{cell}.sp" in cells
    assert (tmp_path / "slow_cold" / ".spiceinit").is_file()


def test_the_crossings_differ_from_each_other(tmp_path):
    fast = open(crossings.corner("fast_hot_low", tmp_path / "a")["header"]).read()
    large = open(crossings.corner("ff_large_passives", tmp_path / "b")["header"]).read()
    assert "7nm_FF.pm" in fast and ".temp 125" in fast and ".param rscale=0.8" in fast
    assert ".param vdd=0.735" in large and ".temp -40" in large and ".param cscale=1.2" in large


@pytest.mark.parametrize("name", ["tt", "ff", "slow_hot"])
def test_a_sign_off_corner_or_an_unknown_name_is_refused(tmp_path, name):
    with pytest.raises(ValueError):
        crossings.corner(name, tmp_path)


def test_a_missing_cell_fails():
    with pytest.raises(spice.SimulationError):
        crossings.netlist_text(["vco", "nocell"])


def test_the_cell_lists_follow_the_sign_off_configuration():
    benches = {entry["name"]: entry.get("cell") for entry in
               tomllib.loads((crossings.ROOT / "signoff" / "stofrac.toml").read_text())["bench"]}
    assert crossings.CELLS == benches["blocks"]
    assert crossings.OFFSET_CELLS == benches["offset"]


def test_the_offset_bench_gets_its_own_cells(tmp_path):
    cells = open(crossings.corner("fast_hot_low", tmp_path, crossings.OFFSET_CELLS)["netlist"]).read()
    assert "cells/lf.sp" in cells and "cells/pfd.sp" in cells
    assert "cells/mmd.sp" not in cells and "cells/div16.sp" not in cells


def offset_lines(name, signed_ps):
    return [f"# {name}: a corner's line", f"static_offset_nominal_{name}_ps = {abs(signed_ps):.6g}",
            f"static_offset_{name}_ps = {abs(signed_ps):.6g}", f"static_offset_signed_{name}_ps = {signed_ps:.6g}",
            f"static_offset_ps = {abs(signed_ps):.6g}"]


@pytest.mark.parametrize("signed_ps", [-18.4, 7.25])
def test_the_crossings_offset_is_read_with_its_sign(signed_ps):
    assert crossings.crossing_offset(offset_lines("slow_cold", signed_ps), "slow_cold") == pytest.approx(
        signed_ps * 1e-12)


@pytest.mark.parametrize("lines", [
    [],
    offset_lines("slow_cold", 5.0),
    offset_lines("fast_hot_low", 5.0) + offset_lines("fast_hot_low", 6.0),
    ["static_offset_signed_fast_hot_low_ps = twelve"],
    ["static_offset_signed_fast_hot_low_ps = nan"],
    ["static_offset_signed_fast_hot_low_ps = "],
])
def test_a_missing_or_garbled_offset_fails(lines):
    with pytest.raises(ValueError):
        crossings.crossing_offset(lines, "fast_hot_low")


def fake_nominal(offsets_ps):
    def nominal(runs):
        assert runs.corner["name"] == "fast_hot_low" and runs.workers == 2
        records = [{"kind": kind, "trim": 4, "vtune": vtune, "seed": None, "band": 12, "n": 21.5, "step": "full",
                    "charge_c": 0.2e-15, "slope": -20e-6, "offset_s": value * 1e-12}
                   for kind, vtune, value in zip(("low", "lock", "high"), (0.26, 0.31, 0.36), offsets_ps)]
        chosen = offsetbench.largest(records, 1)[0]
        return {"lines": ["one line of the corner"], "worst": chosen, "counted": records, "nominal": chosen,
                "preset": {"band": 12, "trim": 4, "vtune": 0.31, "offset_s": records[1]["offset_s"]}}
    return nominal


@pytest.mark.parametrize("offsets_ps, signed", [((3.0, -21.5, 12.0), -21.5), ((12.0, 3.0, -9.5), 12.0)])
def test_the_offset_bench_runs_the_nominal_points_at_a_crossing(monkeypatch, tmp_path, capsys, offsets_ps, signed):
    def no_seeds(*arguments):
        raise AssertionError("no seeds run at a crossing")

    monkeypatch.setattr(offsetbench, "nominal", fake_nominal(offsets_ps))
    monkeypatch.setattr(offsetbench, "seeded", no_seeds)
    assert crossings.main(["--crossing", "fast_hot_low", "--bench", "offset", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["static_offset_fast_hot_low_ps"]) == pytest.approx(abs(signed))
    assert float(figures["static_offset_signed_fast_hot_low_ps"]) == pytest.approx(signed)
    assert float(figures["preset_static_offset_fast_hot_low_ps"]) == pytest.approx(offsets_ps[1])
    assert "static_offset_seed" not in figures and "cpu_s" in figures
    assert "# fast_hot_low: one line of the corner" in lines
    assert f"# crossing fast_hot_low: static offset {signed:+.2f} ps on the nominal devices, no seeds" in lines
    header = (tmp_path / "fast_hot_low" / "offset" / "header.spice").read_text()
    assert "7nm_FF.pm" in header and ".temp 125" in header and ".param vdd=0.665" in header


def test_a_failed_offset_run_fails_the_command(monkeypatch, tmp_path, capsys):
    def failed(runs):
        raise spice.SimulationError("refspur run zero_t04_v3100: reached is 0")

    monkeypatch.setattr(offsetbench, "nominal", failed)
    assert crossings.main(["--crossing", "fast_hot_low", "--bench", "offset", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "reached is 0" in captured.err and "static_offset" not in captured.out


@pytest.mark.parametrize("name", ["tt", "ss", "nocorner"])
def test_the_offset_bench_refuses_a_name_that_is_no_crossing(tmp_path, name):
    with pytest.raises(ValueError):
        crossings.offset(name, tmp_path)
    with pytest.raises(SystemExit):
        crossings.main(["--crossing", name, "--bench", "offset", "--folder", str(tmp_path)])


def test_the_blocks_bench_stays_the_default(monkeypatch, tmp_path, capsys):
    seen = []
    monkeypatch.setattr(crossings.bench, "blocks", lambda corner, command: seen.append(
        (corner["name"], open(corner["netlist"]).read(), command)) or ({"run": "a run"}, "parameters"))
    monkeypatch.setattr(crossings.fit, "write", lambda *arguments: seen.append(arguments[1].name))
    monkeypatch.setattr(offsetbench, "measure", lambda *arguments: pytest.fail("the offset bench ran"))
    assert crossings.main(["--crossing", "ss_small_passives", "--folder", str(tmp_path)]) == 0
    (name, cells, command), fitted = seen
    assert name == "ss_small_passives" and "cells/mmd.sp" in cells
    assert command == "python3 -m stofrac.benches.crossings --crossing ss_small_passives"
    assert fitted == "fitted_ss_small_passives.json"


def test_cold_low_supply_crossings_of_every_process():
    for name, process, scale in (("slow_cold", "SS", "1.2"), ("typical_cold_low", "TT", "1"),
                                 ("fast_cold_low", "FF", "0.8")):
        assert name in crossings.CROSSINGS
        process_name, vdd, temp, passives = crossings.ringsweep.CORNERS[name]
        assert (process_name, vdd, temp, f"{passives:g}") == (process, 0.665, -40, scale)
