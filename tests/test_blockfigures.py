import numpy as np
import pytest

from stofrac.measurements import blockfigures

VTUNE = [0.20, 0.2625, 0.325, 0.3875, 0.45]


def linear_bands(centres, half_spans):
    """Bands falling linearly over the window, each from centre + half span at 0.20 V to centre - half span at 0.45 V."""
    slope = (np.asarray(VTUNE) - 0.325) / 0.125
    return np.asarray(centres)[:, None] - np.asarray(half_spans)[:, None] * slope[None, :]


def evenly_spaced(step=0.4e9, half_span=0.24e9):
    centres = 7.5e9 - step * np.arange(16)
    return centres, np.full(16, half_span)


def test_range_of_a_known_table():
    table = linear_bands(*evenly_spaced())
    assert blockfigures.range_high(VTUNE, table) == pytest.approx(7.74e9)
    assert blockfigures.range_low(VTUNE, table) == pytest.approx(7.5e9 - 15 * 0.4e9 - 0.24e9)


def test_overlap_of_even_bands():
    # each band spans 1.2 steps, so neighbours overlap by 20 % of a step
    share, pair = blockfigures.band_overlap(VTUNE, linear_bands(*evenly_spaced()))
    assert share == pytest.approx(20.0)
    shares = blockfigures.band_overlaps(VTUNE, linear_bands(*evenly_spaced(half_span=0.3e9)))
    assert shares == pytest.approx(np.full(15, 50.0))


@pytest.mark.parametrize("narrow", [0, 14])
def test_the_smallest_overlap_is_found_in_either_order(narrow):
    centres, half_spans = evenly_spaced(half_span=0.3e9)
    half_spans[narrow] = 0.2e9
    half_spans[narrow + 1] = 0.22e9
    share, pair = blockfigures.band_overlap(VTUNE, linear_bands(centres, half_spans))
    assert pair == narrow
    # (0.2 + 0.22 - 0.4) / 0.4 of a step
    assert share == pytest.approx(5.0)


def test_a_gap_gives_a_negative_overlap():
    share, _ = blockfigures.band_overlap(VTUNE, linear_bands(*evenly_spaced(half_span=0.1e9)))
    assert share == pytest.approx(-50.0)


def test_a_band_rising_with_vtune_fails():
    table = linear_bands(*evenly_spaced())
    table[3] = table[3][::-1]
    with pytest.raises(ValueError, match="vtune"):
        blockfigures.range_low(VTUNE, table)


def test_a_band_faster_than_the_one_before_fails():
    centres, half_spans = evenly_spaced()
    centres[[5, 6]] = centres[[6, 5]]
    with pytest.raises(ValueError, match="slower"):
        blockfigures.band_overlap(VTUNE, linear_bands(centres, half_spans))


@pytest.mark.parametrize("vtune, rows", [
    (VTUNE[:-1], 16),           # stops short of the window's top
    (VTUNE[1:], 16),            # starts above its bottom
    (VTUNE, 15),                # a band missing
    (VTUNE[:1], 16),            # one point
])
def test_a_short_table_fails(vtune, rows):
    table = linear_bands(*evenly_spaced())[:rows, :len(vtune)]
    with pytest.raises(ValueError):
        blockfigures.range_high(vtune, table)


def test_garbled_values_fail():
    table = linear_bands(*evenly_spaced())
    table[2, 2] = np.nan
    with pytest.raises(ValueError):
        blockfigures.range_high(VTUNE, table)
    with pytest.raises(ValueError):
        blockfigures.range_high(VTUNE, [["x"] * 5] * 16)
    with pytest.raises(ValueError):
        blockfigures.range_high([0.20, 0.35, 0.30, 0.40, 0.45], linear_bands(*evenly_spaced()))
