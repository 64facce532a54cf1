import numpy as np
from numba import njit

WIDTH = 20
MODULUS = 1 << WIDTH
MASK = MODULUS - 1
Y_MIN = -3
Y_MAX = 4
P_MIN = 0
P_MAX = 11
P_RESET = 5
N_INT_MIN = 19
N_INT_MAX = 24


@njit(cache=False)
def _mash_core(frac, initial, dither, y):
    acc1 = initial
    acc2 = 0
    acc3 = 0
    c2_d = 0
    c3_d = 0
    c3_dd = 0
    use_dither = dither.shape[0] > 0

    for k in range(y.shape[0]):
        s1 = acc1 + frac
        c1 = s1 >> WIDTH
        acc1 = s1 & MASK

        s2 = acc2 + acc1
        c2 = s2 >> WIDTH
        acc2 = s2 & MASK

        s3 = acc3 + acc2
        if use_dither:
            s3 += dither[k]
        c3 = s3 >> WIDTH
        acc3 = s3 & MASK

        y[k] = c1 + c2 - c2_d + c3 - 2 * c3_d + c3_dd
        c2_d = c2
        c3_dd = c3_d
        c3_d = c3


def _word(value, name):
    value = int(value)
    if not 0 <= value <= MASK:
        raise ValueError(f"{name} {value:#x} is outside 20 bits")
    return value


def _count(n):
    n = int(n)
    if n < 0:
        raise ValueError("negative sample count")
    return n


def mash_free(frac, initial, n, dither=None):
    """Run the modulator from acc1 = initial (acc2 = acc3 = 0), one output a
    clock and no start-up period.  initial is used as given (it may be even),
    and dither, if given, holds one 0/1 value a clock added to the third
    stage's input."""
    frac = _word(frac, "fraction")
    initial = _word(initial, "initial value")
    n = _count(n)
    if dither is None:
        dither = np.zeros(0, dtype=np.int64)
    else:
        dither = np.ascontiguousarray(dither, dtype=np.int64)
        if dither.shape != (n,):
            raise ValueError("dither must hold one value a sample")
        if np.any((dither < 0) | (dither > 1)):
            raise ValueError("dither must be 0 or 1")
    y = np.zeros(n, dtype=np.int64)
    _mash_core(np.int64(frac), np.int64(initial), dither, y)
    return y.astype(np.int8)


def y_sequence(frac, seed, n, frac_en=True):
    """Modulator output y[k] for periods 0..n-1 after reset.

    Period k lies between the k-th and the (k+1)-th rising edge of div_clk
    after reset is released.  The first edge after reset loads the seed (bit 0 forced to 1), so y[0]
    is 0 and y[1] is the first output of the seeded modulator.  In integer
    mode y stays 0."""
    frac = _word(frac, "fraction")
    seed = _word(seed, "seed") | 1
    n = _count(n)
    y = np.zeros(n, dtype=np.int8)
    if frac_en and n > 1:
        y[1:] = mash_free(frac, seed, n - 1)
    return y


def modulus(n_int, y):
    """Combinational modulus N_int + y - 16, clamped to 0..11."""
    return np.clip(int(n_int) + np.asarray(y, dtype=np.int64) - 16, P_MIN, P_MAX).astype(np.int8)


def p_sequence(n_int, frac, seed, n, frac_en=True):
    """Modulus register p[k] for periods 0..n-1 after reset.

    p[0] is the reset value and p[k] = clamp(n_int + y[k-1] - 16).  The
    divider's retiming register takes p[k] at edge k+1, so the division that
    starts there has the ratio 16 + p[k]."""
    n_int = int(n_int)
    if not 0 <= n_int < 32:
        raise ValueError(f"n_int {n_int} is outside 5 bits")
    n = _count(n)
    p = np.full(n, P_RESET, dtype=np.int8)
    if n > 1:
        p[1:] = modulus(n_int, y_sequence(frac, seed, n - 1, frac_en))
    return p


def division_ratios(n_int, frac, seed, n, frac_en=True):
    """Ratio of the division that starts at edge k+1 for k = 0..n-1."""
    return p_sequence(n_int, frac, seed, n, frac_en).astype(np.int64) + 16
