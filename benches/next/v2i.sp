RAMPEX block bench: v2i
* Control from a 0.9 V common mode, each side through 10 kOhm; Iref from a bias cell fed by 5 uA with
* 10 MOhm; ixp and ixn into the input diodes of the polysyn they feed (stand-in: nfet_01v8_lvt W=8 L=2
* diodes with 20 fF wire load). Sweeps vd = vctlp - vctln over +/-0.45 V.
* The reference: a 0 V source (Vib) between the bias cell's ib_v2i output and the v2i's ib port reads
* the Iref the cell really receives, iu = i(Vib), at every sweep point; x and sum_err are read against
* it. No vector is named iref (a vector of that name would shadow the node iref).
* Prints: x per volt at vd = 0; x at the control limits (+/-0.45 V, abs(x) <= 2.6 by construction); vd at
* x = +/-2; sum_err, the largest abs(ixp + ixn - 3 iu)/iu over abs(x) <= 2; least_room_v, the least
* Vds - Vdsat of every device of the cell (diodes included) over abs(x) <= 2.3, with an echo naming the
* device; the cell's vdd current at full steering.
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Iref vbs iref 5u
Rref vbs iref 10meg
Xb iref ibb nc1 nc2 nc3 nc4 vbs 0 bias
XL1 nc1 nc1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 nc2 nc2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 nc3 nc3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 nc4 nc4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vib ibb ibv 0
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
set nm = sky130_fd_pr__nfet_01v8_lvt
set pm = sky130_fd_pr__pfet_01v8_lvt
* every device of the cell, nfet and pfet
set nlist = ( xmr1 xmrc xmnb1 xmv xmta1 xmtb1 xm1 xm2 xma1 xmac xkp1 xkn1 xgp1 xgpc xsn1 xsnc xgn1 xgnc xsp1 xspc )
* (XMPB, the lower device of the pc bias stack, works in triode by design and is left out)
set plist = ( xmpbc xmpv xpa1 xpac xlp1 xln1 xoap1 xoapc xop1 xopc xoan1 xoanc xon1 xonc xqp1 xqpc xqn1 xqnc )
save all
foreach d $nlist
  save @m.xdut.{$d}.m{$nm}[vds] @m.xdut.{$d}.m{$nm}[vdsat]
end
foreach d $plist
  save @m.xdut.{$d}.m{$pm}[vds] @m.xdut.{$d}.m{$pm}[vdsat]
end
dc Vd -0.45 0.45 0.005
let iu = i(Vib)
let npts = length(iu)
* the sweep must have run to its end (181 points)
if npts < 181
  echo "sweep stopped early: no figure"
  quit 1
end
let x = (i(Vmp) - i(Vmn))/iu
let sumerr = (i(Vmp) + i(Vmn))/iu - 3
let vdv = v(vd)
* x per volt from the two points either side of vd = 0
let kx = (x[91] - x[89])/(vdv[91] - vdv[89])
let xmax = x[npts - 1]
let xmin = x[0]
echo "x_per_v = $&kx"
echo "x_at_vmax = $&xmax"
echo "x_at_vmin = $&xmin"
meas dc vd_xp2 when x=2 cross=1
meas dc vd_xm2 when x=-2 cross=1
* a failed meas keeps its old value: test both before printing
let nok = 0
if vd_xp2 > -1
  echo "vd_xp2 = $&vd_xp2"
  let nok = nok + 1
end
if vd_xm2 > -1
  echo "vd_xm2 = $&vd_xm2"
  let nok = nok + 1
end
if nok < 2
  echo "x = +/-2 not reached: no sum figure"
  quit 1
end
* largest abs(ixp + ixn - 3 Iref) over abs(x) <= 2, in the Iref the cell receives
let inrange = abs(x) le 2
let se = abs(sumerr) * inrange
let sumerr_max = vecmax(se)
echo "sum_err = $&sumerr_max"
* signed sum error at x = 0 (the point nearest vd = 0)
let se0 = sumerr[90]
echo "sum_err_x0 = $&se0"
* room: Vds - Vdsat of every device over abs(x) <= 2.3; outside that range the vector is set to 10 V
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
echo "least room over abs(x) <= 2.3 on $wdev"
echo "least_room_v = $&worst"
let ivdd = -i(Vdd)
let ivf = ivdd[npts - 1]*1e6
echo "ivdd_full_ua = $&ivf"
.endc
.end
