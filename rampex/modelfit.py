"""Fits of the RAMPEX behavioural model (model/rampex.va) from block-bench data, and its equations in
numpy, the same as in the Verilog-A, for the model bench's checks and the records.

The model, in units of the Iref the bias cell receives:
  x(vd)   = xsat tanh(w/xsat),  w = (vd - vos)/vfs (1 + cv1 (vd - vos) + cv2 (vd - vos)^2)
  p(x)    = Pade polynomial p + s_p(x) + c_p(x),  p in n1, d1, n2, d2
            s_p: the synthesiser's error (its inputs' sum held at 3 Iref)
            c_p: the converter's error (its own currents, less s_p)
  k(x)    = Iexp/Iref = sqrt(n1 n2/(d1 d2)) exp(e_core(x))
  G       = g0 k exp(e_gain(u)),  u = ln k,  e_gain without a constant term
Each error term is a polynomial, coefficients from the constant up.
"""
import numpy as np
from scipy.optimize import least_squares

from rampex import pade

POLYS = ("n1", "d1", "n2", "d2")
PADE = {"n1": pade.n1, "d1": pade.d1, "n2": pade.n2, "d2": pade.d2}
DEG_POLY = 5        # s_p and c_p, in x (the Verilog-A holds six coefficients each)
DEG_CORE = 8        # e_core, in x (nine coefficients)
DEG_GAIN = 3        # e_gain, in u (three coefficients, no constant)


class FitError(ValueError):
    """The data cannot give the fit, or the fit does not follow the data."""


def _finite(*arrays):
    out = [np.asarray(a, float) for a in arrays]
    for a in out:
        if a.shape != out[0].shape or a.ndim != 1:
            raise FitError("arrays of unequal length or shape")
        if not np.all(np.isfinite(a)):
            raise FitError("a value is not finite")
    return out


def polyfit(x, y, deg, const=True):
    """Least-squares polynomial of degree deg, coefficients from the constant up; without a constant
    term if const is False (then c[0] = 0). Needs more points than coefficients."""
    x, y = _finite(x, y)
    lo = 0 if const else 1
    if len(x) <= deg + 1 - lo:
        raise FitError("%d points for %d coefficients" % (len(x), deg + 1 - lo))
    a = np.vstack([x ** k for k in range(lo, deg + 1)]).T
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    return np.concatenate([np.zeros(lo), c])


def poly(c, x):
    x = np.asarray(x, float)
    return sum(ck * x ** k for k, ck in enumerate(c))


def converter_x(vd, vos, vfs, cv1, cv2, xsat):
    """x against the control voltage vd = vctlp - vctln (V)."""
    d = np.asarray(vd, float) - vos
    w = d / vfs * (1.0 + cv1 * d + cv2 * d * d)
    return xsat * np.tanh(w / xsat)


CONVERTER = ("vos", "vfs", "cv1", "cv2", "xsat")


def fit_converter(vd, x):
    """vos, vfs, cv1, cv2, xsat from x(vd); the sweep must cross x = 0 and be increasing."""
    vd, x = _finite(vd, x)
    if len(vd) < 8:
        raise FitError("fewer than 8 points for the converter")
    if not (x.min() < 0 < x.max()) or np.any(np.diff(x) <= 0):
        raise FitError("the converter's x does not rise through 0 over the sweep")
    vos0 = float(np.interp(0.0, x, vd))
    slope = float(np.interp(vos0, vd[1:-1], (x[2:] - x[:-2]) / (vd[2:] - vd[:-2])))
    p0 = [vos0, 1.0 / slope, 0.0, 0.0, max(3.0, 1.2 * np.abs(x).max())]
    r = least_squares(lambda p: converter_x(vd, *p) - x, p0,
                      bounds=([-1, 1e-3, -50, -500, 0.5], [1, 10, 50, 500, 20]))
    if not r.success:
        raise FitError("converter fit: %s" % r.message)
    return dict(zip(CONVERTER, map(float, r.x)))


def fit_polys(xa, a, xb, b, deg=DEG_POLY):
    """The synthesiser's error s_p from copy A (its inputs' sum held at 3 Iref), at its x = xa, and
    the converter's error c_p from copy B (the converter's own currents), at xb, less s_p.
    a, b: {p: output in units of Iref}. Returns {'s_' + p: coefficients, 'c_' + p: ...}."""
    out = {}
    for p in POLYS:
        out["s_" + p] = polyfit(xa, a[p] - PADE[p](xa), deg)
        out["c_" + p] = polyfit(xb, b[p] - PADE[p](xb) - poly(out["s_" + p], xb), deg)
    return out


def fit_core(x, cin, k, deg=DEG_CORE):
    """The core's error e_core(x) = ln k - ln sqrt(n1 n2/(d1 d2)) of the currents it receives
    (cin: {p: in units of Iref}) and gives (k = Iexp/Iref)."""
    x, k = _finite(x, k)
    prod = cin["n1"] * cin["n2"] / (cin["d1"] * cin["d2"])
    if np.any(prod <= 0) or np.any(k <= 0):
        raise FitError("a core current is not positive")
    return polyfit(x, np.log(k) - 0.5 * np.log(prod), deg)


def fit_gain(k, g, deg=DEG_GAIN):
    """g0 and e_gain(u) from the gain g (V/V, one sign throughout) at Iexp = k Iref."""
    k, g = _finite(k, g)
    if np.any(k <= 0):
        raise FitError("an Iexp is not positive")
    if not (np.all(g > 0) or np.all(g < 0)):
        raise FitError("the gain changes sign over the sweep")
    u = np.log(k)
    c = polyfit(u, np.log(np.abs(g)) - u, deg)
    return float(np.sign(g[0]) * np.exp(c[0])), np.concatenate([[0.0], c[1:]])


def ideal():
    """The ideal law's parameters (the Verilog-A defaults, g0 = -1)."""
    p = dict(vos=0.0, vfs=0.153, cv1=0.0, cv2=0.0, xsat=2.6, g0=-1.0, fp=10e6, vocm=0.9, vicm=0.9,
             iref0=5e-6, viref=1.1)
    for q in POLYS:
        p["s_" + q] = np.zeros(DEG_POLY + 1)
        p["c_" + q] = np.zeros(DEG_POLY + 1)
    p["e_core"] = np.zeros(DEG_CORE + 1)
    p["e_gain"] = np.zeros(DEG_GAIN + 1)
    return p


def polys_at(x, p):
    """n1, d1, n2, d2 of the model at x."""
    return {q: PADE[q](x) + poly(p["s_" + q], x) + poly(p["c_" + q], x) for q in POLYS}


def k_at(x, p):
    q = polys_at(x, p)
    prod = np.maximum(q["n1"] * q["n2"], 1e-12) / np.maximum(q["d1"] * q["d2"], 1e-12)
    return np.sqrt(prod) * np.exp(poly(p["e_core"], x))


def gain_at(vd, p):
    """The model's DC gain (V/V) at the control voltage vd: the Verilog-A's equations."""
    x = converter_x(vd, *(p[n] for n in CONVERTER))
    k = k_at(x, p)
    u = np.log(k)
    return p["g0"] * k * np.exp(poly(p["e_gain"], u))


def flat(p):
    """The parameters as Verilog-A names and values, in the model's order."""
    out = [(n, p[n]) for n in CONVERTER]
    for pre in ("s_", "c_"):
        for q in POLYS:
            out += [("%s%s_%d" % (pre, q, j), c) for j, c in enumerate(p[pre + q])]
    out += [("e_core_%d" % j, c) for j, c in enumerate(p["e_core"])]
    out += [("e_gain_%d" % j, c) for j, c in enumerate(p["e_gain"]) if j > 0]
    out += [(n, p[n]) for n in ("g0", "fp", "vocm", "vicm", "iref0", "viref")]
    return [(n, float(v)) for n, v in out]


def card(p, name="rampexm"):
    """An ngspice .model card of the Verilog-A module rampex_model with the parameters p."""
    lines = [".model %s rampex_model" % name]
    lines += ["+ %s=%.10g" % nv for nv in flat(p)]
    return "\n".join(lines) + "\n"


def agree_db(vd_t, x_t, g_t, vd_m, g_m, xmax=2.0):
    """Largest |model gain - transistor gain| in dB over the transistors' points with |x| <= xmax.
    The model's gain is taken at the same control voltages (it must hold each of them)."""
    vd_t, x_t, g_t = _finite(vd_t, x_t, g_t)
    vd_m, g_m = _finite(vd_m, g_m)
    inside = np.abs(x_t) <= xmax
    if inside.sum() < 3 or x_t[inside].min() > -0.9 * xmax or x_t[inside].max() < 0.9 * xmax:
        raise FitError("the transistors' sweep does not span |x| <= %g" % xmax)
    if np.any(g_t[inside] == 0) or np.any(g_m == 0):
        raise FitError("a gain is zero")
    idx = []
    for v in vd_t[inside]:
        j = np.nonzero(np.abs(vd_m - v) < 1e-6)[0]
        if len(j) != 1:
            raise FitError("the model was not run at the control voltage %.6g V" % v)
        idx.append(j[0])
    diff = 20 * np.log10(np.abs(g_m[idx])) - 20 * np.log10(np.abs(g_t[inside]))
    return float(np.max(np.abs(diff)))
