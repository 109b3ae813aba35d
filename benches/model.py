"""Command bench model: the Verilog-A model's parameters from block decks, and its law against the
transistors' law at the same corner.

Run by signoff at each corner (SIGNOFF_HEADER: models, corner, temperature, {vdd}; SIGNOFF_NETLIST: the
cells as signed off, the core as extracted; SIGNOFF_DIR: the run folder). The blocks are simulated one
at a time, each fed with what its preceding block delivered and loaded by its next stage
(benches/model/*.sp):
  v2i      the law bench's control sweep -> ixp, ixn (and the Iref the bias cell receives, the unit);
           the decks below take every second point of it (STRIDE)
  polysyn  copy A with ixp + ixn = 3 Iref exactly, copy B with the converter's own currents -> n1..d2
  core     the synthesiser's outputs (copy B) -> Iexp
  gain     gmtx + gain cell with those Iexp -> the gain, its pole, the output common mode
Each bench current source is set to its target less what its 10 MOhm in parallel passes at the voltage
that the node had in the preceding deck (where the same block was the load), so a block receives the currents its
preceding block delivered; each delivered current is checked within DELIVER_TOL. The fits (numpy least
squares, rampex/modelfit.py):
  x(vd)   = xsat tanh(w/xsat),  w = (vd - vos)/vfs (1 + cv1 (vd - vos) + cv2 (vd - vos)^2)
  n1..d2  = Pade polynomial + the synthesiser's error (copy A) + the converter's error (B - A),
            each a polynomial in x of degree 5
  Iexp    = Iref sqrt(n1 n2/(d1 d2)) exp(ec(x)),  ec a polynomial in x of degree 8
  G       = g0 (Iexp/Iref) exp(eg(u)),  u = ln(Iexp/Iref),  eg a polynomial in u of degree 3 without constant
  f_p     = the gain's -3 dB frequency at x = 0
model/rampex.va is compiled by OpenVAF, its law deck run over the law bench's control voltages, the
transistors' law (the law bench's two amplifiers, benches/model/tlaw.sp, x from the converter deck) run
at the same corner, and printed:
  agree_db      largest |model gain - transistor gain| (dB) where the transistors' x is within +/-2
  model_pade_err_db, tran_pade_err_db   each law against rampex/pade.py (gain at x = 0 removed)
  and every fitted parameter (model_<name> = value), also written to model_params.txt in the run folder.
Exits non-zero when a simulation, a compile or a fit fails.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rampex import measure, modelfit  # noqa: E402

ROOT = os.getcwd()
POLYS = modelfit.POLYS
STRIDE = 2          # the polysyn, core and gain decks take every STRIDE-th point of the converter's sweep
IX0 = 30 // STRIDE  # their point vd = 0 (the converter's sweep: -0.45 V + 30 x 15 mV)
# a line of an ngspice log that voids its run: an error, an aborted analysis, a failed convergence
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|source stepping failed|"
                       r"no convergence|singular matrix|could not find a valid modelname", re.I)
N_CONV = 61         # points of the converter's sweep and of both laws (-0.45 to 0.45 V in 15 mV)
N_AC = 201          # points of the gain deck's .ac (10 kHz to 1 GHz, 40 a decade)
DELIVER_TOL = 2e-3  # a bench source's delivered current against its target, relative
# largest residual of each fit for the fit to stand: x (units of x), polys (Iref), core and gain (neper)
FIT_TOL = {"x": 0.03, "polys": 0.01, "core": 0.01, "gain": 0.01}
X_AGREE = 2.0       # the model row: over |x| <= 2 of the transistors


class BenchError(RuntimeError):
    pass


def deck(work, name, src, subs=None, title=None, cells=True):
    """Write a deck: the title, the corner's header, the cells (unless cells is False), then the body of
    `src` with $ROOT and each @KEY@ of `subs` replaced. Returns its path."""
    body = open(os.path.join(ROOT, src)).read().split("\n", 1)[1]
    body = body.replace("$ROOT", ROOT)
    for k, v in (subs or {}).items():
        body = body.replace("@%s@" % k, str(v))
    left = re.findall(r"@[A-Z0-9]+@", body)
    if left:
        raise BenchError("%s: unfilled %s" % (src, ", ".join(sorted(set(left)))))
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as f:
        f.write("%s (written by benches/model.py from %s)\n.include %s\n%s%s"
                % (title or "model " + name, src, os.environ["SIGNOFF_HEADER"],
                   ".include %s\n" % os.environ["SIGNOFF_NETLIST"] if cells else "", body))
    return path


def ngspice(work, path, outputs):
    """Run a deck in batch mode; the named output files must be new. Returns stdout."""
    for o in outputs:
        if os.path.exists(os.path.join(work, o)):
            os.remove(os.path.join(work, o))
    r = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    log = path[:-3] + ".log"
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError("ngspice exit %d on %s (see %s)" % (r.returncode, path, log))
    bad = [line for line in (r.stdout + r.stderr).splitlines() if LOG_ERROR.search(line)]
    if bad:
        raise BenchError("%s: %s (see %s)" % (path, bad[0].strip(), log))
    for o in outputs:
        if not os.path.exists(os.path.join(work, o)):
            raise BenchError("%s wrote no %s (see %s)" % (path, o, log))
    return r.stdout


def figure(stdout, name):
    m = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name), stdout, re.M)
    if len(m) != 1:
        raise BenchError("expected one figure %s, found %d" % (name, len(m)))
    return float(m[0])


def sources(targets):
    """Bench current sources over the sweep index: for each tag, a B source whose current is the target
    at the index (pwl in v(idx)) less what its 10 MOhm in parallel (from the source supply) passes at the
    voltage that the node had in the preceding deck, a 0 V ammeter Vm<tag> into the node, and 20 fF of
    wire. targets: {tag: (node, currents, expected node voltages, supply)}."""
    lines = []
    for tag, (node, vals, vest, vsup) in targets.items():
        src = np.asarray(vals) - (vsup - np.asarray(vest)) / 10e6
        pairs = ", ".join("%d, %.9e" % (k, v) for k, v in enumerate(src))
        lines.append("B%s vsrc s%s I = pwl(v(idx), %s)" % (tag, tag, pairs))
        lines.append("R%s vsrc s%s 10meg" % (tag, tag))
        lines.append("Vm%s s%s %s 0" % (tag, tag, node))
        lines.append("Cw_%s %s 0 20f" % (tag, node))
    return "\n".join(lines)


def driven(work, name, src, targets, read, subs=None):
    """Run a deck with bench sources at `targets`; `read` returns the delivered currents {tag: values}
    and the rest of the run's data. Each delivered current must be within DELIVER_TOL of its target."""
    n = len(next(iter(targets.values()))[1])
    subs = dict(subs or {}, LAST=n - 1, SOURCES=sources(targets))
    out = ngspice(work, deck(work, name, src, subs), [name + ".txt"])
    got, data = read()
    worst = max(np.max(np.abs(got[t] - targets[t][1]) / np.abs(targets[t][1])) for t in targets)
    if worst > DELIVER_TOL:
        raise BenchError("%s: a source delivers %.2g off its target" % (name, worst))
    return out, data


def table(work, name, columns, rows):
    """A wrdata file of the run folder, which must hold `rows` points (a .dc sweep cut short holds fewer)."""
    scale, cols = measure.read_table(os.path.join(work, name), columns)
    if len(scale) != rows:
        raise BenchError("%s holds %d points, not %d" % (name, len(scale), rows))
    return scale, cols


def converter(work):
    """The v2i deck: vd, the delivered ixp and ixn, the Iref the bias cell receives and its iref port
    voltage, the polysyn's input voltages and the supply."""
    ngspice(work, deck(work, "v2i", "benches/model/v2i.sp"), ["v2i.txt"])
    vd, (_, ixp, ixn, iin, _, vlp, vln, vsup, vir) = table(work, "v2i.txt", 9, N_CONV)
    return vd, ixp, ixn, float(np.mean(iin)), float(np.mean(vir)), vlp, vln, float(np.mean(vsup))


def synthesiser(work, ixp, ixn, iu, vlp, vln, vsup):
    """The polysyn deck: copies A (the inputs' sum at 3 Iref) and B (the converter's currents)."""
    x = (ixp - ixn) / iu
    targets = {"xpa": ("ixpa", iu * (1.5 + x / 2), vlp, vsup), "xna": ("ixna", iu * (1.5 - x / 2), vln, vsup),
               "xpb": ("ixpb", ixp, vlp, vsup), "xnb": ("ixnb", ixn, vln, vsup)}

    def read():
        _, c = table(work, "polysyn.txt", 17, len(ixp))
        got = {"xpa": c[1], "xna": c[2], "xpb": c[7], "xnb": c[8]}
        return got, (c[1], c[2], dict(zip(POLYS, c[3:7])), c[7], c[8], dict(zip(POLYS, c[9:13])),
                     dict(zip(POLYS, c[13:17])))
    return driven(work, "polysyn", "benches/model/polysyn.sp", targets, read)[1]


def core(work, outs, vin, vsup):
    """The core deck: the synthesiser's outputs (copy B) into the core; Iexp into the gain cell."""
    targets = {t: (t, outs[t], vin[t], vsup) for t in POLYS}

    def read():
        _, c = table(work, "core.txt", 7, len(outs["n1"]))
        return dict(zip(POLYS, c[1:5])), (dict(zip(POLYS, c[1:5])), c[5], c[6])
    return driven(work, "core", "benches/model/core.sp", targets, read)[1]


def signal(work, iexp, vie, vsup):
    """The gain deck: gmtx + gain cell with the core's Iexp; gain, pole, output common mode."""
    targets = {"ea": ("iexpa", iexp, vie, vsup), "eb": ("iexpb", iexp, vie, vsup)}

    def read():
        _, c = table(work, "gain.txt", 4, len(iexp))
        return {"ea": c[1], "eb": c[2]}, (c[1], c[3])
    out, (ie, g) = driven(work, "gain", "benches/model/gain.sp", targets, read, {"IX0": IX0})
    f, (gac,) = table(work, "gainac.txt", 1, N_AC)
    lev = gac[0] / np.sqrt(2.0)
    below = np.nonzero(gac < lev)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("gain deck: the gain does not fall 3 dB within the .ac sweep")
    k = below[0]
    # -3 dB frequency by interpolation in log f between the two points about the level
    fp = 10 ** np.interp(lev, [gac[k], gac[k - 1]], [np.log10(f[k]), np.log10(f[k - 1])])
    return ie, g, fp, figure(out, "vocm_v"), figure(out, "vicm_v")


def fit(d):
    """The model's parameters from the decks' data (currents in units of the Iref that the v2i deck's
    bias cell receives). Prints each fit's largest residual; raises FitError where a fit does not
    follow its data within FIT_TOL."""
    iu = d["iu"]
    xv = (d["ixp"] - d["ixn"]) / iu
    p = modelfit.ideal()
    p.update(modelfit.fit_converter(d["vd"], xv))
    xa = (d["pxa"] - d["pna"]) / iu
    xb = (d["pxb"] - d["pnb"]) / iu
    a = {q: d["a_" + q] / iu for q in POLYS}
    b = {q: d["b_" + q] / iu for q in POLYS}
    p.update(modelfit.fit_polys(xa, a, xb, b))
    cin = {q: d["c_" + q] / iu for q in POLYS}
    k = d["iexp"] / iu
    p["e_core"] = modelfit.fit_core(xb, cin, k)
    p["g0"], p["e_gain"] = modelfit.fit_gain(d["ie"] / iu, d["g"])
    p["fp"], p["vocm"], p["vicm"] = d["fp"], d["vocm"], d["vicm"]
    p["iref0"], p["viref"] = d["iu"], d["viref"]
    res = {
        "x": np.max(np.abs(modelfit.converter_x(d["vd"], *(p[n] for n in modelfit.CONVERTER)) - xv)),
        "polys": max(np.max(np.abs(modelfit.polys_at(xb, p)[q] - b[q])) for q in POLYS),
        "core": np.max(np.abs(modelfit.poly(p["e_core"], xb) - (np.log(k) - 0.5 * np.log(
            cin["n1"] * cin["n2"] / (cin["d1"] * cin["d2"]))))),
        "gain": np.max(np.abs(np.log(np.abs(p["g0"]) * d["ie"] / iu)
                              + modelfit.poly(p["e_gain"], np.log(d["ie"] / iu)) - np.log(np.abs(d["g"])))),
    }
    for name, r in res.items():
        print("fit_resid_%s = %.5f" % (name, r))
        if r > FIT_TOL[name]:
            raise modelfit.FitError("the %s fit is %.4g off its data (at most %g)" % (name, r, FIT_TOL[name]))
    return p


def compile_model(work):
    osdi = os.path.join(work, "rampex.osdi")
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not installed")
    r = subprocess.run(["openvaf", os.path.join(ROOT, "model", "rampex.va"), "-o", osdi],
                       capture_output=True, text=True)
    with open(os.path.join(work, "openvaf.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(osdi):
        raise BenchError("openvaf failed on model/rampex.va (see openvaf.log)")
    return osdi


def law_pair(work, p, d):
    """The model's law (model deck law) and the transistors' (model deck tlaw: the law bench's two
    amplifiers) at the corner, over the law bench's control voltages; x of each control voltage from the
    converter deck (d). Returns vd, g of the model and vd, x, g of the transistors."""
    osdi = compile_model(work)
    with open(os.path.join(work, "model_params.txt"), "w") as f:
        f.write("* RAMPEX model card at this corner, written by benches/model.py (fitted from its block decks)\n")
        f.write(modelfit.card(p))
    ngspice(work, deck(work, "mlaw", "benches/model/law.sp",
                       {"OSDI": osdi, "MODEL": modelfit.card(p), "VLO": -0.45, "VHI": 0.45, "STEP": 0.015,
                        "OUT": "mlaw.txt"}, cells=False), ["mlaw.txt"])
    vdm, (gm,) = table(work, "mlaw.txt", 1, N_CONV)
    ngspice(work, deck(work, "tlaw", "benches/model/tlaw.sp"), ["tlaw.txt"])
    vdt, (gt,) = table(work, "tlaw.txt", 1, N_CONV)
    if len(vdt) != len(d["vd"]) or np.max(np.abs(vdt - d["vd"])) > 1e-9:
        raise BenchError("the transistors' law and the converter deck differ in their control voltages")
    return vdm, gm, vdt, (d["ixp"] - d["ixn"]) / d["iu"], gt


def blocks(work):
    """The four block decks in a row, each fed with what the one before delivered: the converter over
    the whole sweep, the others at every STRIDE-th point of it. Returns their data (also written to
    fitdata.npz in the run folder)."""
    d = {}
    d["vd"], d["ixp"], d["ixn"], d["iu"], d["viref"], vlp, vln, vsup = converter(work)
    k = slice(None, None, STRIDE)
    (d["pxa"], d["pna"], a, d["pxb"], d["pnb"], b, vin) = synthesiser(work, d["ixp"][k], d["ixn"][k], d["iu"],
                                                                   vlp[k], vln[k], vsup)
    cin, d["iexp"], vie = core(work, b, vin, vsup)
    d["ie"], d["g"], d["fp"], d["vocm"], d["vicm"] = signal(work, d["iexp"], vie, vsup)
    for q in POLYS:
        d["a_" + q], d["b_" + q], d["c_" + q] = a[q], b[q], cin[q]
    np.savez(os.path.join(work, "fitdata.npz"), **d)
    return d


def main():
    work = os.environ["SIGNOFF_DIR"]
    d = blocks(work)
    p = fit(d)
    vdm, gm, vdt, xt, gt = law_pair(work, p, d)
    agree = modelfit.agree_db(vdt, xt, gt, vdm, gm, X_AGREE)
    xm = modelfit.converter_x(vdm, *(p[n] for n in modelfit.CONVERTER))
    print("agree_db = %.4f" % agree)
    print("model_pade_err_db = %.4f" % measure.law_error_db(xm, 20 * np.log10(np.abs(gm))))
    print("tran_pade_err_db = %.4f" % measure.law_error_db(xt, 20 * np.log10(np.abs(gt))))
    print("fp_mhz = %.4f" % (p["fp"] / 1e6))
    for name, v in modelfit.flat(p):
        print("model_%s = %.6g" % (name, v))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, modelfit.FitError) as e:
        print("model bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
