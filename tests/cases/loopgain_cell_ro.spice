* Test input of benches/loopgain.py (not IP): the loop of loopgain_cell.spice with a 100 Ohm output
* resistance in its amplifier (ro, whose second pin drives the net o).
* Loop gain T(s) = 500 Zl / (Zl + 1.1k), Zl = 20k || 1/(s 1n) || 1meg, wherever the loop is opened.
.subckt amp a o
e1 o1 0 0 a 1000
ro o1 o 100
.ends amp
.subckt loopcell out
xa a o amp
r1 a 0 10k
r2 o b 1k
xfb b a fbnet
c1 b 0 1n
r3 b out 1meg
.ends loopcell
.subckt fbnet p n
rf p n 10k
.ends fbnet
