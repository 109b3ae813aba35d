expcore loop figures: the loop gain of each feedback loop of the core, by double injection
* Run: signoff sim signoff/blocks.toml blk_expcore_pm --corner tt (also ss_cold, ss_hot, ff_hot).
* A command bench: python3 benches/loopgain.py benches/blocks/expcore_pm.sp, once a corner. For each
* loop below it opens one pin in a bench copy of the cell (written from the cell's own netlist; no
* other line differs), joins the two sides again through Vinj and Iinj, and computes the loop gain
* T from two .ac runs at the closed loop's operating point (rampex/loopgain.py). Printed for each
* loop and point: pm_<loop>_<point>_deg, ugf_<loop>_<point>_mhz, tmax_<loop>_<point> (largest |T|).
* Points: x = -2.6, -2, 0, +2, +2.6 (xm26 .. xp26), the inputs as in the block bench
* (benches/blocks/expcore.sp): n1 = Iref(1 + x/3), d2 = Iref(1 - x/3), n2 = Iref(1 + 2x/3 + x^2/6),
* d1 = Iref(1 - 2x/3 + x^2/6), ib = Iref = 5 uA, Norton sources of 10 MOhm and 20 fF of wire; the
* output into the stand-in diode of the block bench.
* Loops, each opened at the gate of the device that closes it:
*   fvf1 fvf2 fvfw fvfx  each loop's flipped-voltage follower (D drain f -> level shift ls -> sink ms
*                        -> shared source s -> D): opened at the level shift's gate. The feed-forward
*                        capacitor across the level shift (XCFF*, gate on f, channel on ms) joins the
*                        same two nodes and stays closed, so the printed figure is the level shift's
*                        return ratio, not the follower loop's phase margin
*   tl1 tl2 tlw          each extract loop's current feedback (s -> C -> pfet copies -> B diode -> D's
*                        gate): opened at D's gate
*   tlx                  the divider (its two D units together)
*   pfx                  the divider's Iexp/4 positive feedback (px -> pfet copies into the feeds gax,
*                        gbx -> A's gate -> A's drain px): opened at the two copies' gates (XKXa,
*                        XKXb). Not at A's drains: rampex/loopgain.py takes the signal from the driver
*                        side y into the opened pin x, which holds at a gate; at a drain the signal
*                        runs the other way, and a private loop of known gain (T = +2, a VCCS drain
*                        into a 10 kOhm node) read there gave |T| = 0.50 with the wrong sign (2.0 and
*                        the right sign at its gate). Opened at the copies' gates, the loop reads
*                        |T| = 0.50 at x = 0, tt, the hand value gm(A)/gm(C) = sqrt(5/20).
*   rail                 the rail r's follower (y -> mr -> r -> mrf's source): opened at mr's gate
*@cell expcore
*@loop fvf1 XLS1 g
*@loop fvf2 XLS2 g
*@loop fvfw XLSW g
*@loop fvfx XLSX g
*@loop tl1 XD1 2
*@loop tl2 XD2 2
*@loop tlw XDW 2
*@loop tlx XDXa,XDXb 2
*@loop pfx XKXa,XKXb 2
*@loop rail XMR g
*@points xm26 xm2 x0 xp2 xp26
.include @HEADER@
.include @CELLS@
.include @OPENED@

Vdd vdd 0 {vdd}
Iin1 0 n1 5u
Rn1 n1 0 10meg
Cw_n1 n1 0 20f
Iid1 0 d1 5u
Rd1 d1 0 10meg
Cw_d1 d1 0 20f
Iin2 0 n2 5u
Rn2 n2 0 10meg
Cw_n2 n2 0 20f
Iid2 0 d2 5u
Rd2 d2 0 10meg
Cw_d2 d2 0 20f
Iiib 0 ib 5u
Rib ib 0 10meg
Cw_ib ib 0 20f

XDUT n1 d1 n2 d2 ib iexp vdd 0 ly lx @OPEN@
Vinj lx ly dc 0 ac 1
Iinj 0 ly dc 0 ac 0

XLOAD iexp iexp 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_iexp iexp 0 20f

.control
option gmin=1e-15
set xs = ( -2.6 -2 0 2 2.6 )
set pts = ( xm26 xm2 x0 xp2 xp26 )
let k = 1
foreach xv $xs
  let ir = 5e-6
  let xx = $xv
  let in1 = ir*(1 + xx/3)
  let id2 = ir*(1 - xx/3)
  let in2 = ir*(1 + 2*xx/3 + xx*xx/6)
  let id1 = ir*(1 - 2*xx/3 + xx*xx/6)
  alter iin1 dc = $&in1
  alter iid1 dc = $&id1
  alter iin2 dc = $&in2
  alter iid2 dc = $&id2
  set pt = $pts[$&k]
  let k = k + 1
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  destroy all
  ac dec 20 100 10g
  wrdata @DIR@/lg_@LOOP@_{$pt}_v.txt v(lx) v(ly)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  destroy all
  ac dec 20 100 10g
  wrdata @DIR@/lg_@LOOP@_{$pt}_i.txt i(vinj)
end
.endc
.end
