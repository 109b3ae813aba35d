"""Command bench model_records of records/model.toml (outside CI): the Verilog-A model fitted at the
corner from the block decks, as the model bench does (benches/model.py), then
  sweep  the model's fine control sweep, N_SWEEP points over +/-V_SWEEP (benches/model/law.sp):
         printed: the dB/V slope (a straight line through gain in dB against vd over |x| <= 2),
         the law error against rampex/pade.py and against e^x over |x| <= 2, the x reached;
  ramp   the time-gain ramp (benches/model/ramp.sp): x from -2 to +2 in 100 us with a 1 MHz tone;
         the output envelope (the tone's amplitude fitted over each period) against the ideal law g0 e^x and
         g0 sqrt(P21 P12) at the x of the period's middle: printed as the largest difference in dB.
Writes msweep.txt, ramp.txt and envelope.txt in the run folder (records/model_table.py reads them).
Exits non-zero when a simulation, a compile or a fit fails.
"""
import importlib.util
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rampex import measure, modelfit, pade  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(os.getcwd(), "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

N_SWEEP = 401       # fine control sweep: points
V_SWEEP = 0.5       # over +/- this control voltage (V); the fit's decks reach +/-0.45 V
F_TONE = 1e6


def vd_at(x, p):
    """The control voltage of the fitted converter at x (bisection on the monotonic x(vd))."""
    lo, hi = -2.0, 2.0
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if modelfit.converter_x(mid, *(p[n] for n in modelfit.CONVERTER)) < x:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def sweep(work, p, osdi):
    step = 2 * V_SWEEP / (N_SWEEP - 1)
    mb.ngspice(work, mb.deck(work, "msweep", "benches/model/law.sp",
                             {"OSDI": osdi, "MODEL": modelfit.card(p), "VLO": -V_SWEEP, "VHI": V_SWEEP,
                              "STEP": "%.6g" % step, "OUT": "msweep.txt"}, cells=False), ["msweep.txt"])
    vd, (g,) = mb.table(work, "msweep.txt", 1, N_SWEEP)
    x = modelfit.converter_x(vd, *(p[n] for n in modelfit.CONVERTER))
    gdb = 20 * np.log10(np.abs(g))
    inside = np.abs(x) <= 2.0
    slope = np.polyfit(vd[inside], gdb[inside], 1)[0]
    xr, gr = measure.relative_gain_db(x, gdb)
    keep = np.abs(xr) <= 2.0
    print("sweep_points = %d" % len(vd))
    print("sweep_points_x26 = %d" % int(np.sum(np.abs(x) <= 2.6)))
    print("sweep_x_min = %.4f" % x.min())
    print("sweep_x_max = %.4f" % x.max())
    print("slope_db_per_v = %.4f" % slope)
    print("law_pade_err_db = %.4f" % measure.law_error_db(x, gdb))
    print("law_exp_err_db = %.4f" % np.max(np.abs(gr[keep] - pade.exp_db(xr[keep]))))


def tone_amplitude(t, v, tm):
    """The 1 MHz tone's amplitude at tm from one period: least squares of v against a sine and a cosine,
    each with a linear change over the period (the gain moves about 0.35 dB a period), and an offset."""
    w = 2 * np.pi * F_TONE
    s, c, d = np.sin(w * t), np.cos(w * t), t - tm
    a = np.vstack([s, c, s * d, c * d, np.ones_like(t)]).T
    k, *_ = np.linalg.lstsq(a, v, rcond=None)
    return float(np.hypot(k[0], k[1]))


def ramp(work, p, osdi):
    vlo, vhi = vd_at(-2.0, p), vd_at(2.0, p)
    mb.ngspice(work, mb.deck(work, "ramp", "benches/model/ramp.sp",
                             {"OSDI": osdi, "MODEL": modelfit.card(p), "VLO": "%.6f" % vlo,
                              "VHI": "%.6f" % vhi}, cells=False), ["ramp.txt"])
    t, (vc, vo) = measure.read_table(os.path.join(work, "ramp.txt"), 2)
    if t[-1] < 109e-6:
        raise mb.BenchError("the ramp's transient stopped at %.3g s" % t[-1])
    rows = []
    for n in range(5, 105):               # each whole period inside the ramp (5 us to 105 us)
        t0, t1 = n / F_TONE, (n + 1) / F_TONE
        sel = (t >= t0) & (t <= t1)
        if sel.sum() < 50:
            raise mb.BenchError("too few points in the period at %.3g s" % t0)
        env = tone_amplitude(t[sel], vo[sel], 0.5 * (t0 + t1)) / 0.02
        xm = modelfit.converter_x(np.interp(0.5 * (t0 + t1), t, vc), *(p[k] for k in modelfit.CONVERTER))
        rows.append((0.5 * (t0 + t1), xm, 20 * np.log10(env)))
    tm, xm, edb = map(np.array, zip(*rows))
    g0db = 20 * np.log10(abs(p["g0"]))
    err_exp = edb - g0db - pade.exp_db(xm)
    err_pade = edb - g0db - pade.pade_db(xm)
    with open(os.path.join(work, "envelope.txt"), "w") as f:
        f.write("# t_us x envelope_db ideal_exp_db ideal_pade_db (records/model_records.py)\n")
        for r in zip(tm * 1e6, xm, edb, g0db + pade.exp_db(xm), g0db + pade.pade_db(xm)):
            f.write("%.3f %.5f %.4f %.4f %.4f\n" % r)
    print("ramp_vd_lo = %.5f" % vlo)
    print("ramp_vd_hi = %.5f" % vhi)
    print("ramp_span_db = %.3f" % (edb[-1] - edb[0]))
    print("ramp_exp_err_db = %.4f" % np.max(np.abs(err_exp)))
    print("ramp_pade_err_db = %.4f" % np.max(np.abs(err_pade)))


def main():
    work = os.environ["SIGNOFF_DIR"]
    p = mb.fit(mb.blocks(work))
    osdi = mb.compile_model(work)
    with open(os.path.join(work, "model_params.txt"), "w") as f:
        f.write("* RAMPEX model card at this corner, written by records/model_records.py\n")
        f.write(modelfit.card(p))
    sweep(work, p, osdi)
    ramp(work, p, osdi)
    print("fp_mhz = %.4f" % (p["fp"] / 1e6))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (mb.BenchError, measure.MeasureError, modelfit.FitError) as e:
        print("model_records failed: %s" % e, file=sys.stderr)
        sys.exit(1)
