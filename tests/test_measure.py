"""Measurements against signals with known answers, with faults that must be caught."""
import numpy as np
import pytest

from rampex import measure, pade
from rampex.measure import MeasureError

X = np.linspace(-2.4, 2.4, 97)


def test_law_error_of_the_ideal_law_is_zero():
    assert measure.law_error_db(X, pade.pade_db(X) + 3.0) == pytest.approx(0.0, abs=1e-9)


def test_law_error_catches_a_factor_of_two_in_x():
    # x read twice too large: the gain is the law at x/2; the error at |x| = 2 is several dB
    err = measure.law_error_db(X, pade.pade_db(X / 2))
    assert err > 5.0


def test_law_error_catches_a_swapped_sign():
    err = measure.law_error_db(X, pade.pade_db(-X))
    assert err == pytest.approx(2 * 16.53, abs=0.05)


def test_law_error_picks_the_worst_of_unequal_errors_in_both_orders():
    bump = np.where(X > 1.5, 0.3, 0.0) + np.where(X < -1.5, -0.6, 0.0)
    assert measure.law_error_db(X, pade.pade_db(X) + bump) == pytest.approx(0.6, abs=1e-9)
    assert measure.law_error_db(X, pade.pade_db(X) - bump) == pytest.approx(0.6, abs=1e-9)
    assert measure.law_error_db(X[::-1], (pade.pade_db(X) + bump)[::-1]) == pytest.approx(0.6, abs=1e-9)


def test_law_error_needs_the_sweep_to_reach_2():
    x = np.linspace(-1.9, 2.4, 50)
    with pytest.raises(MeasureError):
        measure.law_error_db(x, pade.pade_db(x))


def test_range_of_the_ideal_law():
    x = np.linspace(-2.9, 2.9, 581)
    span, lo, hi, limited = measure.range_db(x, pade.pade_db(x))
    # the ideal law stays within 1.5 dB of e^x (its error peaks at 1.35 dB near |x| = 2.5) until the
    # pole at x = 3 pulls it back out, near |x| = 2.88
    assert not limited
    assert hi == pytest.approx(2.877, abs=0.005)
    assert hi == pytest.approx(-lo, abs=1e-6)
    assert abs(pade.pade_err_db(hi)) == pytest.approx(1.5, abs=0.01)
    assert span == pytest.approx(2 * pade.pade_db(hi), abs=0.05)
    assert 52.0 < span < 54.0


def test_range_is_the_interval_about_zero_and_takes_the_narrower_side():
    x = np.linspace(-3.0, 3.0, 601)
    g = pade.exp_db(x) + np.where(x > 1.0, 2.0, 0.0)
    span, lo, hi, limited = measure.range_db(x, g)
    assert hi == pytest.approx(1.0, abs=0.011)
    assert lo == pytest.approx(-3.0)
    assert limited
    span2, lo2, hi2, _ = measure.range_db(-x[::-1], -g[::-1])
    assert lo2 == pytest.approx(-1.0, abs=0.011)
    assert span2 == pytest.approx(span, abs=1e-9)


def test_range_of_a_law_with_half_the_slope_is_small():
    x = np.linspace(-3.0, 3.0, 601)
    span, lo, hi, _ = measure.range_db(x, pade.exp_db(x) / 2)
    # 4.34 x off by 1.5 dB at |x| = 0.345
    assert hi == pytest.approx(1.5 / (pade.DB_PER_NEPER / 2), abs=0.01)


def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 10e-6, 10001)
    tau = 0.5e-6
    g = np.where(t < 1e-6, 1.0, 10.0 - 9.0 * np.exp(-(t - 1e-6) / tau))
    # within 0.5 dB of 10: g >= 10 * 10^(-0.5/20) = 9.441; 9 e^-u = 0.559
    expected = tau * np.log(9.0 / (10.0 - 10.0 * 10 ** (-0.5 / 20)))
    ts = measure.settle_time(t, g, 1e-6)
    assert ts == pytest.approx(expected, rel=0.01)


def test_settle_time_downwards_and_with_a_reference():
    t = np.linspace(0, 10e-6, 10001)
    g = np.where(t < 1e-6, 10.0, 1.0 + 9.0 * np.exp(-(t - 1e-6) / 0.2e-6))
    ts = measure.settle_time(t, g, 1e-6)
    assert ts == pytest.approx(0.2e-6 * np.log(9.0 / (10 ** (0.5 / 20) - 1.0)), rel=0.01)
    with pytest.raises(MeasureError):
        # a reference far from where the gain settles: it never comes within 0.5 dB
        measure.settle_time(t, g, 1e-6, final=0.5)


def test_settle_time_garbled_input_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full(99, 1.0), 0.5e-6)
    g = np.ones(100)
    g[50] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_time(t, g, 0.1e-6)


def test_thd_of_a_known_tone():
    f0 = 1e6
    t = np.linspace(0, 30e-6, 30001)
    v = np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(2 * np.pi * 2 * f0 * t) + 0.001 * np.sin(2 * np.pi * 3 * f0 * t)
    assert measure.thd_db(t, v, f0, 20) == pytest.approx(20 * np.log10(np.hypot(0.01, 0.001)), abs=0.05)
    assert measure.tone_amplitude(t, 0.3 * v, f0, 20) == pytest.approx(0.3, rel=1e-3)


def test_thd_needs_enough_periods():
    t = np.linspace(0, 5e-6, 5001)
    with pytest.raises(MeasureError):
        measure.thd_db(t, np.sin(2 * np.pi * 1e6 * t), 1e6, 20)


def test_read_table(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text(" 0 1 0 2\n 1 3 1 4\n")
    s, (a, b) = measure.read_table(str(p), 2)
    assert list(s) == [0, 1] and list(a) == [1, 3] and list(b) == [2, 4]
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "missing.txt"), 2)
    p.write_text(" 0 1 0 x\n")
    with pytest.raises(MeasureError):
        measure.read_table(str(p), 2)
    p.write_text("")
    with pytest.raises(MeasureError):
        measure.read_table(str(p), 2)


def test_read_printed(tmp_path):
    from rampex.printed import read_printed
    p = tmp_path / "p.txt"
    p.write_text("x = 1.0\ng = 2.0\nx = 3.0\ng = 4.0\n")
    assert read_printed(str(p), ["x", "g"]) == {"x": [1.0, 3.0], "g": [2.0, 4.0]}
    p.write_text("x = 1.0\ng = 2.0\nx = 3.0\n")
    with pytest.raises(MeasureError):
        read_printed(str(p), ["x", "g"])
    p.write_text("g = 1.0\nx = 2.0\n")
    with pytest.raises(MeasureError):
        read_printed(str(p), ["x", "g"])
    p.write_text("x = 1.0\ng = nothing\n")
    with pytest.raises(MeasureError):
        read_printed(str(p), ["x", "g"])
    with pytest.raises(MeasureError):
        read_printed(str(tmp_path / "none.txt"), ["x"])


def test_wrong_way_known_dip_in_both_directions():
    # stepping up from 1 to 10: a dip to 0.5 first is 6.02 dB the wrong way
    g = np.concatenate([np.linspace(1.0, 0.5, 10), np.linspace(0.5, 10.0, 50)])
    assert measure.wrong_way_db(g, 1.0, 10.0) == pytest.approx(6.0206, abs=1e-3)
    # stepping down from 10 to 1: a rise to 20 first is 6.02 dB the wrong way (factor of 2 in gain)
    g = np.concatenate([np.linspace(10.0, 20.0, 10), np.linspace(20.0, 1.0, 50)])
    assert measure.wrong_way_db(g, 10.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    # a swapped direction: a gain that falls straight from 10 to 1, read as a step up from 10, is all
    # wrong way (20 dB); read as the step down it is, none
    g = np.linspace(10.0, 1.0, 20)
    assert measure.wrong_way_db(g, 10.0, 100.0) == pytest.approx(20.0, abs=1e-9)
    assert measure.wrong_way_db(g, 10.0, 1.0) == 0.0
    assert measure.wrong_way_db(np.linspace(1.0, 10.0, 20), 1.0, 10.0) == 0.0


def test_wrong_way_picks_the_largest_excursion_in_either_order():
    a = np.array([1.0, 0.8, 1.5, 0.6, 5.0])
    b = np.array([1.0, 0.6, 1.5, 0.8, 5.0])
    for g in (a, b):
        assert measure.wrong_way_db(g, 1.0, 5.0) == pytest.approx(-20 * np.log10(0.6), abs=1e-9)


def test_wrong_way_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.wrong_way_db([], 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.wrong_way_db([1.0, np.nan], 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.wrong_way_db([1.0, -1.0], 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.wrong_way_db([1.0, 2.0], 1.0, 1.0)
