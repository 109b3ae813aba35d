"""Layout of RAMPEX's exponential core (cells/expcore.spice), drawn with klayout.db alone.

Reads the core's netlist (the schematic is the one source of the devices and their nets), draws every
MOS in rows (one finger, or equal fingers where wider than WMAX), and wires each net on tracks:
  - loop devices (nfet_01v8_lvt, L = 19 um) apart from the rest. Where their bodies are on their sources
    (the square-root-domain core), each loop has a row: its devices split in two fingers placed
    A B C D D C B A about the row's centre, each finger in its own isolated p-well with a p tap on each
    side, under one deep n-well. Where their bodies are on vss (the four-loop core in the amplifier), the
    schematic's whole 2.9/19 units are drawn as they are (no split finger, so the drawn units stay in the
    schematic's model bin), two loops side by side in a band of two rows inside one p-tap guard ring, a
    dummy unit at each end of each loop (one dummy between the two loops serves both), both rows facing
    one channel between them that carries the loops' nets. Each loop's units stand point-symmetric about
    the loop's centre (CENTROID):
      divider (A 2, B 4, C 4, D 2 units)     upper B C A D C B, lower B C D A C B: every device
                                             common-centroid, A and D a cross-coupled pair;
      GM1, GM2, W (A 1, B 2, C 2, D 1 unit)  upper B A C, lower C D B: B and C common-centroid; A and D,
                                             one unit each, cannot be: they stand in the centre column,
                                             A above D, so the loop's side A + D has the centroid of its
                                             side B + C and a linear gradient cancels in the loop's
                                             relation VgsA + VgsD = VgsB + VgsC.
    Splitting A and D into half-width fingers would put them in another model bin than the loop's other
    units; splitting every unit doubled the rows' length and the wiring (doc/failures.md, expcore).
    The bands stand at the right of the array, next to the trunks, the divider's band above the GM
    loops' (nearer the rows its nets also reach);
  - every other nfet in rows inside a p-tap guard ring, every pfet in rows inside an n-well with an
    n-tap ring on vdd;
  - each terminal rises on metal 2 into the channel above its row (a band's: between its rows), where each
    net of that row has one horizontal metal-3 track; a net in more than one row, or a port, also has one vertical metal-4 trunk
    at the right of the array, joined to each of its tracks; ports are labelled on their trunk's metal 4.
It also writes the cell as drawn for LVS (build/lvs/expcore.spice): cells/expcore.spice without its
estimated wire loads (the Cw_* capacitors), which the drawn wiring replaces; a generated file, never
edited by hand.
Run: $PYTHON_EXE layout/expcore.py [cells/expcore.spice] [build/gds/expcore.gds] [build/lvs/expcore.spice]
(make layout)
"""
import os
import re
import sys

import klayout.db as db

# ---- kit layers (sky130A GDS numbers) --------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "m4lbl": (71, 5), "m4pin": (71, 16), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# ---- rules used (um), from the kit's DRC deck ---------------------------------------------------------
SD = 0.29          # diffusion past the gate: 0.055 licon to gate + 0.17 licon + 0.065 diff enclosure
ENDCAP = 0.13      # poly past the diffusion
GAP = 0.66         # diffusion to diffusion inside a row (>= 0.27), room for the metal-2 risers
PAD_Y = 0.35       # gate contact pad: its bottom above the diffusion (licon on poly to diff >= 0.19)
PAD_H = 0.35
RING = 0.42        # tap ring width: the tap encloses its contacts by 0.12 (licon.7)
RING_GAP = 0.6     # diffusion to ring tap (>= 0.27 with the implants apart)
M3_W, M3_P = 0.40, 0.80      # metal-3 track width and pitch (via2 enclosure 0.065)
M4_W, M4_P = 0.40, 0.80      # metal-4 trunk width and pitch
ROW_W = 260.0      # row length before a new row starts
STAGGER = 5.0      # a band's upper row to the right of its lower row: every riser of one row 4 um or more
                   # from the other's (source, gate and drain columns at -0.15, 9.5, 19.15 um of a 20.24 um pitch)
WMAX = 20.0        # widest finger: its middle stays within 15 um of the row's tap ring
# isolated p-wells (loop devices with the body on the source): each finger in its own p-well island
# inside one deep n-well, islands apart by n-well; a p tap in each island carries the body
TAPW = 0.42        # island p tap width (contacts enclosed by 0.125)
TAPGAP = 0.5       # p tap to the device's diffusion (implants 0.25 apart)
ISL_M = 0.45       # island edge past the diffusion and the gate pad (diff to n-well >= 0.34)
ISL_GAP = 1.2      # n-well between islands (>= 0.84)
DNW_M = 1.6        # deep n-well edge past the islands (the n-well over its edge >= 1.03 inside)


def snap(v, grid=0.005):
    """The kit's manufacturing grid: 5 nm."""
    return round(v / grid) * grid


class Layout:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.lay = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.flip = False       # draw_mos draws upside down while set

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.lay[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, encl):
        """An array of square cuts centred in the box shrunk by encl (at least one)."""
        xs, ys, xe, ye = x1 + encl, y1 + encl, x2 - encl, y2 - encl
        nx = max(1, int((xe - xs + space + 1e-9) // (size + space)))
        ny = max(1, int((ye - ys + space + 1e-9) // (size + space)))
        ox = snap((xs + xe) / 2 - (nx * size + (nx - 1) * space) / 2)
        oy = snap((ys + ye) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (size + space), oy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, text, x, y):
        self.top.shapes(self.lay["m4lbl"]).insert(db.DText(text, db.DTrans(x, y)))
        self.box("m4pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)


# ---- the netlist ----------------------------------------------------------------------------------
class Device:
    def __init__(self, name, model, d, g, s, b, w, l):
        self.name, self.model, self.d, self.g, self.s, self.b, self.w, self.l = name, model, d, g, s, b, w, l


def read_subckts(path):
    """{name: (ports, [(instance, nodes, subckt, params)])} of a SPICE file's .subckt blocks."""
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            cur = words[1]
            subs[cur] = (words[2:], [])
        elif key == ".ends":
            cur = None
        elif cur and key.startswith("x"):
            params = {k.lower(): v for k, v in (w.split("=") for w in words if "=" in w)}
            pos = [w for w in words[1:] if "=" not in w]
            subs[cur][1].append((words[0], pos[:-1], pos[-1], params))
        elif cur and key[0] in "cr":
            continue            # estimated wire loads: not drawn (the drawn core has its own wiring)
        elif cur:
            raise SystemExit("%s: element %s cannot be drawn" % (path, words[0]))
    return subs


def flatten(subs, name, nets=None, prefix=""):
    ports, insts = subs[name]
    nets = nets or {p: p for p in ports}
    out = []
    for inst, nodes, sub, params in insts:
        mapped = [nets.get(n, prefix + n) for n in nodes]
        if sub.startswith("sky130_fd_pr__"):
            d, g, s, b = mapped
            out.append(Device(prefix + inst, sub, d, g, s, b, float(params["w"]), float(params["l"])))
        else:
            sports = subs[sub][0]
            out += flatten(subs, sub, dict(zip(sports, mapped)), prefix + inst + ".")
    return out


# ---- devices --------------------------------------------------------------------------------------
def draw_mos(L, dev, x0, y0, dummy=False):
    """One finger, gate along y at x0..x0+l, diffusion y0..y0+w. Returns its pins:
    [(net, x, y)] at the top of each source/drain column and at the gate pad; drawn upside down
    (pins at the bottom, gate pad below the diffusion) while L.flip is set (a band's upper row)."""
    w, l = dev.w, dev.l
    flip = L.flip
    L.box("diff", x0 - SD, y0, x0 + l + SD, y0 + w)
    L.box("poly", x0, y0 - ENDCAP, x0 + l, y0 + w + ENDCAP)
    pins = []
    for xc, net in ((x0 - SD / 2 - 0.005, dev.s), (x0 + l + SD / 2 + 0.005, dev.d)):
        L.cuts("licon", xc - 0.085, y0, xc + 0.085, y0 + w, 0.17, 0.17, 0.06)
        L.box("li", xc - 0.085, y0 - 0.03, xc + 0.085, y0 + w + 0.03)     # 0.08 past the end contacts (li.5)
        L.cuts("mcon", xc - 0.085, y0, xc + 0.085, y0 + w, 0.17, 0.19, 0.06)
        L.box("m1", xc - 0.115, y0, xc + 0.115, y0 + w)
        pins.append((net, xc, y0 + 0.2 if flip else y0 + w - 0.2))
    py = y0 - PAD_Y - PAD_H if flip else y0 + w + PAD_Y
    pw = min(1.0, l) / 2
    xc = x0 + l / 2
    L.box("poly", xc - pw, py if flip else y0 + w, xc + pw, y0 if flip else py + PAD_H)
    L.cuts("licon", xc - pw, py, xc + pw, py + PAD_H, 0.17, 0.17, 0.09)
    L.box("npc", xc - pw - 0.1, py - 0.1, xc + pw + 0.1, py + PAD_H + 0.1)
    L.box("li", xc - pw, py, xc + pw, py + PAD_H)
    L.cuts("mcon", xc - pw, py, xc + pw, py + PAD_H, 0.17, 0.19, 0.06)
    L.box("m1", xc - max(pw, 0.2), py - 0.03, xc + max(pw, 0.2), py + PAD_H + 0.03)
    pins.append((dev.g, xc, py + PAD_H / 2))
    return pins


def ring(L, x1, y1, x2, y2, kind):
    """A tap ring (p tap for 'n' rows, n tap for 'p' rows) of width RING on the box's edge."""
    imp = "psdm" if kind == "n" else "nsdm"
    t = RING
    sides = ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2))
    for k, (a, b, c, d) in enumerate(sides):
        L.box("tap", a, b, c, d)
        L.box("li", a, b, c, d)
        L.box("m1", a, b, c, d)
        if k >= 2:
            b, d = b + t + 0.1, d - t - 0.1
        L.cuts("licon", a, b, c, d, 0.17, 0.17, 0.125)
        L.cuts("mcon", a, b, c, d, 0.17, 0.19, 0.125)
        L.box(imp, a - 0.125, b - 0.125 if k < 2 else y1 - 0.125, c + 0.125, d + 0.125 if k < 2 else y2 + 0.125)


# ---- placement and wiring --------------------------------------------------------------------------
def via_m1_m2(L, x, y):
    L.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    L.box("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    L.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via_m2_m3(L, x, y):
    L.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    L.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    L.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_m3_m4(L, x, y):
    L.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    L.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    L.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def island_row(L, devs, y, proto):
    """A row of loop fingers, each in its own p-well island with a p tap for its body. Returns the
    pins, the islands and the row's top; the deep n-well and n-well are drawn once for all such rows."""
    pins, islands = [], []
    h = max(d.w for d in devs if d) + PAD_Y + PAD_H
    ry = y + DNW_M + ISL_M + 0.53
    x = DNW_M + ISL_M + TAPW + TAPGAP + SD
    for dev in devs:
        if dev is None:
            dev = Device("dummy", proto.model, "vss", "vss", "vss", "vss", proto.w, proto.l)
        pins += draw_mos(L, dev, x, ry)
        w = dev.w
        L.box("nsdm", x - SD - 0.125, ry - 0.125, x + dev.l + SD + 0.125, ry + w + 0.125)
        L.box("lvtn", x - SD - 0.18, ry - ENDCAP - 0.18, x + dev.l + SD + 0.18, ry + w + ENDCAP + 0.18)
        # a p tap on each side of the finger (no n diffusion 15 um or more from a tap, LU.2.1)
        tx1 = x - SD - TAPGAP - TAPW
        tx2 = x + dev.l + SD + TAPGAP
        for tx in (tx1, tx2):
            L.box("tap", tx, ry, tx + TAPW, ry + w)
            L.box("li", tx, ry, tx + TAPW, ry + w)
            L.box("m1", tx, ry, tx + TAPW, ry + w)
            L.cuts("licon", tx, ry, tx + TAPW, ry + w, 0.17, 0.17, 0.125)
            L.cuts("mcon", tx, ry, tx + TAPW, ry + w, 0.17, 0.19, 0.125)
            L.box("psdm", tx - 0.125, ry - 0.125, tx + TAPW + 0.125, ry + w + 0.125)
        # both taps join on metal 1 under the gate pad's level; one pin carries the body
        L.box("m1", tx1, ry - 0.3 - 0.23, tx2 + TAPW, ry - 0.3)
        L.box("m1", tx1, ry - 0.53, tx1 + TAPW, ry)
        L.box("m1", tx2, ry - 0.53, tx2 + TAPW, ry)
        pins.append((dev.b, tx1 + TAPW / 2, ry + w - 0.2))
        islands.append(db.DBox(tx1 - ISL_M, ry - 0.53 - ISL_M, tx2 + TAPW + ISL_M, ry + h + ISL_M))
        x += dev.l + 2 * SD + 2 * (TAPW + TAPGAP + ISL_M) + ISL_GAP
    # n tap on vdd over the row, in the n-well between the islands and the channel
    ny = ry + h + ISL_M + 0.6
    xr = x - ISL_GAP + DNW_M - ISL_M - TAPW - TAPGAP - SD
    L.box("tap", DNW_M, ny, xr - DNW_M, ny + RING)
    L.box("li", DNW_M, ny, xr - DNW_M, ny + RING)
    L.box("m1", DNW_M, ny, xr - DNW_M, ny + RING)
    L.cuts("licon", DNW_M, ny, xr - DNW_M, ny + RING, 0.17, 0.17, 0.125)
    L.cuts("mcon", DNW_M, ny, xr - DNW_M, ny + RING, 0.17, 0.19, 0.125)
    L.box("nsdm", DNW_M - 0.125, ny - 0.125, xr - DNW_M + 0.125, ny + RING + 0.125)
    pins.append(("vdd", islands[0].right + ISL_GAP / 2, ny + RING / 2))   # clear of every riser
    return pins, islands, xr, ny + RING + DNW_M


def row_width(devs):
    """Length of a ring row, ring included."""
    proto = next(d for d in devs if d)
    return 2 * (RING + RING_GAP) + sum((d or proto).l + 2 * SD + GAP for d in devs) - GAP


def build(netlist, ports, rows):
    """rows: [(kind, [Device or None for a dummy])] or (kind, devs, part) for a band's two rows, part
    'lower' then 'upper'; kind 'n', 'p', or 'i' (loop fingers in isolated p-wells). Returns the Layout."""
    L = Layout("expcore")
    y = 0.0
    tracks = {}        # net -> [(y, xmin, xmax)] of its metal-3 tracks
    iso = []           # islands, and the deep n-well's extent
    iso_top = 0.0      # top of the last island row's channel
    rows = [tuple(r) + (None,) * (3 - len(r)) for r in rows]
    # bands stand at the right of the array, next to the trunks: their tracks run no further than needed
    plain = [row_width(devs) for kind, devs, part in rows if part is None and kind != "i"]
    banded = [row_width(devs) + STAGGER for kind, devs, part in rows if part]
    xright = max(plain or banded or [0.0])
    band = None        # a band's lower row, waiting for its upper row
    for k_row, (kind, devs, part) in enumerate(rows):
        proto = next(d for d in devs if d)
        if kind == "i":
            y0 = y
            pins, isl, xr, top = island_row(L, devs, y, proto)
            iso.append((isl, db.DBox(0.0, y0, xr, top)))
        else:
            # ---- a row of devices in a tap ring. A band: two rows of loop units in one ring, facing one
            # channel between them, which carries the nets of both; the upper row is drawn upside down (its
            # pins and gate pads at its bottom) and set STAGGER to the right of the lower one, so that no
            # metal-2 riser of one row meets a riser of the other (a shift common to both rows' units, so
            # every centroid moves alike)
            h = max(d.w for d in devs if d) + PAD_Y + PAD_H
            wmax = max(d.w for d in devs if d)
            x0 = 0.0
            if part == "lower":
                x0 = max(0.0, xright - max(row_width(devs), row_width(rows[k_row + 1][1])) - STAGGER)
                ry = y + RING + RING_GAP
            elif part == "upper":
                x0 = band["x0"] + STAGGER
                ry = band["base"] + len(band["nets"]) * M3_P + 0.4 + PAD_H + PAD_Y
            else:
                ry = y + RING + RING_GAP
            x = x0 + RING + RING_GAP + SD
            pins = []
            L.flip = part == "upper"
            for dev in devs:
                if dev is None:
                    tie = "vss" if kind == "n" else "vdd"
                    dev = Device("dummy", proto.model, tie, tie, tie, tie, proto.w, proto.l)
                pins += draw_mos(L, dev, x, ry)
                x += dev.l + 2 * SD + GAP
            xr = x - GAP - SD + RING_GAP + RING
            L.flip = False
            top = ry + h + RING_GAP + RING
            imp = "nsdm" if kind == "n" else "psdm"
            L.box(imp, x0 + RING + RING_GAP - 0.125, ry - 0.125, xr - RING - RING_GAP + 0.125, ry + wmax + 0.125)
            if any(d.model.endswith("_lvt") for d in devs if d):
                L.box("lvtn", x0 + RING + RING_GAP - 0.18, ry - ENDCAP - 0.18, xr - RING - RING_GAP + 0.18,
                      ry + wmax + ENDCAP + 0.18)
            if part == "lower":
                both = [d for d in devs + rows[k_row + 1][1] if d]
                nets = {n for d in both for n in (d.d, d.g, d.s)} | {"vss"}
                band = {"y": y, "x0": x0, "pins": pins, "base": ry + h + 0.4, "nets": nets}
                continue
            if part == "upper":
                # one ring about both rows; its vss pin on the left side, at the channel
                top = ry + wmax + RING_GAP + RING
                ring(L, band["x0"], band["y"], xr, top, kind)
                pins = band["pins"] + pins + [("vss", band["x0"] + RING / 2, band["base"])]
                if {n for n, _, _ in pins} != band["nets"]:
                    raise SystemExit("band nets differ from its devices' nets")
            else:
                if kind == "p":
                    L.box("nwell", -0.2, y - 0.2, xr + 0.2, top + 0.2)
                ring(L, 0.0, y, xr, top, kind)
                pins.append(("vss" if kind == "n" else "vdd", RING / 2 + 0.3, top - RING / 2))
        # ---- the channel above the row (a band: between its rows): one metal-3 track a net, each pin
        # rises (a band's upper row: falls) on metal 2
        nets = sorted({n for n, _, _ in pins})
        base = band["base"] if part == "upper" else top + 0.6 + (0.5 if kind == "p" else 0.0)
        ty = {n: base + k * M3_P + M3_W / 2 for k, n in enumerate(nets)}
        for net, px, py in pins:
            via_m1_m2(L, px, py)
            L.box("m2", px - 0.07, py, px + 0.07, ty[net])
            via_m2_m3(L, px, ty[net])
        for net in nets:
            xs = [px for n, px, _ in pins if n == net]
            tracks.setdefault(net, []).append((ty[net], min(xs), max(xs)))
        y = base + len(nets) * M3_P + 0.6 + (0.5 if kind == "p" else 0.0)
        if part == "upper":
            y = top + 0.7      # ring to ring: their implants 0.38 apart (psdm.1)
        if kind == "i":
            iso_top = y
            y += 2 * DNW_M + 3.0   # the deep n-well covers this channel: the next ring row keeps off
    if iso:
        # one deep n-well under every island row and its channel; n-well over all of it but the islands
        ext = db.DBox()
        for _, b in iso:
            ext += b
        dnw = db.Region(db.DBox(ext.left, ext.bottom, ext.right, max(ext.top, iso_top) + DNW_M).to_itype(L.ly.dbu))
        holes = db.Region()
        for isl, _ in iso:
            for b in isl:
                holes.insert(b.to_itype(L.ly.dbu))
        L.top.shapes(L.ly.layer(64, 18)).insert(dnw)
        L.top.shapes(L.lay["nwell"]).insert(dnw.sized(int(0.4 / L.ly.dbu)) - holes)
    # ---- trunks: a net in several rows, or a port
    xr_all = max(xmax for t in tracks.values() for _, _, xmax in t) + 1.0
    trunked = [n for n in sorted(tracks) if len(tracks[n]) > 1 or n in ports]
    tx = {n: xr_all + k * M4_P + M4_W / 2 for k, n in enumerate(trunked)}
    for net, segs in tracks.items():
        for ty_, x1, x2 in segs:
            x2 = tx.get(net, x2)
            L.box("m3", x1 - M3_W / 2, ty_ - M3_W / 2, x2 + M3_W / 2, ty_ + M3_W / 2)
            if net in tx:
                via_m3_m4(L, tx[net], ty_)
        if net in tx:
            ys = [t[0] for t in segs]
            top = max(ys) + (1.0 if net in ports else 0.0)
            L.box("m4", tx[net] - M4_W / 2, min(ys) - M4_W / 2, tx[net] + M4_W / 2, top + M4_W / 2)
            if net in ports:
                L.label(net, tx[net], top)
    return L


def loop_groups(loops):
    """The loops among the loop units, in netlist order, each [(role, [units])] with role A, B, C, D.
    A loop is found by its nets: the floating devices share a source; the grounded ones sit on the rail
    (the source most loop units share) with their gates on the floating devices' gates. A device is its
    units with equal drain, gate and source. The loop holds VgsA + VgsD = VgsB + VgsC; the side {A, D}
    is the one of fewer units (GM1, GM2, W: A = D = 1 unit, B = C = 2; divider: A = D = 2, B = C = 4)."""
    order = [d.name for d in loops]
    count = {}
    for d in loops:
        count[d.s] = count.get(d.s, 0) + 1
    rail = max(count, key=count.get)
    floating = {}
    for d in loops:
        if d.s != rail:
            floating.setdefault(d.s, []).append(d)
    taken, out = set(), []
    for s_net in sorted(floating, key=lambda n: order.index(floating[n][0].name)):
        units = list(floating[s_net])
        gates = sorted({d.g for d in units})
        units += [d for d in loops if d.s == rail and d.g in gates]
        if len(gates) != 2 or any(d.name in taken for d in units):
            raise SystemExit("loop on %s: not an alternating loop of its own" % s_net)
        taken.update(d.name for d in units)
        dev = {}
        for d in sorted(units, key=lambda d: order.index(d.name)):
            dev.setdefault((d.d, d.g, d.s), []).append(d)
        grounded = {g: [u for k, u in dev.items() if k[1] == g and k[2] == rail] for g in gates}
        floats = {g: [u for k, u in dev.items() if k[1] == g and k[2] != rail] for g in gates}
        if any(len(v) != 1 for v in list(grounded.values()) + list(floats.values())):
            raise SystemExit("loop on %s: not one grounded and one floating device a gate" % s_net)
        g1, g2 = gates
        sides = [(grounded[g1][0], floats[g2][0]), (grounded[g2][0], floats[g1][0])]
        sides.sort(key=lambda sd: len(sd[0]) + len(sd[1]))
        (a, d_), (b, c) = sides
        out.append({"A": a, "B": b, "C": c, "D": d_})
    left = [d.name for d in loops if d.name not in taken]
    if left:
        raise SystemExit("loop units in no loop: " + ", ".join(left))
    return out


# two-row placements of a loop's whole units (upper row, lower row), each device's units point-symmetric
# about the loop's centre (the lower row is the upper row turned half a turn); a device of one unit
# (A and D of a 6-unit loop) cannot be, so the two stand in the centre column, A above D: the loop's side
# A + D then has the centroid of its side B + C, and a linear gradient cancels in VgsA + VgsD = VgsB + VgsC
CENTROID = {
    (1, 2, 2, 1): ("BAC", "CDB"),
    (2, 4, 4, 2): ("BCADCB", "BCDACB"),
}


def centroid_rows(loop):
    """A loop's units as (upper row, lower row) by CENTROID."""
    key = tuple(len(loop[r]) for r in "ABCD")
    if key not in CENTROID:
        raise SystemExit("no common-centroid placement for a loop of A B C D = %s units" % (key,))
    pool = {r: list(loop[r]) for r in "ABCD"}
    rows = tuple([pool[r].pop(0) for r in pattern] for pattern in CENTROID[key])
    if any(pool.values()):
        raise SystemExit("placement leaves units out")
    return rows


def rows_of(devs, loop_model_l=19.0):
    """Rows: the loop units (nfet, L = loop_model_l) in bands of two loops (or, bodies on their sources, a
    row of split fingers a loop); then the other nfets, then the pfets, each in rows of about ROW_W."""
    loops = [d for d in devs if d.model == NFET_LVT and abs(d.l - loop_model_l) < 1e-6]
    nmos = [d for d in devs if d.model == NFET_LVT and d not in loops]
    pmos = [d for d in devs if d.model == PFET_LVT]
    other = [d for d in devs if d not in loops + nmos + pmos]
    if other:
        raise SystemExit("cannot draw: " + ", ".join("%s (%s)" % (d.name, d.model) for d in other))
    for d in devs:
        tie = "vss" if d.model == NFET_LVT else "vdd"
        if d.b != tie and not (d in loops and d.b == d.s):
            raise SystemExit("%s: body on %s; only loop devices may have the body on the source" % (d.name, d.b))
    out = []
    if any(d.b != "vss" for d in loops):
        # one row a loop: its devices (one unit each) split into two fingers of w/2, placed
        # A B C D D C B A about the row's centre, a dummy finger at each end
        groups = {}
        for d in loops:
            groups.setdefault(d.name.rsplit(".", 2)[0], []).append(d)
        for key in sorted(groups, key=lambda k: [d.name for d in loops].index(groups[k][0].name)):
            half = [Device(d.name + "_" + f, d.model, d.d, d.g, d.s, d.b, d.w / 2, d.l)
                    for f in "ab" for d in sorted(groups[key], key=lambda d: d.name)]
            n = len(groups[key])
            out.append(("i", [None] + half[:n] + half[n:][::-1] + [None]))
        loops = []

    def pack(kind, group, dummies):
        row, width = [], 0.0
        for d in group:
            span = d.l + 2 * SD + GAP
            if row and width + span > ROW_W:
                out.append((kind, [None] + row + [None] if dummies else row))
                row, width = [], 0.0
            row.append(d)
            width += span
        if row:
            out.append((kind, [None] + row + [None] if dummies else row))

    if loops:
        # bodies on vss (the four-loop core): two loops a band, side by side, each loop's whole units in
        # the band's two rows about the loop's centre (centroid_rows), a dummy unit at each end of a loop
        placed = [centroid_rows(g) for g in loop_groups(loops)]
        for pair in (placed[k:k + 2] for k in range(0, len(placed), 2)):
            lower, upper = [None], [None]
            for up, lo in pair:
                lower += lo + [None]
                upper += up + [None]
            out.append(("n", lower, "lower"))
            out.append(("n", upper, "upper"))

    def fingers(group):
        """Devices wider than WMAX as equal fingers in parallel (no diffusion 15 um from a tap, LU.2/LU.3)."""
        out_ = []
        for d in group:
            n = int(-(-d.w // WMAX))
            out_ += [Device("%s_f%d" % (d.name, k), d.model, d.d, d.g, d.s, d.b, d.w / n, d.l) for k in range(n)] if n > 1 else [d]
        return out_
    nmos, pmos = fingers(nmos), fingers(pmos)
    # other nfets: rows of one width each (their diffusions line up under one implant)
    for w in sorted({d.w for d in nmos}):
        pack("n", [d for d in nmos if d.w == w], False)
    for w in sorted({d.w for d in pmos}):
        pack("p", [d for d in pmos if d.w == w], False)
    return out


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else "cells/expcore.spice"
    dst = sys.argv[2] if len(sys.argv) > 2 else "build/gds/expcore.gds"
    lvs = sys.argv[3] if len(sys.argv) > 3 else "build/lvs/expcore.spice"
    subs = read_subckts(src)
    ports = subs["expcore"][0]
    devs = flatten(subs, "expcore")
    L = build(devs, ports, rows_of(devs))
    L.write(dst)
    os.makedirs(os.path.dirname(lvs) or ".", exist_ok=True)
    with open(src) as fin, open(lvs, "w") as fout:
        fout.write("* Generated by layout/expcore.py from %s: the cell as drawn, without its estimated wire loads.\n" % src)
        for line in fin:
            if not re.match(r"\s*Cw_", line):
                fout.write(line)
    print("%s: %d devices in %s; %s for LVS" % (dst, len(devs), src, lvs))


if __name__ == "__main__":
    main()
