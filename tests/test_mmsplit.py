"""benches/mmsplit.py: mismatch kept in one block alone.

Runs ngspice with the kit's continuous models (tt, mismatch on, seed 1) on tests/cases/mmsplit_cells.spice
as given and as rewritten for one block, and checks that the rewritten cells leave every other block's
device at its nominal current while the kept block's device draws the same mismatch as in the full run.
"""
import importlib.util
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("mmsplit", os.path.join(ROOT, "benches", "mmsplit.py"))
mmsplit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmsplit)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
DEVICE = {"bias": "xbias.x1.xm1", "v2i": "xv2i.xm1", "polysyn": "xpolysyn.xm1", "expcore": "xexpcore.xm1",
          "gmtx": "xgmtx.xm1", "gaincell": "xgaincell.xm1"}


def header(switch):
    c = os.path.join(KIT, "continuous")
    lines = [".param MC_MM_SWITCH=%d" % switch, ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"):
        lines.append(".include %s/%s.spice" % (c, f))
    lines += [".include %s/corners/tt.spice" % KIT, ".option seed=1", ".temp 27"]
    return "\n".join(lines) + "\n"


def currents(tmp_path, tag, switch, cells):
    (tmp_path / ("cells_%s.spice" % tag)).write_text(cells)
    inst = "".join("X%s d g 0 %s\n" % (b, b) for b in mmsplit.BLOCKS)
    prints = " ".join("@m.%s.msky130_fd_pr__nfet_01v8_lvt[id]" % DEVICE[b] for b in mmsplit.BLOCKS)
    deck = tmp_path / ("t_%s.sp" % tag)
    deck.write_text("mmsplit test\n" + header(switch) + ".include cells_%s.spice\nVg g 0 0.6\nVd d 0 0.9\n%s"
                    ".control\nop\nprint %s\n.endc\n.end\n" % (tag, inst, prints))
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    out = {}
    for b in mmsplit.BLOCKS:
        m = re.search(r"@m\.%s\.msky130_fd_pr__nfet_01v8_lvt\[id\] = ([-+0-9.eE]+)" % re.escape(DEVICE[b]),
                      r.stdout)
        assert m, "no current of %s in:\n%s" % (b, r.stdout)
        out[b] = float(m.group(1))
    return out


def test_mismatch_in_one_block(tmp_path):
    cells = open(os.path.join(ROOT, "tests", "cases", "mmsplit_cells.spice")).read()
    nominal = currents(tmp_path, "nom", 0, cells)
    full = currents(tmp_path, "all", 1, cells)
    assert all(abs(full[b] / nominal[b] - 1) > 1e-3 for b in mmsplit.BLOCKS)   # each unit draws mismatch
    for keep in ("bias", "expcore"):
        one = currents(tmp_path, keep, 1, mmsplit.only(cells, keep))
        for b in mmsplit.BLOCKS:
            want = full[b] if b == keep else nominal[b]
            assert one[b] == pytest.approx(want, rel=1e-9), (keep, b)


def test_missing_block_is_an_error():
    with pytest.raises(SystemExit):
        mmsplit.only(".subckt bias a b\n.ends\n", "bias")
