import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from stofrac.models import fit, model

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tt():
    return model.nominal("tt")


@pytest.fixture()
def measured(tt):
    m = fit.measurements_from(tt)
    m["lock_points"] = [lock_point(tt, 7, 0.3301), lock_point(tt, 12, 0.2905)]
    return m


def lock_point(p, band, vtune, step=5e-3):
    return {"band": band, "vtune_v": vtune, "vtune_low_v": vtune - step, "vtune_high_v": vtune + step,
            "frequency_low_hz": model.ring_frequency(p, band, vtune - step),
            "frequency_high_hz": model.ring_frequency(p, band, vtune + step)}


def test_fit_returns_the_curves_it_was_given(tt, measured):
    p = fit.from_measurements(measured)
    assert p.bands() == list(range(16))
    for band in (0, 7, 15):
        for vtune in (0.2, 0.31, 0.45):
            assert model.ring_frequency(p, band, vtune) == pytest.approx(model.ring_frequency(tt, band, vtune),
                                                                         rel=1e-9)
        assert model.ring_gain(p, band, 0.33) == pytest.approx(model.ring_gain(tt, band, 0.33), rel=1e-6)
    assert model.pump_current(p, 9) == pytest.approx(model.pump_current(tt, 9))
    assert p.tap_source_ohm == tt.tap_source_ohm and p.precharge_ohm == tt.precharge_ohm
    assert "benches/ring.sp" in p.source("ring_coefficients")


def test_fit_carries_the_measured_lock_gains(tt, measured):
    p = fit.from_measurements(measured)
    assert [(band, vtune) for band, vtune, _ in p.ring_lock_gains] == [(7, 0.3301), (12, 0.2905)]
    expected = (model.ring_frequency(tt, 7, 0.3351) - model.ring_frequency(tt, 7, 0.3251)) / 0.01
    assert p.ring_lock_gains[0][2] == pytest.approx(expected, rel=1e-9)
    assert p.ring_lock_gains[0][2] < 0
    assert model.loop_ring_gain(p, 7, 0.3305) == (p.ring_lock_gains[0][2], "schematic")
    assert model.loop_ring_gain(p, 7, 0.3315)[1] == "interpolant"
    del measured["lock_points"]
    assert fit.from_measurements(measured).ring_lock_gains == []


def test_fit_keeps_source_and_sink_apart(measured):
    measured["pump"]["sink_a"] = [value * 0.95 for value in measured["pump"]["sink_a"]]
    p = fit.from_measurements(measured)
    source, sink = model.pump_current(p, 4)
    assert sink == pytest.approx(0.95 * source)


def test_fit_accepts_the_loop_bench_subset(tt):
    subset = fit.measurements_from(tt, bands=[7], codes=[6])
    p = fit.from_measurements(subset)
    assert p.bands() == [7]
    assert model.pump_current(p, 6) == pytest.approx(model.pump_current(tt, 6))
    with pytest.raises(ValueError):
        model.pump_current(p, 5)
    with pytest.raises(ValueError):
        model.ring_frequency(p, 8, 0.3)
    subset["ring"]["frequency_hz"] = {"7": subset["ring"]["frequency_hz"][7]}
    assert fit.from_measurements(subset).bands() == [7]


def test_window_shape_is_taken_against_v_m(measured):
    measured["pump_window"]["source_a"] = [30e-6, 37e-6, 40e-6]
    p = fit.from_measurements(measured)
    assert model.window_ratios(p, p.v_m)[0] == pytest.approx(1.0)
    assert model.window_ratios(p, 0.2)[0] == pytest.approx(30 / 37)


def drop(path):
    def change(m):
        *parents, last = path
        for key in parents:
            m = m[key]
        del m[last]
    return change


def setter(path, value):
    def change(m):
        *parents, last = path
        for key in parents:
            m = m[key]
        m[last] = value
    return change


GARBLED = {
    "missing corner": drop(["corner"]),
    "missing ring": drop(["ring"]),
    "missing pump sink": drop(["pump", "sink_a"]),
    "missing tap resistance": drop(["taps", "source_ohm"]),
    "missing detector": drop(["detector"]),
    "missing latency": drop(["divider", "latency_s"]),
    "missing filter c1": drop(["filter", "c1"]),
    "missing window": drop(["pump_window"]),
    "short ring row": lambda m: m["ring"]["frequency_hz"][3].pop(),
    "fifteen bands": lambda m: m["ring"]["frequency_hz"].pop(),
    "short pump": lambda m: m["pump"]["source_a"].pop(),
    "nan in ring": lambda m: m["ring"]["frequency_hz"][5].__setitem__(2, math.nan),
    "nan tap": setter(["taps", "v_m"], math.nan),
    "infinite r1": setter(["filter", "r1"], math.inf),
    "ring rising with vtune": lambda m: m["ring"]["frequency_hz"].__setitem__(
        4, list(reversed(m["ring"]["frequency_hz"][4]))),
    "ring rising with band": lambda m: m["ring"]["frequency_hz"].__setitem__(
        9, [value * 1.2 for value in m["ring"]["frequency_hz"][8]]),
    "negative sink": lambda m: m["pump"]["sink_a"].__setitem__(0, -1e-6),
    "pump falling with code": lambda m: m["pump"]["source_a"].__setitem__(3, 1e-6),
    "taps out of order": setter(["taps", "v_a"], 0.40),
    "window short of 0.45": lambda m: m["ring"].__setitem__("vtune_v", [0.2, 0.25, 0.3, 0.35, 0.4, 0.44]),
    "text for a number": setter(["vdd"], "0.7"),
    "negative reset pulse": setter(["detector", "reset_pulse_s"], -40e-12),
    "band out of range": lambda m: m["ring"].__setitem__("frequency_hz", {"16": m["ring"]["frequency_hz"][7]}),
    "no band": lambda m: m["ring"].__setitem__("frequency_hz", [None] * 16),
    "lock points not a list": setter(["lock_points"], {"band": 7}),
    "lock point without its band": drop(["lock_points", 0, "band"]),
    "lock point in band 16": setter(["lock_points", 0, "band"], 16),
    "lock point band as text": setter(["lock_points", 0, "band"], "7"),
    "lock point without a frequency": drop(["lock_points", 1, "frequency_high_hz"]),
    "lock point pair swapped": lambda m: m["lock_points"][0].update(
        frequency_low_hz=m["lock_points"][0]["frequency_high_hz"],
        frequency_high_hz=m["lock_points"][0]["frequency_low_hz"]),
    "lock point nan": setter(["lock_points", 1, "frequency_low_hz"], math.nan),
    "lock point in an absent band": lambda m: m["ring"]["frequency_hz"].__setitem__(12, None),
}


@pytest.mark.parametrize("name", GARBLED)
def test_fit_refuses_garbled_measurements(measured, name):
    broken = copy.deepcopy(measured)
    GARBLED[name](broken)
    with pytest.raises(ValueError):
        fit.from_measurements(broken)


def test_fit_refuses_what_is_not_a_mapping():
    with pytest.raises(ValueError):
        fit.from_measurements([1, 2, 3])


def test_export_round_trip(tmp_path, measured):
    measured["run"] = "blocks bench at tt"
    source = tmp_path / "measurements.json"
    source.write_text(json.dumps(measured))
    out = tmp_path / "fitted_tt.json"
    p = fit.export(source, out)
    document = json.loads(out.read_text())
    assert document["generator"] == "python3 -m stofrac.models.fit"
    assert "blocks bench at tt" in document["run"]
    assert document["trim_k"] == model.TRIM_K
    again = fit.read(out)
    assert model.ring_frequency(again, 3, 0.3) == pytest.approx(model.ring_frequency(p, 3, 0.3), rel=1e-12)
    assert again.precharge_ohm == p.precharge_ohm
    assert again.ring_lock_gains == p.ring_lock_gains and len(again.ring_lock_gains) == 2


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameters_are_fits_of_their_corner(corner, tmp_path):
    document = json.loads((CASES / f"fitted_{corner}.json").read_text())
    # these files were fitted before the package took its layers, under the fit's earlier module name
    assert document["generator"] in ("python3 -m stofrac.models.fit", "python3 -m stofrac.fit")
    assert document["note"] == f"parameters fitted to the blocks bench at {corner}"
    assert f"blocks --corner {corner}" in document["run"]
    assert document["trim_k"] == model.TRIM_K
    p = fit.read(CASES / f"fitted_{corner}.json")
    assert p.corner == corner
    assert len(p.ring_coefficients) == 16 and len(p.pump_sink_a) == 16

    # the file reads back to the same parameters
    fit.write(p, tmp_path / "again.json", "test", "none", "round trip")
    q = fit.read(tmp_path / "again.json")
    assert np.allclose(p.ring_coefficients, q.ring_coefficients, rtol=1e-12)
    assert np.allclose(p.pump_sink_a, q.pump_sink_a, rtol=1e-12)
    assert p.v_m == q.v_m and p.r1 == q.r1


def test_pulse_charge_is_taken_less_the_currents_mismatch_over_the_reset_pulse():
    p = model.nominal("tt")
    m = fit.measurements_from(p)
    assert fit.from_measurements(m).pulse_charge_c == 0.0
    source, sink = model.pump_current(p, 3)
    m["pulse_charge"] = {"charge_c": 0.5e-15, "code": 3, "vtune_v": p.v_m}
    fitted = fit.from_measurements(m)
    assert fitted.pulse_charge_c == pytest.approx(0.5e-15 - (source - sink) * p.reset_pulse_s, rel=1e-9)
    assert "refspur" in fitted.source("pulse_charge_c")


def test_a_garbled_pulse_charge_fails():
    p = model.nominal("tt")
    for bad in ({"charge_c": "0.5f", "code": 3, "vtune_v": 0.3}, {"charge_c": 1e-15, "code": 3.5, "vtune_v": 0.3},
                {"charge_c": 1e-15, "code": 3}, {"charge_c": 1e-9, "code": 3, "vtune_v": 0.3}):
        m = fit.measurements_from(p)
        m["pulse_charge"] = bad
        with pytest.raises(ValueError):
            fit.from_measurements(m)
