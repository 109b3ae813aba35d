"""Post step of the step bench: reads step.txt (gain against time) and step_ref.txt (the gains of
operating points at x = +1.15, then -1.15) and prints, for the step up (at 0.5 us, record to 3 us) and
the step down (at 3 us, record to 5.5 us), the settling time to within 0.5 dB of the operating point's
gain and the wrong-way excursion: how far the gain first moves against the step, in dB."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rampex import measure  # noqa: E402
from rampex.printed import read_printed  # noqa: E402

T_UP, T_DOWN = 0.5e-6, 3e-6


def main():
    d = os.environ["SIGNOFF_DIR"]
    refs = read_printed(os.path.join(d, "step_ref.txt"), ["gref"])["gref"]
    if len(refs) != 2:
        raise measure.MeasureError("expected 2 reference gains, read %d" % len(refs))
    g_hi, g_lo = abs(refs[0]), abs(refs[1])
    t, (g,) = measure.read_table(os.path.join(d, "step.txt"), 1)
    g = np.abs(g)
    up = (t >= T_UP) & (t < T_DOWN)
    down = t >= T_DOWN
    print("settle_up_us = %.4f" % (measure.settle_time(t[up], g[up], T_UP, final=g_hi) * 1e6))
    print("settle_down_us = %.4f" % (measure.settle_time(t[down], g[down], T_DOWN, final=g_lo) * 1e6))
    print("wrongway_up_db = %.3f" % measure.wrong_way_db(g[up], g_lo, g_hi))
    print("wrongway_down_db = %.3f" % measure.wrong_way_db(g[down], g_hi, g_lo))
    print("gain_high_db = %.3f" % (20 * np.log10(g_hi)))
    print("gain_low_db = %.3f" % (20 * np.log10(g_lo)))


if __name__ == "__main__":
    main()
