RAMPEX block bench: v2i
* Control from a 0.9 V common mode, each side through 10 kOhm; Iref from a bias cell fed by 5 uA with
* 10 MOhm, its ib output into the cell through a 0 V ammeter (Vib): x and sum_err are read against the
* Iref the cell really receives, iu = |i(Vib)|, at every sweep point (no vector is named iref: one of
* that name would shadow the node iref); ixp and ixn into the input diodes of the polysyn they feed
* (stand-in: nfet_01v8_lvt W=8 L=2 diodes with 20 fF wire load). Sweeps vd = vctlp - vctln over +/-0.45 V.
* least_room_v: the least Vds - Vdsat of every MOS in the cell over the sweep where abs(x) <= 2.3 (an
* echo names the device).
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Rref vdd iref 10meg
Xb iref ibb nc1 nc2 nc3 nc4 vdd 0 bias
Vib ibb ibv 0
XL1 nc1 nc1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 nc2 nc2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 nc3 nc3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 nc4 nc4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcm cm 0 0.9
Vd vd 0 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rp sp vctlp 10k
Rn sn vctln 10k
Xdut vctlp vctln ibv ixp ixn vdd 0 v2i
Vmp ixp lp 0
Vmn ixn ln 0
XLP lp lp 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN ln ln 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwp lp 0 20f
Cwn ln 0 20f
.control
set num_threads=1
save all
foreach d ( xmnr xmt1 xmt2 xmf1 xmf2 xsp xsn xdp xkp xdn xkn xm1 xm2 )
  save @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach d ( xmpbp xmpbn xqp xqpc xqn xqnc xmlp xmlpc xmln xmlnc xmop xmopc xmon xmonc )
  save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
dc Vd -0.45 0.45 0.005
let iu = abs(i(Vib))
let x = (i(Vmp) - i(Vmn))/iu
let sumerr = (i(Vmp) + i(Vmn))/iu - 3
let vdv = v(vd)
* x per volt from the two points either side of vd = 0
let kx = (x[91] - x[89])/(vdv[91] - vdv[89])
meas dc vd_xp2 when x=2 cross=1
meas dc vd_xm2 when x=-2 cross=1
let npts = length(x)
let xmax = x[npts - 1]
let xmin = x[0]
echo "x_per_v = $&kx"
echo "x_at_vmax = $&xmax"
echo "x_at_vmin = $&xmin"
if vd_xp2 > -1
  echo "vd_xp2 = $&vd_xp2"
end
if vd_xm2 > -1
  echo "vd_xm2 = $&vd_xm2"
end
* largest |ixp + ixn - 3 Iref| over |x| <= 2, in Iref
let inrange = abs(x) le 2
let se = abs(sumerr) * inrange
let sumerr_max = vecmax(se)
echo "sum_err = $&sumerr_max"
print sumerr[0] sumerr[45] sumerr[90] sumerr[135] sumerr[180] > sumerr.txt
* least room: Vds - Vdsat of every MOS in the cell (over the sweep where abs(x) <= 2.3); the device is named
set nm = sky130_fd_pr__nfet_01v8_lvt
set pm = sky130_fd_pr__pfet_01v8_lvt
set nlist = ( xmnr xmt1 xmt2 xmf1 xmf2 xsp xsn xdp xkp xdn xkn xm1 xm2 )
set plist = ( xmpbp xmpbn xqp xqpc xqn xqnc xmlp xmlpc xmln xmlnc xmop xmopc xmon xmonc )
let inroom = abs(x) le 2.3
let worst = 10
set wdev = none
foreach d $nlist
  let rv = @m.xdut.{$d}.m{$nm}[vds] - @m.xdut.{$d}.m{$nm}[vdsat]
  let rvm = vecmin(rv*inroom + 10*(1 - inroom))
  if rvm < worst
    let worst = rvm
    set wdev = $d
  end
end
foreach d $plist
  let rv = abs(@m.xdut.{$d}.m{$pm}[vds]) - abs(@m.xdut.{$d}.m{$pm}[vdsat])
  let rvm = vecmin(rv*inroom + 10*(1 - inroom))
  if rvm < worst
    let worst = rvm
    set wdev = $d
  end
end
echo "least room on $wdev"
echo "least_room_v = $&worst"

* tail room at the two ends (op points)
alter Vd dc = -0.45
op
let rt1 = v(xdut.s1) - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rt2 = v(xdut.s2) - @m.xdut.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rp1 = v(xdut.dp) - v(xdut.s1) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rp2 = v(xdut.dn) - v(xdut.s2) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let roomn = min(min(rt1, rt2), min(rp1, rp2))
echo "room_vmin_v = $&roomn"
alter Vd dc = 0.45
op
let rt1 = v(xdut.s1) - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rt2 = v(xdut.s2) - @m.xdut.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rp1 = v(xdut.dp) - v(xdut.s1) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rp2 = v(xdut.dn) - v(xdut.s2) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let roomp = min(min(rt1, rt2), min(rp1, rp2))
let ivdd = -i(Vdd)*1e6
echo "room_vmax_v = $&roomp"
echo "ivdd_full_ua = $&ivdd"
.endc
.end
