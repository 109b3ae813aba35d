"""Command bench gainsplit: the gain at x = 0 under mismatch in one block at a time.

Run by signoff once for each mismatch sample (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; the
header of a sample turns the kit's mismatch on, MC_MM_SWITCH = 1, with the sample's seed). For each
block B of BLOCKS it writes a copy of the cells in which every other block's subcircuit line carries the
parameter MC_MM_SWITCH=0: ngspice takes a subcircuit's own parameter before the global one, in that
subcircuit and in every subcircuit it calls, so only B's devices draw their mismatch. It then runs the
gain deck (benches/gain0.sp, the gain at x = 0 set by vctlp = vctln, 1 MHz .ac) on that copy, and once
on the cells as given (mismatch everywhere), and prints
    gain_db_all = ...        gain_db_<block> = ...     (dB, one sample)
The sigma of each over the samples is taken by records/mmsplit_table.py (make mismatch-split).
It exits non-zero when a run fails or a figure is missing, or when a block's subcircuit line is not in
the cells.
"""
import os
import re
import subprocess
import sys

BLOCKS = ["bias", "v2i", "polysyn", "expcore", "gmtx", "gaincell"]
DECK = "benches/gain0.sp"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
GAIN = re.compile(r"^\s*gain_db\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def only(netlist, block):
    """The cells with mismatch kept in `block` alone: MC_MM_SWITCH=0 on every other block's line."""
    out = netlist
    for other in BLOCKS:
        if other == block:
            continue
        pat = re.compile(r"^(\.subckt\s+%s\s[^\n]*)$" % re.escape(other), re.M | re.I)
        if len(pat.findall(out)) != 1:
            raise SystemExit("gainsplit: the cells hold no single .subckt line of %s" % other)
        out = pat.sub(lambda m: m.group(1) + " MC_MM_SWITCH=0", out)
    return out


def run(work, tag, header, cells_file):
    body = open(DECK).read().split("\n", 1)[1]                   # the gain deck without its title line
    body = body.replace("$ROOT", os.getcwd())
    deck = os.path.join(work, "gain_%s.sp" % tag)
    with open(deck, "w") as f:
        f.write("gainsplit %s (written by benches/mmsplit.py)\n.include %s\n.include %s\n%s"
                % (tag, header, cells_file, body))
    r = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "gain_%s.log" % tag), "w") as f:
        f.write(r.stdout + r.stderr)
    m = GAIN.findall(r.stdout)
    if r.returncode != 0 or len(m) != 1:
        raise SystemExit("gainsplit %s: ngspice exit %d, %d gain figures (see gain_%s.log)"
                         % (tag, r.returncode, len(m), tag))
    return float(m[0])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    netlist = open(cells).read()
    print("gain_db_all = %.5f" % run(work, "all", header, cells))
    for block in BLOCKS:
        fn = os.path.join(work, "cells_%s.spice" % block)
        with open(fn, "w") as f:
            f.write("* the cells with mismatch in %s alone (written by benches/mmsplit.py)\n" % block
                    + only(netlist, block))
        print("gain_db_%s = %.5f" % (block, run(work, block, header, fn)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
