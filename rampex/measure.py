"""Measurements of the RAMPEX benches: gain law, range, settling, start-up and distortion.

Every function raises MeasureError when its input cannot give the figure (too short, not finite,
not reaching the span it needs): a figure is printed only from data that holds it.
"""
import numpy as np

from rampex import pade

TOL_RANGE_DB = 1.5      # the range row: within 1.5 dB of e^x
TOL_SETTLE_DB = 0.5     # step and start-up rows: within 0.5 dB of the final gain
X_LAW = 2.0             # the law row: over |x| <= 2


class MeasureError(ValueError):
    """The data cannot give the figure."""


def _clean(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != n:
            raise MeasureError("arrays of unequal length or shape")
        if n < 3:
            raise MeasureError("fewer than three points")
        if not np.all(np.isfinite(a)):
            raise MeasureError("a value is not finite")
    return out


def sort_by_x(x, g):
    """Sort (x, g) by x; x must be strictly increasing once sorted."""
    x, g = _clean(x, g)
    order = np.argsort(x)
    x, g = x[order], g[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x repeats")
    return x, g


def relative_gain_db(x, gain_db):
    """Gain in dB less the gain at x = 0 (interpolated); x must straddle 0."""
    x, g = sort_by_x(x, gain_db)
    if not (x[0] < 0 < x[-1]):
        raise MeasureError("the sweep does not straddle x = 0")
    return x, g - np.interp(0.0, x, g)


def law_error_db(x, gain_db, xmax=X_LAW):
    """Largest |gain - Pade| over |x| <= xmax, both in dB, the gain at x = 0 removed.

    The sweep must reach -xmax and +xmax; the error is taken at the measured points inside and at
    the two ends, interpolated there.
    """
    x, g = relative_gain_db(x, gain_db)
    if x[0] > -xmax or x[-1] < xmax:
        raise MeasureError("the sweep does not reach |x| = %g" % xmax)
    inside = np.abs(x) <= xmax
    xs = np.concatenate(([-xmax], x[inside], [xmax]))
    gs = np.interp(xs, x, g)
    return float(np.max(np.abs(gs - pade.pade_db(xs))))


def _edge(x, err, tol, direction):
    """First x from 0 in the given direction (+1 or -1) where |err| reaches tol, interpolated;
    None where the sweep ends first."""
    i0 = int(np.searchsorted(x, 0.0))
    idx = range(i0, len(x)) if direction > 0 else range(i0 - 1, -1, -1)
    prev = None
    for i in idx:
        if abs(err[i]) > tol:
            if prev is None:
                return 0.0
            a, b = abs(err[prev]), abs(err[i])
            return float(x[prev] + (x[i] - x[prev]) * (tol - a) / (b - a))
        prev = i
    return None


def range_db(x, gain_db, tol=TOL_RANGE_DB):
    """Gain span in dB of the widest interval of x about 0 in which the gain (gain at x = 0
    removed) stays within tol of e^x. Returns (span_db, x_low, x_high, limited), where limited says
    that the sweep ended before the gain left the band on a side (the span is then a floor)."""
    x, g = relative_gain_db(x, gain_db)
    err = g - pade.exp_db(x)
    if abs(np.interp(0.0, x, err)) > tol:
        raise MeasureError("the gain at x = 0 is already outside the band")
    hi = _edge(x, err, tol, +1)
    lo = _edge(x, err, tol, -1)
    limited = hi is None or lo is None
    hi = x[-1] if hi is None else hi
    lo = x[0] if lo is None else lo
    span = float(np.interp(hi, x, g) - np.interp(lo, x, g))
    return span, float(lo), float(hi), limited


def settle_time(t, gain, t_step, final=None, tol_db=TOL_SETTLE_DB, tail=0.1):
    """Time from t_step until the gain stays within tol_db of its final value.

    final: the reference gain; by default the mean of the last `tail` share of the record after the
    step. The gain must be positive after the step. Raises when the record never settles (the
    last sample is outside the band) or holds too little after the step.
    """
    t, g = _clean(t, gain)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    after = t >= t_step
    if after.sum() < 10:
        raise MeasureError("too few samples after the step")
    ta, ga = t[after], g[after]
    if np.any(ga <= 0):
        raise MeasureError("the gain is not positive after the step")
    if final is None:
        ntail = max(3, int(len(ta) * tail))
        final = float(np.mean(ga[-ntail:]))
    if final <= 0:
        raise MeasureError("the final gain is not positive")
    dev = np.abs(20.0 * np.log10(ga / final))
    out = dev > tol_db
    if out[-1]:
        raise MeasureError("the gain is outside the band at the end of the record")
    if not out.any():
        return 0.0
    last = int(np.nonzero(out)[0][-1])
    # interpolate the re-entry between sample last (outside) and last + 1 (inside)
    d0, d1_ = dev[last], dev[last + 1]
    frac = (d0 - tol_db) / (d0 - d1_) if d0 != d1_ else 1.0
    return float(ta[last] + frac * (ta[last + 1] - ta[last]) - t_step)


def wrong_way_db(gain, start, final):
    """How far a gain record after a step first moves against the step, in dB (>= 0): the largest
    excursion beyond the starting gain away from the final one. gain: the record after the step;
    start, final: the gains before and after it (positive, unequal)."""
    g = np.asarray(gain, dtype=float)
    if g.size == 0 or not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise MeasureError("the gain record is empty, not finite or not positive")
    if not (start > 0 and final > 0) or start == final:
        raise MeasureError("start and final gains must be positive and unequal")
    rel = 20.0 * np.log10(g / start)
    beyond = -rel if final > start else rel
    return float(max(0.0, beyond.max()))


def thd_db(t, v, f0, cycles, harmonics=9):
    """THD in dB of v(t), a tone at f0, from the last `cycles` whole periods, resampled uniformly.

    Raises when the record is shorter than that or has no fundamental."""
    t, v = _clean(t, v)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    period = 1.0 / f0
    t0 = t[-1] - cycles * period
    if t0 < t[0]:
        raise MeasureError("record shorter than %d periods" % cycles)
    n = 64 * cycles * (harmonics + 1)
    tu = t0 + np.arange(n) * (cycles * period / n)
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    spec = np.abs(np.fft.rfft(vu)) / n
    fund = spec[cycles]
    if fund <= 0 or not np.isfinite(fund):
        raise MeasureError("no fundamental")
    harm = [spec[k * cycles] for k in range(2, harmonics + 1) if k * cycles < len(spec)]
    return float(20.0 * np.log10(np.sqrt(np.sum(np.square(harm))) / fund))


def tone_amplitude(t, v, f0, cycles):
    """Amplitude of the f0 component of v(t) over the last `cycles` periods (a single-bin DFT)."""
    t, v = _clean(t, v)
    period = 1.0 / f0
    t0 = t[-1] - cycles * period
    if t0 < t[0]:
        raise MeasureError("record shorter than %d periods" % cycles)
    n = 256 * cycles
    tu = t0 + np.arange(n) * (cycles * period / n)
    vu = np.interp(tu, t, v)
    ph = np.exp(-2j * np.pi * f0 * tu)
    return float(2.0 * np.abs(np.mean(vu * ph)))


def read_lines(path):
    """The non-blank lines of a text file, stripped. Raises on a missing or empty file."""
    try:
        with open(path) as fh:
            lines = [line.strip() for line in fh if line.strip()]
    except OSError as exc:
        raise MeasureError("cannot read %s: %s" % (path, exc))
    if not lines:
        raise MeasureError("%s is empty" % path)
    return lines


def read_table(path, columns):
    """Read an ngspice wrdata file of `columns` named vectors: wrdata writes x, y pairs, so the file
    has 2*columns numbers a row. Returns the scale and the vectors. Raises on a missing, empty or
    garbled file."""
    rows = [line.split() for line in read_lines(path)]
    try:
        data = np.array([[float(v) for v in r] for r in rows])
    except ValueError:
        raise MeasureError("%s has a line that is not numbers" % path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise MeasureError("%s: expected %d columns" % (path, 2 * columns))
    scale = data[:, 0]
    return scale, [data[:, 2 * k + 1] for k in range(columns)]
