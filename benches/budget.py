"""Post step of the budget bench: reads budget.txt (x, gain, ixp, ixn, n1, d1, n2, d2, the core's
output current and its Iref, over the control sweep) and prints each block's share of the law error at
x = -2, -1, 0, +1, +2 (rampex/budget.py says how the shares are taken)."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rampex import measure  # noqa: E402
from rampex.budget import POINTS, shares  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--core-power", type=int, choices=[1, 2], required=True)
    a = ap.parse_args()
    _, cols = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "budget.txt"), 10)
    x = cols[0]
    cols[1] = np.abs(cols[1])          # the amplifier inverts: its gain's size, as the law bench takes it
    if x.min() > -2 or x.max() < 2:
        raise measure.MeasureError("the sweep does not reach |x| = 2")
    s = shares(*cols, power=a.core_power)
    for block, vals in s.items():
        for (_, tag), v in zip(POINTS, vals):
            print("%s_%s_db = %.4f" % (block, tag, v))


if __name__ == "__main__":
    main()
