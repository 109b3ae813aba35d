"""Short tests of rampex/modelfit.py: data made from known parameters must give them back, a wrong
fit or input must fail, and agree_db must find the largest difference wherever it is."""
import numpy as np
import pytest

from rampex import modelfit as mf
from rampex import pade

VD = np.linspace(-0.45, 0.45, 61)


def known():
    p = mf.ideal()
    p.update(vos=0.004, vfs=0.16, cv1=0.3, cv2=1.5, xsat=2.8, g0=-0.97)
    p["s_d1"] = np.array([0.015, -0.01, 0.004, 0.0, 0.0, 0.0])
    p["c_n2"] = np.array([0.02, 0.005, 0.0, 0.001, 0.0, 0.0])
    p["e_core"] = np.array([0.03, -0.035, 0.008, -0.012, 0.0005, -0.0003, -0.0003, 2e-5, 1e-5])
    p["e_gain"] = np.array([0.0, -0.035, -0.001, -0.0006])
    return p


def test_converter_gives_back_its_parameters():
    p = known()
    x = mf.converter_x(VD, *(p[n] for n in mf.CONVERTER))
    got = mf.fit_converter(VD, x)
    for n in mf.CONVERTER:
        assert got[n] == pytest.approx(p[n], rel=1e-4, abs=1e-6)


def test_converter_needs_a_rising_x_through_zero():
    with pytest.raises(mf.FitError):
        mf.fit_converter(VD, -mf.converter_x(VD, 0, 0.16, 0, 0, 2.8))
    with pytest.raises(mf.FitError):
        mf.fit_converter(VD, np.abs(mf.converter_x(VD, 0, 0.16, 0, 0, 2.8)) + 0.1)
    x = mf.converter_x(VD, 0, 0.16, 0, 0, 2.8)
    x[5] = np.nan
    with pytest.raises(mf.FitError):
        mf.fit_converter(VD, x)


def test_polys_split_the_synthesiser_from_the_converter():
    p = known()
    x = np.linspace(-2.5, 2.5, 61)
    a = {q: mf.PADE[q](x) + mf.poly(p["s_" + q], x) for q in mf.POLYS}
    b = mf.polys_at(x, p)
    got = mf.fit_polys(x, a, x, b)
    for q in mf.POLYS:
        assert np.allclose(got["s_" + q], p["s_" + q], atol=1e-9)
        assert np.allclose(got["c_" + q], p["c_" + q], atol=1e-9)


def test_core_and_gain_give_back_their_terms():
    p = known()
    x = np.linspace(-2.5, 2.5, 61)
    q = mf.polys_at(x, p)
    k = mf.k_at(x, p)
    assert np.allclose(mf.fit_core(x, q, k), p["e_core"], atol=1e-9)
    g = p["g0"] * k * np.exp(mf.poly(p["e_gain"], np.log(k)))
    g0, eg = mf.fit_gain(k, g)
    assert g0 == pytest.approx(-0.97, rel=1e-9)
    assert np.allclose(eg, p["e_gain"], atol=1e-9)
    # a gain whose sign flips is not a gain law
    g2 = g.copy()
    g2[3] = -g2[3]
    with pytest.raises(mf.FitError):
        mf.fit_gain(k, g2)


def test_ideal_model_is_the_pade_law():
    p = mf.ideal()
    x = mf.converter_x(VD, *(p[n] for n in mf.CONVERTER))
    assert np.allclose(mf.gain_at(VD, p), -pade.pade(x), rtol=1e-12)


def test_agree_db_finds_the_largest_difference_in_both_orders():
    p = mf.ideal()
    x = mf.converter_x(VD, *(p[n] for n in mf.CONVERTER))
    gt = mf.gain_at(VD, p)
    for j, other in ((10, 50), (50, 10)):
        gm = gt.copy()
        gm[j] *= 10 ** (0.25 / 20)           # 0.25 dB here
        gm[other] *= 10 ** (-0.1 / 20)       # 0.1 dB there
        assert mf.agree_db(VD, x, gt, VD, gm) == pytest.approx(0.25, abs=1e-9)
    # a difference outside |x| <= 2 does not count
    gm = gt.copy()
    gm[0] *= 2.0
    assert abs(x[0]) > 2
    assert mf.agree_db(VD, x, gt, VD, gm) == pytest.approx(0.0, abs=1e-9)


def test_agree_db_fails_without_the_model_at_a_control_voltage():
    p = mf.ideal()
    x = mf.converter_x(VD, *(p[n] for n in mf.CONVERTER))
    g = mf.gain_at(VD, p)
    with pytest.raises(mf.FitError):
        mf.agree_db(VD, x, g, VD[::2], g[::2])
    with pytest.raises(mf.FitError):
        mf.agree_db(VD, x / 2, g, VD, g)     # the sweep does not reach |x| = 2


def test_card_names_every_parameter_of_the_verilog_a():
    names = [n for n, _ in mf.flat(known())]
    text = open("model/rampex.va").read()
    for n in names:
        assert "parameter real %s " % n in text
    assert len(names) == len(set(names))
    assert text.count("parameter real ") == len(names)
    assert mf.card(known()).startswith(".model rampexm rampex_model\n+ vos=0.004\n")
