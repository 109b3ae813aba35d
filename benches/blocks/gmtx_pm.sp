gmtx loop margin: the phase margin of side a's shunt loop, by double injection
* Run: signoff sim signoff/rampex.toml blk_gmtx_pm --corner tt (also ss_cold, ss_hot, ff_hot).
* A command bench: python3 benches/loopgain.py benches/blocks/gmtx_pm.sp, once a corner. It opens the
* gates on side a's follower drain da that lead back to it: both shunt units (XMLA1, XMLA2) and the
* cascode-bias copy XQA (through side a's cascode bias pca to the shunt cascodes), together, in a bench copy
* of the cell written from the cell's own netlist (no other line differs); it joins the two sides again
* through Vinj and Iinj and computes the loop gain T from two .ac runs at the closed loop's operating
* point (rampex/loopgain.py). The loop: da -> the shunt's gates -> shunt and cascode -> the follower's
* source sa -> the follower XM1 (common gate) and, in parallel, the feed-forward capacitor XCFA -> da.
* Every path from da back to da passes the opened gates but the local one through XCFA and XM1 alone
* (da -> sa -> da), which stays closed. The output copies (XMOA, XMOA2) are not in the
* loop. Side b stays closed: the figure is side a's return ratio with side b's loop working, not the
* differential loop's margin; the transconductor's differential response (blk_gmtx peak_db) shows that
* loop's damping.
* Printed: pm_shunt_<point>_deg, ugf_shunt_<point>_mhz, tmax_shunt_<point>, dcsign_shunt_<point>,
* pm_shunt_least_deg.
* Points: the differential input at -0.1, 0, +0.1 V (the 200 mVpp input's extremes), vdm .. vdp.
* Surroundings as in the block bench (benches/blocks/gmtx.sp): inputs at 0.9 V common mode, each through
* 500 Ohm; Iref (ib) from a bench source of 5 uA with 10 MOhm and 20 fF; isp and isn into the gain cell's input
* stand-ins (nfet_01v8_lvt W=8 L=2 diodes, 20 fF).
*@cell gmtx
*@loop shunt XMLA1,XMLA2,XQA g
*@points vdm vd0 vdp
.include @HEADER@
.include @CELLS@
.include @OPENED@

Vdd vdd 0 {vdd}
Iib 0 ibg dc 5u
Rib ibg 0 10meg
Cw_ib ibg 0 20f
Vcm cm 0 0.9
Vd vd 0 dc 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rp sp vinp 500
Rn sn vinn 500
Xdut vinp vinn ibg isp isn vdd 0 ly lx @OPEN@
Vinj lx ly dc 0 ac 1
Iinj 0 ly dc 0 ac 0
XLP isp isp 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN isn isn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwp isp 0 20f
Cwn isn 0 20f

.control
option gmin=1e-15
set vds = ( -0.1 0 0.1 )
set pts = ( vdm vd0 vdp )
let k = 1
foreach vdv $vds
  alter vd dc = $vdv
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
