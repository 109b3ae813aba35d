"""The law budget: the law error split into each block's share, from the currents each block really
receives.

With x the measured control (the replica's Ix/Iref), P the Pade product and every ratio taken against
its value at x = 0, the shares in dB are
  v2i      P(xv) against P(x), where xv = 3 (ixp - ixn)/(ixp + ixn) is the x the polysyn receives
  polysyn  K = sqrt(n1 n2 / (d1 d2)) of the currents the core receives, against P(xv)
  expcore  the core's exponential C against K: C = (Icore/Iref)^p, p = 1 for a core that gives Iexp,
           p = 2 for one that gives H = sqrt(Iexp Iref)
  gaincell the amplifier's gain against C (gmtx and the output loading included)
and they add up to the law error, gain against P(x)."""
import numpy as np

from rampex import pade
from rampex.measure import MeasureError

POINTS = [(-2.0, "xm2"), (-1.0, "xm1"), (0.0, "x0"), (1.0, "xp1"), (2.0, "xp2")]


def shares(x, g, ixp, ixn, n1, d1, n2, d2, icore, ibc, power):
    """Each block's share (dB) at each x of POINTS, and the law error there; a dict of arrays."""
    if np.any(np.diff(x) <= 0):
        order = np.argsort(x)
        x, g, ixp, ixn, n1, d1, n2, d2, icore, ibc = (a[order] for a in (x, g, ixp, ixn, n1, d1, n2, d2, icore, ibc))
    for a in (g, ixp, ixn, n1, d1, n2, d2, icore, ibc):
        if np.any(a <= 0) or not np.all(np.isfinite(a)):
            raise MeasureError("a gain or a block current is not positive")
    xv = 3 * (ixp - ixn) / (ixp + ixn)
    curves = {
        "law": 20 * np.log10(g),
        "pade": pade.pade_db(x),
        "pade_v": pade.pade_db(xv),
        "k": 10 * np.log10(n1 * n2 / (d1 * d2)),
        "c": 20 * power * np.log10(icore / ibc),
    }
    at = {}
    for name, c in curves.items():
        v = np.interp([p for p, _ in POINTS], x, c)
        at[name] = v - np.interp(0.0, x, c)
    return {
        "v2i": at["pade_v"] - at["pade"],
        "polysyn": at["k"] - at["pade_v"],
        "expcore": at["c"] - at["k"],
        "gaincell": at["law"] - at["c"],
        "total": at["law"] - at["pade"],
    }
