import json
import math
from pathlib import Path

import numpy as np
import pytest

from stofrac.reference import mash
from stofrac.models import eventloop, fracspur, model

CASES = Path(__file__).parent / "cases"
REFERENCE_HZ = 250e6
SAMPLES = 2**16
STEP_HZ = REFERENCE_HZ / SAMPLES


@pytest.fixture(scope="module")
def tt():
    p, _ = fracspur.read_fit(CASES / "fitted_tt.json")
    return p


def shaped_noise(seed, rms=1e-3):
    """Gaussian noise through (1 - z^-1)^2, the shape of a modulator's phase, at the given rms (rad)."""
    white = np.random.default_rng(seed).normal(size=SAMPLES + 2)
    shaped = white[2:] - 2 * white[1:-1] + white[:-2]
    return rms * shaped / shaped.std()


def tone(dbc, bin_number):
    beta = 2 * 10 ** (dbc / 20)
    return beta * np.cos(2 * math.pi * bin_number * np.arange(SAMPLES) / SAMPLES + 0.3)


# known lines

@pytest.mark.parametrize("bin_number", [40.0, 40.5, 1000.25, 20000.0])
def test_tone_comes_back_at_its_level(bin_number):
    record = shaped_noise(1) + tone(-50.0, bin_number)
    lines, _ = fracspur.find_lines(record, REFERENCE_HZ)
    assert len(lines) == 1
    frequency, level, _ = lines[0]
    assert level == pytest.approx(-50.0, abs=0.3)
    assert abs(frequency - bin_number * STEP_HZ) <= STEP_HZ


def test_twice_the_amplitude_reads_6_db_more():
    weak = fracspur.find_lines(shaped_noise(2) + tone(-60.0, 300.5), REFERENCE_HZ)[0][0][1]
    strong = fracspur.find_lines(shaped_noise(2) + 2 * tone(-60.0, 300.5), REFERENCE_HZ)[0][0][1]
    assert strong - weak == pytest.approx(20 * math.log10(2), abs=0.2)


def test_lines_come_largest_first():
    for first, second in ((-50.0, -60.0), (-60.0, -50.0)):
        record = shaped_noise(3) + tone(first, 500) + tone(second, 9000)
        lines, _ = fracspur.find_lines(record, REFERENCE_HZ)
        assert [line[1] for line in lines] == pytest.approx([-50.0, -60.0], abs=0.3)
        assert lines[0][0] == pytest.approx((500 if first > second else 9000) * STEP_HZ)


def test_near_integer_line_above_10_khz_is_seen():
    lines, _ = fracspur.find_lines(shaped_noise(4, 1e-5) + tone(-80.0, 4), REFERENCE_HZ)
    assert lines[0][0] == pytest.approx(4 * STEP_HZ)
    assert lines[0][1] == pytest.approx(-80.0, abs=0.3)


# floor rule

@pytest.mark.parametrize("frac", [0x00040, 0xfffc0, 0x80020, 0x12345, 0xcf703])
def test_modulator_shaped_noise_is_no_spur(frac):
    y = mash.mash_free(frac, 1, SAMPLES + 4096).astype(float)
    phase = 2 * math.pi * np.cumsum(y - frac / mash.MODULUS)[4096:]
    lines, bound = fracspur.find_lines(phase, REFERENCE_HZ)
    assert lines == []
    assert bound > -40.0


@pytest.mark.parametrize("seed", range(10, 20))
def test_gaussian_shaped_noise_is_no_spur(seed):
    lines, _ = fracspur.find_lines(shaped_noise(seed), REFERENCE_HZ)
    assert lines == []


def test_bound_covers_a_line_under_the_floor():
    record = shaped_noise(5, 0.3) + tone(-75.0, 20000)
    lines, bound = fracspur.find_lines(record, REFERENCE_HZ)
    assert lines == []
    assert bound >= -75.0


@pytest.mark.parametrize("record", [np.zeros(100), np.full(SAMPLES, np.nan), np.zeros((2, SAMPLES)), "phase"])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        fracspur.find_lines(record, REFERENCE_HZ)


# density and jitter

def test_density_sums_to_the_tone_power():
    beta = 0.01
    offset, density = fracspur.phase_psd(beta * np.sin(2 * math.pi * 123.4 * np.arange(SAMPLES) / SAMPLES),
                                         REFERENCE_HZ)
    assert offset[0] >= 10e3 and offset[-1] == pytest.approx(REFERENCE_HZ / 2)
    assert np.sum(density) * STEP_HZ == pytest.approx(beta**2 / 2, rel=0.01)


def test_jitter_of_a_flat_density():
    offset = np.arange(1, 40000) * STEP_HZ
    density = np.full(offset.size, 1e-12)
    inside = (offset >= 10e3) & (offset <= 100e6)
    expected = math.sqrt(1e-12 * STEP_HZ * inside.sum()) / (2 * math.pi * 5e9)
    assert fracspur.integrated_jitter_s(offset, density, 5e9) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        fracspur.integrated_jitter_s(offset, -density, 5e9)
    with pytest.raises(ValueError):
        fracspur.integrated_jitter_s(offset[::-1], density, 5e9)


# words

def test_words():
    words = fracspur.words()
    values = [word for _, word in words]
    assert len(values) == 64 and len(set(values)) == 64
    assert all(0 < word < mash.MODULUS for word in values)
    assert 0x80000 in values
    for k in range(1, 17):
        assert k * 2**6 in values and mash.MODULUS - k * 2**6 in values
    assert [sum(1 for name, _ in words if name == group) for group in fracspur.GROUPS] == [16] * 4
    assert fracspur.words() == words


# output phase

def test_phase_rises_when_the_ring_runs_fast(tt):
    # a pump of a femtoampere and no charge at coincident edges leave the ring free at its start voltage
    p = tt.replace(pump_source_a=np.full(16, 1e-15), pump_sink_a=np.full(16, 1e-15), pulse_charge_c=0.0)
    band = 7
    n = 21.25
    vtune = model.lock_vtune(p, band, n * 1.001)
    frequency = model.ring_frequency(p, band, vtune)
    trace = eventloop.run(p, 21, 0x40000, True, 1, band, 0, vtune, 0.0, 40)
    phase = fracspur.ring_phase(trace, n)
    slope = np.polyfit(np.arange(40), phase, 1)[0]
    assert slope == pytest.approx(2 * math.pi * (frequency / REFERENCE_HZ - n), rel=0.01)
    assert slope > 0

    # the same phase from the detector's error less the modulator's accumulated quantization
    ratios = eventloop.division_ratios(21, 0x40000, True, 1, 64)
    sums = np.concatenate(([0.0], np.cumsum(ratios)))[np.cumsum(trace.divisions) - 1]
    detector = 2 * math.pi * (sums - n * np.arange(40) - n * REFERENCE_HZ * (trace.phase_error_s
                                                                            - p.divider_latency_s))
    assert np.max(np.abs(detector - phase)) < 0.02
    assert trace.phase_error_s[-1] < trace.phase_error_s[1] < 0


def test_locked_line_agrees_with_the_detector_form(tt):
    n_int, frac = 21, mash.MODULUS - 3 * 64
    loop = fracspur._trimmed(tt, n_int, frac)
    total = fracspur.SETTLE_CYCLES + SAMPLES
    trace = eventloop.run(tt, n_int, frac, True, 1, loop["band"], loop["trim"], loop["vtune"], 0.0, total)
    n = n_int + frac / mash.MODULUS
    ratios = eventloop.division_ratios(n_int, frac, True, 1, total + 16)
    sums = np.concatenate(([0.0], np.cumsum(ratios)))[np.cumsum(trace.divisions) - 1]
    detector = 2 * math.pi * (sums - n * np.arange(total) - n * tt.reference_hz * trace.phase_error_s)
    first = fracspur.SETTLE_CYCLES
    ring, _ = fracspur.find_lines(fracspur.ring_phase(trace, n)[first:], tt.reference_hz)
    other, _ = fracspur.find_lines(detector[first:], tt.reference_hz)
    assert ring[0][0] == pytest.approx(3 * 4 * STEP_HZ, abs=STEP_HZ)
    assert other[0][0] == pytest.approx(ring[0][0], abs=STEP_HZ)
    assert other[0][1] == pytest.approx(ring[0][1], abs=1.0)


def test_compiled_and_plain_steps_agree(tt):
    compiled, _ = fracspur.locked_phase(tt, 21, 0xfff40, cycles=1024, settle=64)
    plain, _ = fracspur.locked_phase(tt, 21, 0xfff40, cycles=1024, settle=64, plain=True)
    assert np.max(np.abs(compiled - plain)) < 1e-9


def test_a_slipped_cycle_fails(tt, monkeypatch):
    run = eventloop.run

    def slipped(*args, **kwargs):
        trace = run(*args, **kwargs)
        trace.divisions[-10] = 2
        return trace

    monkeypatch.setattr(fracspur.eventloop, "run", slipped)
    with pytest.raises(ValueError, match="not locked"):
        fracspur.locked_phase(tt, 21, 0x80000, cycles=1024, settle=64)


# worst over words

def record(group, frac, spur, bound):
    return {"group": group, "frac": frac, "spur_dbc": spur, "spur_hz": None if spur is None else 1e4,
            "bound_dbc": bound}


def test_largest_in_both_orders():
    records = [record("near 0", 1, -70.0, -55.0), record("near 1", 2, -60.0, -56.0), record("drawn", 3, None, -50.0)]
    for order in (records, records[::-1]):
        worst, is_line = fracspur.largest(order)
        assert worst["frac"] == 2 and is_line
    bounds = [record("drawn", 4, None, -52.0), record("drawn", 5, None, -51.0)]
    for order in (bounds, bounds[::-1]):
        worst, is_line = fracspur.largest(order)
        assert worst["frac"] == 5 and not is_line
    with pytest.raises(ValueError):
        fracspur.largest([])


# fits

def test_committed_fit_reads_with_its_run():
    p, run = fracspur.read_fit(CASES / "fitted_ss.json")
    assert p.corner == "ss" and "blocks --corner ss" in run


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(ValueError):
        fracspur.read_fit(tmp_path / "absent.json")
    (tmp_path / "text.json").write_text("{not json")
    with pytest.raises(ValueError):
        fracspur.read_fit(tmp_path / "text.json")
    document = json.loads((CASES / "fitted_tt.json").read_text())
    without = dict(document)
    del without["run"]
    (tmp_path / "norun.json").write_text(json.dumps(without))
    with pytest.raises(ValueError):
        fracspur.read_fit(tmp_path / "norun.json")
    document["parameters"]["ring_frequency_hz"]["value"][3][2] = "fast"
    (tmp_path / "garbled.json").write_text(json.dumps(document))
    with pytest.raises(ValueError):
        fracspur.read_fit(tmp_path / "garbled.json")
    del document["parameters"]["pump_sink_a"]
    (tmp_path / "short.json").write_text(json.dumps(document))
    with pytest.raises(ValueError):
        fracspur.read_fit(tmp_path / "short.json")
