#!/usr/bin/env python3
"""Command bench: the phase margin of each internal feedback loop of a cell (rampex/loopgain.py).

    python3 benches/loopgain.py DECK

run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set). DECK is a
plain ngspice deck with these directive lines:
    *@cell NAME               the cell whose loops are opened (as listed in the bench's `cell`)
    *@loop LOOP PATH PIN [drives]
                              one loop: the pin (d, g, s, b of a MOS, or a number) of the device at PATH
                              (instance names from the cell down, joined by '.') is opened; 'drives'
                              where that pin drives its net (a drain, a follower's source: the signal
                              runs from the pin into the net), none where the net drives the pin (a
                              gate). A MOS drain must say 'drives' (rampex/loopgain.py, orientation)
    *@points P1 P2 ...        the points each loop is measured at
and these words, replaced before each run:
    @HEADER@  @CELLS@         the files signoff gives (models and corner; the cells)
    @OPENED@  @OPEN@          the opened copy's file and subcircuit name; its ports are the cell's, then
                              the driver side (y) and the opened pin (x)
    @LOOP@    @DIR@           the loop's name; the folder the deck must write its data to
For each loop the deck runs once. At each point it joins y and x through `Vinj lx ly dc 0 ac 1` and
`Iinj 0 ly dc 0 ac 0`, runs .ac and writes `wrdata @DIR@/lg_@LOOP@_P_v.txt v(lx) v(ly)`, then with
Vinj at ac 0 and Iinj at ac 1 runs .ac again and writes `wrdata @DIR@/lg_@LOOP@_P_i.txt i(vinj)`.
Printed, for every loop and point: pm_LOOP_P_deg, ugf_LOOP_P_mhz (0 when |T| never reaches 1),
tmax_LOOP_P (the largest |T|) and dcsign_LOOP_P (+1 for negative feedback at low frequency; -1 when the
opened loop is positive feedback there, and pm is then T's phase distance from -1: rampex/loopgain.py);
and for every loop pm_LOOP_least_deg, the least of its points. Lines the deck prints as 'name = number' are passed on. Nothing is
printed, and the command exits 1, when a run fails or any point's data is missing or unreadable.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from rampex import loopgain as lg  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
"""
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def directives(text):
    cell, loops, points = None, [], None
    for line in text.splitlines():
        tok = line.split()
        if not tok or not tok[0].startswith("*@"):
            continue
        key = tok[0][2:]
        if key == "cell" and len(tok) == 2:
            cell = tok[1]
        elif key == "loop" and (len(tok) == 4 or (len(tok) == 5 and tok[4] == "drives")):
            drives = len(tok) == 5
            if tok[3].lower() == "d" and not drives:
                raise lg.LoopError("loop %s opened at a drain, which drives its net: say 'drives'" % tok[1])
            loops.append((tok[1], tok[2].split("."), tok[3], drives))
        elif key == "points" and len(tok) >= 2:
            points = tok[1:]
        else:
            raise lg.LoopError("unread directive: %s" % line.strip())
    if not cell or not loops or not points:
        raise lg.LoopError("the deck needs *@cell, *@loop and *@points")
    return cell, loops, points


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 2
    deck_text = open(argv[1]).read()
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    cell, loops, points = directives(deck_text)
    netlist = open(cells).read()
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    figures, passed = [], []
    for loop, path, pin, drives in loops:
        name, text = lg.open_cell(netlist, cell, path, pin, suffix="_open_" + loop)
        opened = os.path.join(work, "open_%s.spice" % loop)
        with open(opened, "w") as f:
            f.write("* bench copy of %s with %s's pin %s opened (written by benches/loopgain.py)\n"
                    % (cell, ".".join(path), pin) + text)
        for p in points:
            for s in ("v", "i"):
                fn = os.path.join(work, "lg_%s_%s_%s.txt" % (loop, p, s))
                if os.path.exists(fn):
                    os.remove(fn)
        deck = (deck_text.replace("@HEADER@", header).replace("@CELLS@", cells)
                .replace("@OPENED@", opened).replace("@OPEN@", name)
                .replace("@LOOP@", loop).replace("@DIR@", work))
        deckfile = os.path.join(work, "loop_%s.sp" % loop)
        with open(deckfile, "w") as f:
            f.write(deck)
        run = subprocess.run(["ngspice", "-b", deckfile], cwd=work, capture_output=True, text=True)
        with open(os.path.join(work, "loop_%s.log" % loop), "w") as f:
            f.write(run.stdout + run.stderr)
        if run.returncode != 0:
            print("loop %s: ngspice exit %d (see loop_%s.log)" % (loop, run.returncode, loop))
            return 1
        for line in run.stdout.splitlines():
            if FIGURE.match(line):
                passed.append(line.strip())
        least = None
        for p in points:
            f1, (vx, vy) = lg.read_wrdata(os.path.join(work, "lg_%s_%s_v.txt" % (loop, p)), 2)
            f2, (iv,) = lg.read_wrdata(os.path.join(work, "lg_%s_%s_i.txt" % (loop, p)), 1)
            if len(f1) != len(f2) or abs(f1 - f2).max() > 1e-6 * f1.max():
                raise lg.LoopError("loop %s point %s: the two runs' frequencies differ" % (loop, p))
            pm, fu, tmax, sign = lg.margin(f1, lg.loop_gain(vx, vy, iv, device_drives=drives))
            figures += ["pm_%s_%s_deg = %.2f" % (loop, p, pm),
                        "ugf_%s_%s_mhz = %.4g" % (loop, p, fu / 1e6),
                        "tmax_%s_%s = %.4g" % (loop, p, tmax),
                        "dcsign_%s_%s = %d" % (loop, p, sign)]
            least = pm if least is None else min(least, pm)
        figures.append("pm_%s_least_deg = %.2f" % (loop, least))
    for line in passed + figures:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (lg.LoopError, OSError, KeyError) as e:
        print("loopgain: %s" % e)
        sys.exit(1)
