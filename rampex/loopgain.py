"""Loop gain of an internal feedback loop by Tian's double injection (Middlebrook's general form).

The loop is opened at one pin of one device: the pin's net (the driver side, y) and the pin itself (the
device side, x) are brought out of a copy of the cell, and the bench joins them again through a series
voltage source and a shunt current source, so the operating point stays that of the closed loop:

    Vinj lx ly dc 0 ac 1     series voltage injection: v(lx) - v(ly) = vinj
    Iinj 0 ly dc 0 ac 0      shunt current injection into the driver side's node

Two .ac runs, at the same operating point:
    run v (Vinj ac 1, Iinj ac 0):  Tv = -v(ly) / v(lx)
    run i (Vinj ac 0, Iinj ac 1):  ix = -i(Vinj), the current from the node into the device side;
                                   iy = ix - 1, the current from the driver side into the node;
                                   Ti = -iy / ix
    T = (Tv Ti - 1) / (Tv + Ti + 2)
T is positive at low frequency for a negative-feedback loop. The phase margin is 180 degrees plus the
phase of T (unwrapped from the lowest frequency) at each frequency where |T| falls through 1; the least
is taken. A loop whose |T| stays under 1 has no crossing: it cannot oscillate, and its margin is
reported as 180 degrees with its largest |T|. See margin() for a loop that is positive feedback at low
frequency.

Orientation: the names y (driver side) and x (device side) hold where the opened pin is an input of its
device (a gate). Where the pin drives its net (a drain, a follower's source, an amplifier's output) the
signal runs from x into y; loop_gain(..., device_drives=True) takes it so. Read the other way, the
formula gives T' = -T/(2T + 1) (from 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) with Tv, Ti inverted): about
-1/2 for a large T, no crossing of |T| = 1 and a false margin (tests/test_loopgain.py: a loop of
T = 474 read 0.4995 at its driving pin without 'drives').

The opened copy: open_cell(netlist, cell, path, pin) copies every subcircuit on the instance path
(cell, then each x instance down to the device), renamed with a suffix, and appends two ports, the
driver side's net (y) and the opened pin (x), at each level. Every other line is the cell's own.
"""
import re

import numpy as np

MOS_PINS = {"d": 1, "g": 2, "s": 3, "b": 4}


class LoopError(ValueError):
    """The netlist or the data cannot give the loop."""


def join_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise LoopError("a continuation line with nothing before it")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def parse_subckts(text):
    """{name (lower case): (ports, body lines)} of every .subckt in the text."""
    subs = {}
    cur = None
    for line in join_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise LoopError("nested .subckt")
            ports = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            cur = (tok[1].lower(), ports, [])
        elif head == ".ends":
            if cur is None:
                raise LoopError(".ends with no .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(line)
    if cur is not None:
        raise LoopError(".subckt %s has no .ends" % cur[0])
    return subs


def _instance_parts(line):
    """(name, nets, subckt, params) of an x instance line."""
    tok = line.split()
    plain = [t for t in tok[1:] if "=" not in t]
    params = [t for t in tok[1:] if "=" in t]
    if len(plain) < 2:
        raise LoopError("instance with no subcircuit: %s" % line)
    return tok[0], plain[:-1], plain[-1], params


def _find(body, name):
    hits = [i for i, l in enumerate(body) if l.split()[0].lower() == name.lower()]
    if len(hits) != 1:
        raise LoopError("%s found %d times" % (name, len(hits)))
    return hits[0]


def _fresh(name, body, ports):
    used = set(p.lower() for p in ports)
    for l in body:
        used.update(t.lower() for t in l.split()[1:])
    k, out = 0, name
    while out.lower() in used:
        k += 1
        out = "%s%d" % (name, k)
    return out


def _open(subs, sub, path, pin, suffix, out):
    """Copy subckt `sub` with the pin opened; returns (copy name, y port, x port) and adds text to out."""
    if sub.lower() not in subs:
        raise LoopError("no .subckt %s in the netlist" % sub)
    ports, body = subs[sub.lower()]
    body = list(body)
    ports = list(ports)
    if len(path) == 1:
        names = path[0].split(",")
        xnet, ynet = None, None
        for dev in names:
            i = _find(body, dev)
            name, nets, model, params = _instance_parts(body[i])
            if isinstance(pin, str) and pin.lower() in MOS_PINS:
                if "fet" not in model.lower():
                    raise LoopError("pin %s on %s, which is no MOS" % (pin, model))
                k = MOS_PINS[pin.lower()]
            elif str(pin).isdigit():
                k = int(pin)
            else:
                raise LoopError("pin %s: d, g, s, b or a number" % pin)
            if not 1 <= k <= len(nets):
                raise LoopError("%s has no pin %s" % (name, pin))
            if ynet is None:
                ynet = nets[k - 1]
                xnet = _fresh("lp_x", body, ports)
            elif nets[k - 1].lower() != ynet.lower():
                raise LoopError("%s's pin %s is not on %s" % (name, pin, ynet))
            nets[k - 1] = xnet
            body[i] = " ".join([name] + nets + [model] + params)
    else:
        i = _find(body, path[0])
        name, nets, child, params = _instance_parts(body[i])
        cname, ychild, xchild = _open(subs, child, path[1:], pin, suffix, out)
        cports = subs[child.lower()][0]
        if ychild.lower() in (p.lower() for p in cports):
            ynet = nets[[p.lower() for p in cports].index(ychild.lower())]
            ynew = []
        else:
            ynet = _fresh("lp_y", body, ports)
            ynew = [ynet]
        xnet = _fresh("lp_x", body, ports + [ynet])
        body[i] = " ".join([name] + nets + ynew + [xnet, cname] + params)
    yport = ynet
    extra = [] if ynet.lower() in (p.lower() for p in ports) else [ynet]
    copy = sub + suffix
    out.append(".subckt %s %s" % (copy, " ".join(ports + extra + [xnet])))
    out.extend(body)
    out.append(".ends %s" % copy)
    return copy, yport, xnet


def open_cell(netlist_text, cell, path, pin, suffix="_open"):
    """(subckt name, text) of a copy of `cell` whose ports end with y (driver side) and x (the opened
    pin). path: instance names from the cell down to the device, e.g. ["xh", "XMC"]; its last name may
    list several devices of one subcircuit, joined by commas, whose pins share one net (a loop that
    passes through all of them); pin: d, g, s, b for a MOS, or the pin's number (1 = first net)."""
    subs = parse_subckts(netlist_text)
    out = []
    name, y, x = _open(subs, cell, list(path), pin, suffix, out)
    ports = subs[cell.lower()][0]
    if y.lower() in (p.lower() for p in ports):
        raise LoopError("the opened wire %s is a port of %s: open it in the bench" % (y, cell))
    return name, "\n".join(out) + "\n"


def loop_gain(vx, vy, ivinj, device_drives=False):
    """T from the two runs: vx, vy complex node voltages of run v; ivinj complex i(Vinj) of run i.
    The formula takes the signal to run from the net (y) into the opened pin (x), as at a gate. Where
    the opened pin drives its net (a drain, a follower's source, an amplifier's output), say
    device_drives=True: the roles of the two sides swap, and with them Tv and Ti turn into their
    inverses (Tv = -v(x)/v(y) and Ti = -ix/(1 - ix), the driver now on the device side)."""
    vx, vy, ivinj = (np.asarray(a, dtype=complex) for a in (vx, vy, ivinj))
    if not (len(vx) == len(vy) == len(ivinj)) or len(vx) < 3:
        raise LoopError("runs of unequal or too short length")
    if np.any(vx == 0) or np.any(ivinj == 0):
        raise LoopError("a zero injection response")
    tv = -vy / vx
    ix = -ivinj
    ti = -(ix - 1.0) / ix
    if device_drives:
        if np.any(vy == 0) or np.any(ix == 1.0):
            raise LoopError("a zero injection response")
        tv, ti = 1.0 / tv, 1.0 / ti
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise LoopError("a singular combination")
    t = (tv * ti - 1.0) / den
    if not np.all(np.isfinite(t)):
        raise LoopError("a loop gain that is not finite")
    return t


def margin(freq, t):
    """(phase margin in degrees, unity-gain frequency in Hz, largest |T|, sign of T at the lowest
    frequency) of loop gain T(freq). A negative-feedback loop (sign +1, T near the positive real axis
    at low frequency): 180 degrees plus the phase of T at each frequency where |T| falls through 1,
    wrapped to +/-180 degrees; the least is taken. A loop that is positive feedback at low
    frequency with |T| above 1 there (sign -1; it holds only because other loops of the cell are
    closed around it) has no margin of the usual kind: the figure is then the phase distance of T from
    -1 at each crossing (180 less the absolute phase, wrapped to +/-180 degrees), the least taken.
    No crossing of |T| = 1: (180, 0, max |T|, sign)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(freq) != len(t) or len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies not increasing")
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph = ph - 360.0 * np.round(ph[0] / 360.0)     # the lowest frequency's phase within +/-180
    sign = 1 if abs(ph[0]) < 90.0 else -1
    down = np.where((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    if len(down) == 0:
        if mag[-1] >= 1.0:
            raise LoopError("|T| is above 1 at the highest frequency: widen the sweep")
        return 180.0, 0.0, float(mag.max()), sign
    pms, fus = [], []
    for k in down:
        lm0, lm1 = np.log(mag[k]), np.log(mag[k + 1])
        a = lm0 / (lm0 - lm1)
        lf = np.log(freq[k]) + a * (np.log(freq[k + 1]) - np.log(freq[k]))
        p = ph[k] + a * (ph[k + 1] - ph[k])
        if sign > 0:
            # wrapped to +/-180: a resonance where |T| is far above 1 can turn the unwrapped phase a whole
            # circle without another crossing, which changes nothing at the crossing
            pms.append((180.0 + p + 180.0) % 360.0 - 180.0)
        else:
            pms.append(180.0 - abs((p + 180.0) % 360.0 - 180.0))
        fus.append(float(np.exp(lf)))
    j = int(np.argmin(pms))
    return float(pms[j]), fus[j], float(mag.max()), sign


def read_wrdata(path, ncols):
    """ngspice wrdata of complex vectors with wr_singlescale set: 'freq re im re im ...'; returns freq
    and the complex columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise LoopError("cannot read %s: %s" % (path, e))
    if data.shape[1] != 1 + 2 * ncols:
        raise LoopError("%s has %d columns, not %d" % (path, data.shape[1], 1 + 2 * ncols))
    freq = data[:, 0]
    cols = [data[:, 2 * k + 1] + 1j * data[:, 2 * k + 2] for k in range(ncols)]
    return freq, cols
