"""Tests of the loop-gain measurement (rampex/loopgain.py, benches/loopgain.py)."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from rampex import loopgain as lg

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")


def two_pole(f, t0, p1, p2):
    s = 2j * np.pi * f
    return t0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_margin_of_a_two_pole_loop():
    f = np.logspace(0, 10, 2001)
    t = two_pole(f, 1000.0, 1e3, 1e6)
    pm, fu, tmax, sign = lg.margin(f, t)
    # |T| = 1 near sqrt(1000 * 1e3 * 1e6) Hz; phase there from both poles
    fu_exact = f[np.argmin(abs(abs(t) - 1))]
    assert fu == pytest.approx(fu_exact, rel=0.01)
    pm_exact = 180 - np.degrees(np.arctan(fu / 1e3) + np.arctan(fu / 1e6))
    assert pm == pytest.approx(pm_exact, abs=0.2)
    assert tmax == pytest.approx(1000.0, rel=1e-3)


def test_a_full_turn_of_phase_above_unity_gain_is_not_margin():
    # the phase turns a whole circle between 10 and 100 Hz, where |T| is about 1000: the unwrapped
    # phase at the crossing is 360 degrees off, the loop the same
    f = np.logspace(0, 10, 4001)
    ramp = np.clip((np.log10(f) - 1.0), 0.0, 1.0)
    base = two_pole(f, 1000.0, 1e3, 1e6)
    t = base * np.exp(-2j * np.pi * ramp)
    assert abs(np.degrees(np.unwrap(np.angle(t)))[-1] - np.degrees(np.unwrap(np.angle(base)))[-1]) > 300
    pm, fu, tmax, sign = lg.margin(f, t)
    pm_plain, _, _, _ = lg.margin(f, base)
    assert pm == pytest.approx(pm_plain, abs=0.01)


def test_loop_below_one_has_no_crossing():
    f = np.logspace(0, 9, 200)
    pm, fu, tmax, sign = lg.margin(f, two_pole(f, 0.5, 1e3, 1e6))
    assert (pm, fu, sign) == (180.0, 0.0, 1) and tmax == pytest.approx(0.5, rel=1e-3)


def test_positive_feedback_at_low_frequency_gives_distance_from_minus_one():
    f = np.logspace(0, 10, 2001)
    t = -two_pole(f, 100.0, 1e3, 1e6)
    pm, fu, tmax, sign = lg.margin(f, t)
    assert sign == -1
    # phase of T at the crossing is 180 - (the two poles' lag); its distance from -1 is that lag
    lag = np.degrees(np.arctan(fu / 1e3) + np.arctan(fu / 1e6))
    assert pm == pytest.approx(min(lag, 360 - lag), abs=0.3)


def test_sweep_that_ends_above_one_fails():
    f = np.logspace(0, 3, 50)
    with pytest.raises(lg.LoopError):
        lg.margin(f, two_pole(f, 1000.0, 1e6, 1e7))


def test_double_injection_recovers_t_with_loading():
    # driver side: v_y = H v_x - Zy i; device side Zx: T = -H Zx / (Zx + Zy)
    f = np.logspace(0, 8, 100)
    s = 2j * np.pi * f
    h = -200.0 / (1 + s / (2 * np.pi * 1e4))
    zx = 1.0 / (1e-4 + s * 1e-12)
    zy = 5e3 + 0 * s
    t_true = -h * zx / (zx + zy)
    vx = np.ones_like(s)                     # run v: vx - vy = 1, i = vx / Zx
    # vy = H vx - Zy vx / Zx and vx - vy = 1 -> vx (1 - H + Zy/Zx) = 1
    vx = 1.0 / (1 - h + zy / zx)
    vy = vx - 1.0
    # run i: one ampere into the driver side's node, v = node voltage: v/Zx = 1 + (H - 1) v / Zy
    v = 1.0 / (1.0 / zx - (h - 1.0) / zy)
    ivinj = -(v / zx)                        # i(Vinj) flows from x to y
    t = lg.loop_gain(vx, vy, ivinj)
    assert np.max(abs(t - t_true) / abs(t_true)) < 1e-9


NESTED = """
.subckt top a b vdd vss
m8 n0 a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xu n0 n1 vdd vss unit
xv n0 n1 vdd vss unit
m9 b n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends top
.subckt unit i o vdd vss
XM1 o i m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58
XM2 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends unit
"""


def test_open_a_nested_pin_copies_only_the_path():
    name, text = lg.open_cell(NESTED, "top", ["xu", "XM1"], "g", suffix="_open")
    subs = lg.parse_subckts(text)
    assert name == "top_open" and set(subs) == {"top_open", "unit_open"}
    ports, body = subs["top_open"]
    assert ports == ["a", "b", "vdd", "vss", "n0", "lp_x"]
    # xu goes to the copy, y on the net of its input port (n0, brought out) and x fresh; xv keeps
    # the cell's unit
    assert "xu n0 n1 vdd vss lp_x unit_open" in body
    assert "xv n0 n1 vdd vss unit" in body
    uports, ubody = subs["unit_open"]
    assert uports == ["i", "o", "vdd", "vss", "lp_x"]
    assert ubody[0].startswith("XM1 o lp_x m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58")
    assert ubody[1] == "XM2 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4"


def test_open_two_devices_on_one_net():
    pair = """.subckt two a vss
XMa o g a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XMb o g2 a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XMc g g vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends two
"""
    name, text = lg.open_cell(pair, "two", ["XMa,XMb"], "d", suffix="_open")
    ports, body = lg.parse_subckts(text)["two_open"]
    assert ports == ["a", "vss", "o", "lp_x"]
    assert body[0].split()[1] == "lp_x" and body[1].split()[1] == "lp_x"
    with pytest.raises(lg.LoopError):                   # XMb's gate is not on XMa's gate net
        lg.open_cell(pair, "two", ["XMa,XMb"], "g")


def test_opened_port_wire_is_refused():
    with pytest.raises(lg.LoopError):
        lg.open_cell(NESTED, "top", ["m9"], "d")        # b is a port of top
    with pytest.raises(lg.LoopError):
        lg.open_cell(NESTED, "top", ["xu", "XM9"], "g")
    with pytest.raises(lg.LoopError):
        lg.open_cell(NESTED, "top", ["xu", "XM1"], "q")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_command_bench_on_a_known_loop(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=os.path.join(CASES, "loopgain_cell.spice"), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loopgain.py"),
                          os.path.join(CASES, "loopgain_deck.sp")], env=env, capture_output=True,
                         text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    figs = dict(l.split(" = ") for l in run.stdout.splitlines())
    assert figs["dc_gain_check"] == "1"
    f = np.logspace(0, 9, 181)
    s = 2j * np.pi * f
    zl = 1.0 / (1.0 / 20e3 + s * 1e-9 + 1.0 / 1e6)
    pm, fu, tmax, sign = lg.margin(f, 1000 * 0.5 * zl / (zl + 1e3))
    assert float(figs["pm_fb_p0_deg"]) == pytest.approx(pm, abs=0.1)
    assert float(figs["ugf_fb_p0_mhz"]) == pytest.approx(fu / 1e6, rel=0.01)
    assert float(figs["tmax_fb_p0"]) == pytest.approx(tmax, rel=1e-3)


def run_bench(tmp_path, deck, cell="loopgain_cell_ro.spice"):
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=os.path.join(CASES, cell), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loopgain.py"), str(deck)],
                          env=env, capture_output=True, text=True, cwd=ROOT)


def test_a_loop_opened_where_the_device_drives(tmp_path):
    # one loop opened at rf's pin (the net drives it) and at the amplifier's output resistance's pin on
    # o (it drives the net): with 'drives' both give the loop's T; read without it, T is wrong
    f = np.logspace(0, 9, 181)
    s = 2j * np.pi * f
    zl = 1.0 / (1.0 / 20e3 + s * 1e-9 + 1.0 / 1e6)
    pm, fu, tmax, sign = lg.margin(f, 1000 * 0.5 * zl / (zl + 1.1e3))
    (tmp_path / "rf").mkdir()
    run = run_bench(tmp_path / "rf", os.path.join(CASES, "loopgain_deck.sp"))
    assert run.returncode == 0, run.stdout + run.stderr
    figs = dict(l.split(" = ") for l in run.stdout.splitlines())
    assert float(figs["pm_fb_p0_deg"]) == pytest.approx(pm, abs=0.1)
    run = run_bench(tmp_path, os.path.join(CASES, "loopgain_deck_drives.sp"))
    assert run.returncode == 0, run.stdout + run.stderr
    figs = dict(l.split(" = ") for l in run.stdout.splitlines())
    assert float(figs["pm_fbo_p0_deg"]) == pytest.approx(pm, abs=0.1)
    assert float(figs["tmax_fbo_p0"]) == pytest.approx(tmax, rel=1e-3)
    plain = tmp_path / "plain.sp"
    plain.write_text(open(os.path.join(CASES, "loopgain_deck_drives.sp")).read().replace(" 2 drives", " 2"))
    (tmp_path / "p2").mkdir()
    run = run_bench(tmp_path / "p2", plain)
    assert run.returncode == 0, run.stdout + run.stderr
    figs = dict(l.split(" = ") for l in run.stdout.splitlines())
    assert abs(float(figs["tmax_fbo_p0"]) - tmax) > 0.5 * tmax


def test_a_drain_must_say_drives(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("*@cell two\n*@loop l XMa d\n*@points p0\n")
    run = run_bench(tmp_path, deck)
    assert run.returncode == 1 and "drives" in run.stdout
