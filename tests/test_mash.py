import numpy as np
import pytest

from stofrac.reference import mash


def test_hand_worked_half():
    assert mash.y_sequence(0x80000, 1, 8).tolist() == [0, 0, 2, -1, 1, 0, 2, -1]
    assert mash.p_sequence(21, 0x80000, 1, 8).tolist() == [5, 5, 5, 7, 4, 6, 5, 7]


def test_hand_worked_near_one():
    assert mash.y_sequence(0xFFFFF, 1, 5).tolist() == [0, 1, 0, 3, 0]
    assert mash.p_sequence(19, 0xFFFFF, 1, 5).tolist() == [5, 3, 4, 3, 6]


def test_seed_bit_zero_is_held():
    assert np.array_equal(mash.y_sequence(0x12345, 2, 5000), mash.y_sequence(0x12345, 3, 5000))
    assert not np.array_equal(mash.y_sequence(0x12345, 3, 5000), mash.y_sequence(0x12345, 5, 5000))


def test_integer_mode():
    assert not mash.y_sequence(0x80000, 1, 1000, frac_en=False).any()
    p = mash.p_sequence(23, 0x80000, 1, 1000, frac_en=False)
    assert p[0] == mash.P_RESET
    assert np.all(p[1:] == 7)


@pytest.mark.parametrize("frac", [0x00010, 0x12345, 0x80000, 0xC0DE1, 0xFFFF0])
def test_mean_is_fraction(frac):
    n = 1 << 20
    y = mash.y_sequence(frac, 1, n)
    assert abs(y.mean() - frac / mash.MODULUS) < 8 / n


def test_output_range():
    y = mash.y_sequence(0x12345, 1, 1 << 20)
    assert y.min() == -3 and y.max() == 4
    assert np.unique(y).size == 8
    for n_int in range(19, 24):
        p = mash.p_sequence(n_int, 0xFFFF0, 1, 100000)
        assert p.min() >= 0 and p.max() <= 11


def test_clamp():
    y = mash.y_sequence(0xC0000, 1, 100000)
    p = mash.p_sequence(24, 0xC0000, 1, 100000)
    assert (y == 4).any()
    assert p.max() == 11
    assert np.array_equal(p[1:], np.minimum(24 + y[:-1] - 16, 11))
    assert mash.modulus(16, [-3, -1, 0, 4]).tolist() == [0, 0, 0, 4]


def test_latency():
    y = mash.y_sequence(0x5A5A5, 0x2F0C5, 1000)
    p = mash.p_sequence(21, 0x5A5A5, 0x2F0C5, 1000)
    assert np.array_equal(p[1:], 21 + y[:-1] - 16)


def test_third_stage_dither_path():
    # A one-LSB dither on every clock overflows the third stage once in 2^20 clocks.
    n = mash.MODULUS + 4
    y = mash.mash_free(0, 0, n, np.ones(n, dtype=np.int64))
    nonzero = np.flatnonzero(y)
    assert nonzero.tolist() == [mash.MODULUS - 1, mash.MODULUS, mash.MODULUS + 1]
    assert y[nonzero].tolist() == [1, -2, 1]


def test_bad_words():
    with pytest.raises(ValueError):
        mash.y_sequence(1 << 20, 1, 10)
    with pytest.raises(ValueError):
        mash.y_sequence(0x80000, -1, 10)
    with pytest.raises(ValueError):
        mash.mash_free(0x80000, 1, 10, np.ones(9))
    with pytest.raises(ValueError):
        mash.mash_free(0x80000, 1, 3, [0, 2, 0])
