import numpy as np
import pytest

from stofrac.reference import mash, tones

BIN = 1.0 / tones.SEGMENT


@pytest.fixture(scope="module")
def results():
    return tones.compare()


def tone_frequencies(result):
    return [round(frequency / BIN) * BIN for frequency, _, _ in result["tones"]]


def near(frequencies, target):
    return any(abs(frequency - target) <= BIN for frequency in frequencies)


def test_welch_layout():
    assert tones.SAMPLES == 278528
    frequency, psd = tones.welch(np.zeros(tones.SAMPLES))
    assert psd.size == tones.SEGMENT // 2 + 1
    assert frequency[-1] == 0.5


def test_dither_definition():
    dither = tones.last_stage_dither()
    assert dither.dtype == np.int64 and dither.size == tones.SAMPLES
    assert np.array_equal(dither, tones.last_stage_dither())
    assert tones.DITHER_RMS == pytest.approx(0.05**0.5 * 2**20)
    assert dither.var() / mash.MODULUS**2 == pytest.approx(0.05, rel=0.01)
    assert abs(dither.mean()) < 4 * tones.DITHER_RMS / tones.SAMPLES**0.5


def test_dithered_reference_without_dither_is_the_modulator():
    n = 20000
    y = tones.mash_last_stage_dithered(0x12345, np.zeros(n, dtype=np.int64))
    assert np.array_equal(y, mash.mash_free(0x12345, 0, n))


def test_dithered_reference_keeps_single_bit_carry():
    y = tones.sequences()["last-stage dither"]
    assert y.min() >= mash.Y_MIN and y.max() <= mash.Y_MAX
    assert y.astype(np.int64).sum() == pytest.approx(0.5 * y.size, abs=4)


def test_last_stage_dither_tone_at_quarter(results):
    assert near(tone_frequencies(results["last-stage dither"]), 0.25)


def test_last_stage_dither_also_has_a_line_at_nyquist(results):
    # The comparison paper reports only the line at 0.25.  This model also
    # leaves one at 0.5, 4.9 dB lower in PSD and 3.9 dB above the criterion.
    dithered = results["last-stage dither"]
    assert sorted(tone_frequencies(dithered)) == [0.25, 0.5]
    rise = {round(frequency / BIN) * BIN: above for frequency, above, _ in dithered["tones"]}
    assert rise[0.25] > rise[0.5] > tones.TONE_DB


def dithered_tones(dither):
    y = tones.mash_last_stage_dithered(tones.INPUT, dither)
    return [round(frequency / BIN) * BIN for frequency, _, _ in tones.find_tones(*tones.welch(y))]


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_dither_lines_hold_for_other_seeds(seed):
    assert dithered_tones(tones.last_stage_dither(seed=seed)) == [0.25, 0.5]


def test_uniform_dither_of_the_same_variance_gives_the_same_lines():
    half_width = (3 * tones.DITHER_VARIANCE) ** 0.5 * mash.MODULUS
    rng = np.random.default_rng(tones.DITHER_SEED)
    dither = np.rint(rng.uniform(-half_width, half_width, tones.SAMPLES)).astype(np.int64)
    assert dithered_tones(dither) == [0.25, 0.5]


def test_dither_read_as_rms_leaves_no_line():
    rng = np.random.default_rng(tones.DITHER_SEED)
    dither = np.rint(rng.normal(0.0, 0.05 * mash.MODULUS, tones.SAMPLES)).astype(np.int64)
    assert dithered_tones(dither) == []


def test_wrapping_carry_leaves_no_line():
    y = np.zeros(tones.SAMPLES, dtype=np.int64)
    mash._mash_core(np.int64(tones.INPUT), np.int64(0), tones.last_stage_dither(), y)
    assert y.min() < mash.Y_MIN and y.max() > mash.Y_MAX
    assert tones.find_tones(*tones.welch(y)) == []


def test_one_lsb_dither_changes_nothing():
    one_lsb = np.random.default_rng(tones.DITHER_SEED).integers(0, 2, tones.SAMPLES)
    assert np.array_equal(mash.mash_free(tones.INPUT, 0, tones.SAMPLES, one_lsb),
                          mash.mash_free(tones.INPUT, 0, tones.SAMPLES))


def test_no_seed_tones(results):
    assert sorted(tone_frequencies(results["no seed"])) == [0.25, 0.5]
    assert list(tones.sequences(8)["no seed"]) == [0, 2, -1, 1, 0, 2, -1, 1]


def test_odd_seed_has_no_tone(results):
    odd = results["odd seed"]
    assert odd["tones"] == []
    assert odd["max_rise_db"] < tones.TONE_DB


def white_with_tone(rise_db):
    # a bin-centred sine whose Hann peak density sits rise_db above the white floor
    rng = np.random.default_rng(7)
    sigma = 1.0
    amplitude = np.sqrt(10 ** (rise_db / 10) * 2 * sigma**2 * 1.5 * 2 / tones.SEGMENT)
    k = np.arange(tones.SAMPLES)
    frequency = 3277 * BIN
    return frequency, rng.normal(0, sigma, tones.SAMPLES) + amplitude * np.sin(2 * np.pi * frequency * k)


def test_detector_finds_a_tone_above_threshold():
    frequency, x = white_with_tone(15.0)
    found = tones.find_tones(*tones.welch(x))
    assert len(found) == 1
    assert abs(found[0][0] - frequency) < BIN / 2
    assert 14.0 < found[0][1] < 16.5


def test_detector_ignores_a_tone_below_threshold():
    _, x = white_with_tone(5.0)
    assert tones.find_tones(*tones.welch(x)) == []


def test_detector_quiet_on_white_noise():
    x = np.random.default_rng(3).normal(0, 1, tones.SAMPLES)
    assert tones.find_tones(*tones.welch(x)) == []


def test_bad_input_fails():
    with pytest.raises(ValueError):
        tones.welch(np.zeros(tones.SAMPLES - 1))
    x = np.zeros(tones.SAMPLES)
    x[10] = np.nan
    with pytest.raises(ValueError):
        tones.welch(x)
    with pytest.raises(ValueError):
        tones.rise_db(np.full(1000, np.nan))


def test_plot(results, tmp_path):
    path = tmp_path / "tones.png"
    tones.plot(results, path)
    assert 0 < path.stat().st_size < 150_000
