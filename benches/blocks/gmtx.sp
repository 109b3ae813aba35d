RAMPEX block bench: gmtx
* Inputs at 0.9 V common mode, each through 500 Ohm; Iref from a bias cell fed by 5 uA with 10 MOhm;
* isp and isn into the gain cell's input diodes (stand-in: nfet_01v8_lvt W=8 L=2 diodes, 20 fF).
* Printed: ib_over_iref (IB/Iref at vd = 0), gm_us and r_equiv_kohm (the transconductance per side,
* i/vd, and its inverse), i_over_ib_peak and lin_err_pct (the 200 mVpp input's extremes), least_room_v
* (every MOS over abs(vd) <= 0.1 V, its device named in the log), tail_room_v (a tail unit under its
* cascode), source_room_v (a shunt unit), cascode_room_v (an output cascode), ivdd_ua (the supply,
* bias cell included), peak_db (the transconductance's largest rise above its 100 kHz value, 0 when it
* only falls) and bw_mhz (its -3 dB frequency).
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Rref vdd iref 10meg
Xb iref nc1 nc2 nc3 ibg nc4 vdd 0 bias
XL1 nc1 nc1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 nc2 nc2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 nc3 nc3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 nc4 nc4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcm cm 0 0.9
Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rp sp vinp 500
Rn sn vinn 500
Xdut vinp vinn ibg isp isn vdd 0 gmtx
Vmp isp lp 0
Vmn isn ln 0
XLP lp lp 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN ln ln 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwp lp 0 20f
Cwn ln 0 20f
.control
set num_threads=1
save all
foreach d ( xmnr xmnrc xmta1 xmta2 xmta3 xmtb1 xmtb2 xmtb3 xmtca1 xmtca2 xmtca3 xmtcb1 xmtcb2 xmtcb3 xmni xmnic xnqa xnsa xnqb xnsb xm1 xm2 )
  save @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach d ( xmpr xmia xmib xmpba xmpbb xqa xqb xmla1 xmla2 xmlca1 xmlca2 xmoa xmoa2 xmoca xmoca2 xmlb1 xmlb2 xmlcb1 xmlcb2 xmob xmob2 xmocb xmocb2 )
  save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
dc Vd -0.2 0.2 0.005
let iin = 5e-6 + (v(vdd) - v(iref))/10e6
let idf = (i(Vmp) - i(Vmn))/2
let ib0 = (i(Vmp) + i(Vmn))/2
let ibr = ib0[40]/iin[40]
let gm = (idf[41] - idf[39])/(0.01)
let gmu = gm*1e6
let ireq = 1/gm/1000
* i/IB at the 200 mVpp peak (vd = +/-0.1 V)
let ipk = (idf[60] - idf[20])/2/ib0[40]
* linearity: largest departure of idf from its straight line over vd = +/-0.1 V, as a share of the peak
let vdv = v(vd)
let lin = idf[20,60] - gm*vdv[20,60]
let linerr = vecmax(abs(lin))/abs(idf[60])*100
echo "ib_over_iref = $&ibr"
echo "gm_us = $&gmu"
echo "r_equiv_kohm = $&ireq"
echo "i_over_ib_peak = $&ipk"
echo "lin_err_pct = $&linerr"
* least room: Vds - Vdsat of every MOS in the cell (over the sweep where abs(vd) <= 0.1 V, the 200 mVpp input); the device is named
set nm = sky130_fd_pr__nfet_01v8_lvt
set pm = sky130_fd_pr__pfet_01v8_lvt
set nlist = ( xmnr xmnrc xmta1 xmta2 xmta3 xmtb1 xmtb2 xmtb3 xmtca1 xmtca2 xmtca3 xmtcb1 xmtcb2 xmtcb3 xmni xmnic xnqa xnsa xnqb xnsb xm1 xm2 )
set plist = ( xmpr xmia xmib xmpba xmpbb xqa xqb xmla1 xmla2 xmlca1 xmlca2 xmoa xmoa2 xmoca xmoca2 xmlb1 xmlb2 xmlcb1 xmlcb2 xmob xmob2 xmocb xmocb2 )
let inroom = abs(v(vd)) le 0.1001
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
op
let ivdd = -i(Vdd)*1e6
let rt = v(xdut.ta) - @m.xdut.xmta1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rs = v(vdd) - v(xdut.ma) - abs(@m.xdut.xmla1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let rc = v(xdut.oa) - v(isp) - abs(@m.xdut.xmoca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "tail_room_v = $&rt"
echo "source_room_v = $&rs"
echo "cascode_room_v = $&rc"
echo "ivdd_ua = $&ivdd"
ac dec 20 1e5 1e10
let tr = abs((i(Vmp) - i(Vmn))/2)
let tr0 = tr[0]
let pk = 20*log10(vecmax(tr)/tr0)
echo "peak_db = $&pk"
meas ac bw when tr=0.7071*tr0 fall=1
if bw > 0
  let bwm = bw/1e6
  echo "bw_mhz = $&bwm"
end
.endc
.end
