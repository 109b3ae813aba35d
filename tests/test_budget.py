"""The law budget's split, on currents with known answers."""
import numpy as np
import pytest

from rampex import pade
from rampex.budget import shares
from rampex.measure import MeasureError

IREF = 5e-6
X = np.linspace(-2.5, 2.5, 101)


def ideal(x, sum_scale=1.0):
    ixp = IREF * (1.5 + x / 2) * sum_scale
    ixn = IREF * (1.5 - x / 2) * sum_scale
    n1, d1, n2, d2 = (IREF * f(x) for f in (pade.n1, pade.d1, pade.n2, pade.d2))
    p = pade.pade(x)
    return ixp, ixn, n1, d1, n2, d2, p


def test_ideal_blocks_have_no_share():
    ixp, ixn, n1, d1, n2, d2, p = ideal(X)
    for power, icore in ((1, IREF * p), (2, IREF * np.sqrt(p))):
        s = shares(X, 3.0 * p, ixp, ixn, n1, d1, n2, d2, icore, np.full_like(X, IREF), power)
        for vals in s.values():
            assert np.max(np.abs(vals)) < 1e-9


def test_a_core_error_lands_on_the_core_and_the_gain_cell_takes_none():
    ixp, ixn, n1, d1, n2, d2, p = ideal(X)
    bend = 10 ** (0.05 * X / 20)                    # core 0.05 dB per unit of x high
    s = shares(X, 2.0 * p * bend, ixp, ixn, n1, d1, n2, d2, IREF * p * bend, np.full_like(X, IREF), 1)
    assert s["expcore"][-1] == pytest.approx(0.10, abs=1e-6)   # x = +2
    assert s["expcore"][0] == pytest.approx(-0.10, abs=1e-6)   # x = -2
    assert np.max(np.abs(s["gaincell"])) < 1e-9
    assert s["total"][-1] == pytest.approx(0.10, abs=1e-6)


def test_a_square_root_core_counts_twice():
    # a core giving H = sqrt(Iexp Iref) 0.1 dB high at x = +2 is 0.2 dB of law
    ixp, ixn, n1, d1, n2, d2, p = ideal(X)
    bend = 10 ** (0.05 * X / 20)
    s = shares(X, p * bend ** 2, ixp, ixn, n1, d1, n2, d2, IREF * np.sqrt(p) * bend, np.full_like(X, IREF), 2)
    assert s["expcore"][-1] == pytest.approx(0.20, abs=1e-6)
    assert np.max(np.abs(s["gaincell"])) < 1e-9


def test_a_scaled_x_is_the_v2i_share_and_shares_add_up():
    # the converter's ixp - ixn 5% large: the polysyn receives xv = 1.05 x
    ixp, ixn, n1, d1, n2, d2, p = ideal(1.05 * X)
    s = shares(X, pade.pade(1.05 * X), ixp, ixn, n1, d1, n2, d2, IREF * pade.pade(1.05 * X),
               np.full_like(X, IREF), 1)
    assert s["v2i"][-1] == pytest.approx(pade.pade_db(2.1) - pade.pade_db(2.0), abs=1e-6)
    assert np.max(np.abs(s["polysyn"])) < 1e-9
    parts = s["v2i"] + s["polysyn"] + s["expcore"] + s["gaincell"]
    assert np.allclose(parts, s["total"], atol=1e-12)


def test_a_missing_or_negative_current_fails():
    ixp, ixn, n1, d1, n2, d2, p = ideal(X)
    with pytest.raises(MeasureError):
        shares(X, p, ixp, ixn, n1, -d1, n2, d2, IREF * p, np.full_like(X, IREF), 1)
    with pytest.raises(MeasureError):
        shares(X, p * np.nan, ixp, ixn, n1, d1, n2, d2, IREF * p, np.full_like(X, IREF), 1)
