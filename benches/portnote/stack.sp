pn_stack: the loop's stack at the corner's supply: rail, loop device and the room left for its pfet copy
* Run: signoff sim records/portnote.toml pn_stack --corner ss_hot (signoff supplies models, temp, {vdd}).
* Built of the core's own devices (cells/expcore.spice):
* - the rail r: its flipped-voltage follower (XMVR 1/8, XMRF 10/1 at Iref/4 each, XMR 40/1), and a bench
*   source for the rest of the grounded loop current at x = +2, so that XMR carries the core's 11.54 Iref
*   (the four loops' grounded devices, by the cell header's equations) plus XMRF's Iref/4;
* - a grounded loop unit (2.9/19) diode on r, fed the leg current I by the bench: the node a pfet copy
*   drives (as A1, B1, BW, BX);
* - a floating loop unit on r (the shared nodes sit near the rail) with its gate on that diode, its drain
*   held at the level of a pfet diode at I (as C1, C2, CW and A_X into their pfet diodes);
* - the pfet unit of the core's copies (16/4) and its cascode (16/1, expcore_pc), each a plain diode at I:
*   the unit's Vsg and each device's Vdsat at I, whatever bias the cascode gate gets;
* - the same two loop devices in nfet_01v8 of the same size.
* A cascoded pfet copy into the diode needs vdd - V(diode) >= Vdsat(unit) + Vdsat(cascode) + 2 x 50 mV;
* the floating device needs V(pfet diode) - V(r) >= its Vdsat + 50 mV (doc/conventions.md).
* Points: I = 2.5 uA (Iref/2: every half-scale loop unit at x = 0), 5.7 uA (IB1/2 in B1 and C1 at x = +2),
* 8.4 uA (Iexp/4 in A_X at x = +2, the densest loop unit).
* Printed for T = i2u5 i5u7 i8u4 (V): vr_T; vgs_lvt_T, vgs_std_T (loop diode on r); vsg_p_T (pfet unit),
* vdsat_pu_T, vdsat_pc_T (pfet unit and cascode); left_lvt_T, left_std_T = vdd - V(diode) - Vdsat(unit)
* - Vdsat(cascode), what a copy has beyond its two Vdsat (0.1 V needed); fl_lvt_T, fl_std_T, the floating
* device's Vds - Vdsat under a pfet diode. i_fit_lvt_ua, i_fit_std_ua: the largest I (uA, bisection over
* 0.5-12 uA) at which both hold for that kind.

Vdd vdd 0 {vdd}
* rail
Ivr vdd vref dc 1.25u
XMVR vref vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iy vdd y dc 1.25u
XMRF y vref r 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR r y 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Irest vdd r dc 24u
* the pfet unit and its cascode at I, each a diode
XPRm pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ileg pg 0 dc 8.4u
XPRc pgc pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ilegc pgc 0 dc 8.4u
* loop devices: grounded diodes fed I, floating devices with their drains at the pfet diode's level
Ia vdd ga dc 8.4u
XA ga ga r 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38
Efl dfl 0 pg 0 1
XF dfl ga r 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38
Ias vdd gs dc 8.4u
XAS gs gs r 0 sky130_fd_pr__nfet_01v8 w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38
Efs dfs 0 pg 0 1
XFS dfs gs r 0 sky130_fd_pr__nfet_01v8 w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38

.control
set num_threads=1
* the loop's state is kept in shell variables: each op makes a new plot
set n = 0
set lo = 0.5e-6
set hi = 12e-6
set t = i2u5
set fitl = 0
set fits = 0
* steps 0-2: the three points; 3-14: bisection for the lvt devices; 15-26: for the standard ones
while $n < 27
  let ii = 2.5e-6
  if $n = 1
    set t = i5u7
    let ii = 5.7e-6
  end
  if $n = 2
    set t = i8u4
    let ii = 8.4e-6
  end
  if $n = 15
    set lo = 0.5e-6
    set hi = 12e-6
  end
  if $n > 2
    let ii = ($lo + $hi)/2
  end
* the rail carries 11.54 Iref (x = +2) whatever I is; the four loop devices carry about 4 I of it
  let irest = 57.7e-6 - 4*ii
  alter Ileg dc = $&ii
  alter Ilegc dc = $&ii
  alter Ia dc = $&ii
  alter Ias dc = $&ii
  alter Irest dc = $&irest
  op
  let vr = v(r)
  let okl = 0
  let oks = 0
* a failed operating point leaves the rail nowhere near its level: nothing holds then
  if vr > 0.05
    if vr < 0.6
      let vgl = v(ga) - vr
      let vgs = v(gs) - vr
      let vsg = v(vdd) - v(pg)
      let dpu = abs(@m.xprm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let dpc = abs(@m.xprc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let ll = v(vdd) - v(ga) - dpu - dpc
      let ls = v(vdd) - v(gs) - dpu - dpc
      let fl = v(pg) - vr - @m.xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let fs = v(pg) - vr - @m.xfs.msky130_fd_pr__nfet_01v8[vdsat]
      let okl = (ll ge 0.1)*(fl ge 0.05)
      let oks = (ls ge 0.1)*(fs ge 0.05)
      if $n < 3
        echo "vr_$t = $&vr"
        echo "vgs_lvt_$t = $&vgl"
        echo "vgs_std_$t = $&vgs"
        echo "vsg_p_$t = $&vsg"
        echo "vdsat_pu_$t = $&dpu"
        echo "vdsat_pc_$t = $&dpc"
        echo "left_lvt_$t = $&ll"
        echo "left_std_$t = $&ls"
        echo "fl_lvt_$t = $&fl"
        echo "fl_std_$t = $&fs"
      end
    end
  end
  if $n > 2
    let ok = okl
    if $n > 14
      let ok = oks
    end
    if ok > 0.5
      set lo = "$&ii"
    else
      set hi = "$&ii"
    end
  end
  if $n = 14
    let fitl = $lo*1e6
    set fitl = "$&fitl"
  end
  if $n = 26
    let fits = $lo*1e6
    set fits = "$&fits"
  end
  let nx = $n + 1
  set n = "$&nx"
end
* a bisection that never met the room ends at its low bracket, 0.5 uA: no figure is printed then
let fitlv = $fitl
let fitsv = $fits
if fitlv > 0.5
  echo "i_fit_lvt_ua = $fitl"
else
  echo "pn_stack: the lvt stack leaves no room even at 0.5 uA"
end
if fitsv > 0.5
  echo "i_fit_std_ua = $fits"
else
  echo "pn_stack: the standard-nfet stack leaves no room even at 0.5 uA"
end
.endc
.end
