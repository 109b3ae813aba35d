RAMPEX block bench: expcore's internal loops, small-step overshoot at x = -2.6, -2, 0, +2, +2.6
* Run: signoff sim signoff/rampex.toml blk_expcore_loops --corner tt (also ss_cold, ss_hot, ff_hot).
* The block bench's sources (Norton, 10 MOhm, ammeter, 20 fF wire) and its stand-in load. At each x the
* inputs hold the Pade polynomials, and a step of +1% (10 ns edges) is added to n2 at 1 us and to d1 at
* 4 us. Each loop's result is read from one of its devices: GM1 from its C device (XC1a, carrying IB1/2,
*   n2's step), W from XCWa (IBW, n2's step through GM1), GM2 from XC2a (IB2, d1's step), the divider
*   from its output device XAXa (Iexp/4, d1's step through GM2).
* overshoot_<loop>_<point>_pct: how far that current passes its new value after the step, in % of the
* step it makes ((peak - final)/(final - initial), 0 when it does not pass it); final is the mean of the
* last 0.5 us of the 3 us window. The current read carries the loop's subtracted inputs as well, which
* move at once with the step (W's C device carries (Iref + GM1)/4 + W/2): the figure is the overshoot of
* that current, not the loop's phase margin. rail_dev_<point>_mv: the rail r's largest departure from its final
* value after n2's step (mV; the rail follower's loop). A meas that fails voids the run.
* Points: xm26, xm2, x0, xp2, xp26 (x = -2.6, -2, 0, +2, +2.6).
.param xa=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Iin1 0 an1 {5u*(1+xa/3)}
Rn1 an1 0 10meg
Vmn1 an1 n1 0
Cw_n1 n1 0 20f
Iid1 0 ad1 {5u*(1-2*xa/3+xa*xa/6)}
Rd1 ad1 0 10meg
Vmd1 ad1 d1 0
Cw_d1 d1 0 20f
Iin2 0 an2 {5u*(1+2*xa/3+xa*xa/6)}
Rn2 an2 0 10meg
Vmn2 an2 n2 0
Cw_n2 n2 0 20f
Iid2 0 ad2 {5u*(1-xa/3)}
Rd2 ad2 0 10meg
Vmd2 ad2 d2 0
Cw_d2 d2 0 20f
Iiib 0 aib 5u
Rib aib 0 10meg
Vmib aib ib 0
Cw_ib ib 0 20f
* the 1% steps
Istn2 0 an2 pwl(0 0 1u 0 1.01u {0.01*5u*(1+2*xa/3+xa*xa/6)})
Istd1 0 ad1 pwl(0 0 4u 0 4.01u {0.01*5u*(1-2*xa/3+xa*xa/6)})
XDUT n1 d1 n2 d2 ib iexp vdd vss expcore
* stand-in for the gain cell's Iexp input diode
Vmo iexp io 0
XLOAD io io 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_iexp iexp 0 20f
.control
set num_threads=1
* ---- x = -2.6
alterparam xa=-2.6
reset
save all @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 7u 0 2n
let i_gm1 = @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm1 find i_gm1 at=0.99u
meas tran af_gm1 avg i_gm1 from=3.5u to=4u
meas tran amx_gm1 max i_gm1 from=1u to=4u
meas tran amn_gm1 min i_gm1 from=1u to=4u
let dstep_gm1 = af_gm1 - a0_gm1
let os_gm1 = (amx_gm1 - af_gm1)/dstep_gm1
if dstep_gm1 lt 0
  let os_gm1 = (af_gm1 - amn_gm1)/(-dstep_gm1)
end
if os_gm1 lt 0
  let os_gm1 = 0
end
let ospct_gm1 = 100*os_gm1
echo "overshoot_gm1_xm26_pct = $&ospct_gm1"
let i_w = @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_w find i_w at=0.99u
meas tran af_w avg i_w from=3.5u to=4u
meas tran amx_w max i_w from=1u to=4u
meas tran amn_w min i_w from=1u to=4u
let dstep_w = af_w - a0_w
let os_w = (amx_w - af_w)/dstep_w
if dstep_w lt 0
  let os_w = (af_w - amn_w)/(-dstep_w)
end
if os_w lt 0
  let os_w = 0
end
let ospct_w = 100*os_w
echo "overshoot_w_xm26_pct = $&ospct_w"
let i_gm2 = @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm2 find i_gm2 at=3.99u
meas tran af_gm2 avg i_gm2 from=6.5u to=7u
meas tran amx_gm2 max i_gm2 from=4u to=7u
meas tran amn_gm2 min i_gm2 from=4u to=7u
let dstep_gm2 = af_gm2 - a0_gm2
let os_gm2 = (amx_gm2 - af_gm2)/dstep_gm2
if dstep_gm2 lt 0
  let os_gm2 = (af_gm2 - amn_gm2)/(-dstep_gm2)
end
if os_gm2 lt 0
  let os_gm2 = 0
end
let ospct_gm2 = 100*os_gm2
echo "overshoot_gm2_xm26_pct = $&ospct_gm2"
let i_div = @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_div find i_div at=3.99u
meas tran af_div avg i_div from=6.5u to=7u
meas tran amx_div max i_div from=4u to=7u
meas tran amn_div min i_div from=4u to=7u
let dstep_div = af_div - a0_div
let os_div = (amx_div - af_div)/dstep_div
if dstep_div lt 0
  let os_div = (af_div - amn_div)/(-dstep_div)
end
if os_div lt 0
  let os_div = 0
end
let ospct_div = 100*os_div
echo "overshoot_div_xm26_pct = $&ospct_div"
meas tran rf avg v(xdut.r) from=3.5u to=4u
meas tran rmx max v(xdut.r) from=1u to=4u
meas tran rmn min v(xdut.r) from=1u to=4u
let rdev = 1000*(rmx - rf)
if (rf - rmn) gt (rmx - rf)
  let rdev = 1000*(rf - rmn)
end
echo "rail_dev_xm26_mv = $&rdev"
destroy all
* ---- x = -2
alterparam xa=-2
reset
save all @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 7u 0 2n
let i_gm1 = @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm1 find i_gm1 at=0.99u
meas tran af_gm1 avg i_gm1 from=3.5u to=4u
meas tran amx_gm1 max i_gm1 from=1u to=4u
meas tran amn_gm1 min i_gm1 from=1u to=4u
let dstep_gm1 = af_gm1 - a0_gm1
let os_gm1 = (amx_gm1 - af_gm1)/dstep_gm1
if dstep_gm1 lt 0
  let os_gm1 = (af_gm1 - amn_gm1)/(-dstep_gm1)
end
if os_gm1 lt 0
  let os_gm1 = 0
end
let ospct_gm1 = 100*os_gm1
echo "overshoot_gm1_xm2_pct = $&ospct_gm1"
let i_w = @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_w find i_w at=0.99u
meas tran af_w avg i_w from=3.5u to=4u
meas tran amx_w max i_w from=1u to=4u
meas tran amn_w min i_w from=1u to=4u
let dstep_w = af_w - a0_w
let os_w = (amx_w - af_w)/dstep_w
if dstep_w lt 0
  let os_w = (af_w - amn_w)/(-dstep_w)
end
if os_w lt 0
  let os_w = 0
end
let ospct_w = 100*os_w
echo "overshoot_w_xm2_pct = $&ospct_w"
let i_gm2 = @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm2 find i_gm2 at=3.99u
meas tran af_gm2 avg i_gm2 from=6.5u to=7u
meas tran amx_gm2 max i_gm2 from=4u to=7u
meas tran amn_gm2 min i_gm2 from=4u to=7u
let dstep_gm2 = af_gm2 - a0_gm2
let os_gm2 = (amx_gm2 - af_gm2)/dstep_gm2
if dstep_gm2 lt 0
  let os_gm2 = (af_gm2 - amn_gm2)/(-dstep_gm2)
end
if os_gm2 lt 0
  let os_gm2 = 0
end
let ospct_gm2 = 100*os_gm2
echo "overshoot_gm2_xm2_pct = $&ospct_gm2"
let i_div = @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_div find i_div at=3.99u
meas tran af_div avg i_div from=6.5u to=7u
meas tran amx_div max i_div from=4u to=7u
meas tran amn_div min i_div from=4u to=7u
let dstep_div = af_div - a0_div
let os_div = (amx_div - af_div)/dstep_div
if dstep_div lt 0
  let os_div = (af_div - amn_div)/(-dstep_div)
end
if os_div lt 0
  let os_div = 0
end
let ospct_div = 100*os_div
echo "overshoot_div_xm2_pct = $&ospct_div"
meas tran rf avg v(xdut.r) from=3.5u to=4u
meas tran rmx max v(xdut.r) from=1u to=4u
meas tran rmn min v(xdut.r) from=1u to=4u
let rdev = 1000*(rmx - rf)
if (rf - rmn) gt (rmx - rf)
  let rdev = 1000*(rf - rmn)
end
echo "rail_dev_xm2_mv = $&rdev"
destroy all
* ---- x = 0
alterparam xa=0
reset
save all @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 7u 0 2n
let i_gm1 = @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm1 find i_gm1 at=0.99u
meas tran af_gm1 avg i_gm1 from=3.5u to=4u
meas tran amx_gm1 max i_gm1 from=1u to=4u
meas tran amn_gm1 min i_gm1 from=1u to=4u
let dstep_gm1 = af_gm1 - a0_gm1
let os_gm1 = (amx_gm1 - af_gm1)/dstep_gm1
if dstep_gm1 lt 0
  let os_gm1 = (af_gm1 - amn_gm1)/(-dstep_gm1)
end
if os_gm1 lt 0
  let os_gm1 = 0
end
let ospct_gm1 = 100*os_gm1
echo "overshoot_gm1_x0_pct = $&ospct_gm1"
let i_w = @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_w find i_w at=0.99u
meas tran af_w avg i_w from=3.5u to=4u
meas tran amx_w max i_w from=1u to=4u
meas tran amn_w min i_w from=1u to=4u
let dstep_w = af_w - a0_w
let os_w = (amx_w - af_w)/dstep_w
if dstep_w lt 0
  let os_w = (af_w - amn_w)/(-dstep_w)
end
if os_w lt 0
  let os_w = 0
end
let ospct_w = 100*os_w
echo "overshoot_w_x0_pct = $&ospct_w"
let i_gm2 = @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm2 find i_gm2 at=3.99u
meas tran af_gm2 avg i_gm2 from=6.5u to=7u
meas tran amx_gm2 max i_gm2 from=4u to=7u
meas tran amn_gm2 min i_gm2 from=4u to=7u
let dstep_gm2 = af_gm2 - a0_gm2
let os_gm2 = (amx_gm2 - af_gm2)/dstep_gm2
if dstep_gm2 lt 0
  let os_gm2 = (af_gm2 - amn_gm2)/(-dstep_gm2)
end
if os_gm2 lt 0
  let os_gm2 = 0
end
let ospct_gm2 = 100*os_gm2
echo "overshoot_gm2_x0_pct = $&ospct_gm2"
let i_div = @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_div find i_div at=3.99u
meas tran af_div avg i_div from=6.5u to=7u
meas tran amx_div max i_div from=4u to=7u
meas tran amn_div min i_div from=4u to=7u
let dstep_div = af_div - a0_div
let os_div = (amx_div - af_div)/dstep_div
if dstep_div lt 0
  let os_div = (af_div - amn_div)/(-dstep_div)
end
if os_div lt 0
  let os_div = 0
end
let ospct_div = 100*os_div
echo "overshoot_div_x0_pct = $&ospct_div"
meas tran rf avg v(xdut.r) from=3.5u to=4u
meas tran rmx max v(xdut.r) from=1u to=4u
meas tran rmn min v(xdut.r) from=1u to=4u
let rdev = 1000*(rmx - rf)
if (rf - rmn) gt (rmx - rf)
  let rdev = 1000*(rf - rmn)
end
echo "rail_dev_x0_mv = $&rdev"
destroy all
* ---- x = 2
alterparam xa=2
reset
save all @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 7u 0 2n
let i_gm1 = @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm1 find i_gm1 at=0.99u
meas tran af_gm1 avg i_gm1 from=3.5u to=4u
meas tran amx_gm1 max i_gm1 from=1u to=4u
meas tran amn_gm1 min i_gm1 from=1u to=4u
let dstep_gm1 = af_gm1 - a0_gm1
let os_gm1 = (amx_gm1 - af_gm1)/dstep_gm1
if dstep_gm1 lt 0
  let os_gm1 = (af_gm1 - amn_gm1)/(-dstep_gm1)
end
if os_gm1 lt 0
  let os_gm1 = 0
end
let ospct_gm1 = 100*os_gm1
echo "overshoot_gm1_xp2_pct = $&ospct_gm1"
let i_w = @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_w find i_w at=0.99u
meas tran af_w avg i_w from=3.5u to=4u
meas tran amx_w max i_w from=1u to=4u
meas tran amn_w min i_w from=1u to=4u
let dstep_w = af_w - a0_w
let os_w = (amx_w - af_w)/dstep_w
if dstep_w lt 0
  let os_w = (af_w - amn_w)/(-dstep_w)
end
if os_w lt 0
  let os_w = 0
end
let ospct_w = 100*os_w
echo "overshoot_w_xp2_pct = $&ospct_w"
let i_gm2 = @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm2 find i_gm2 at=3.99u
meas tran af_gm2 avg i_gm2 from=6.5u to=7u
meas tran amx_gm2 max i_gm2 from=4u to=7u
meas tran amn_gm2 min i_gm2 from=4u to=7u
let dstep_gm2 = af_gm2 - a0_gm2
let os_gm2 = (amx_gm2 - af_gm2)/dstep_gm2
if dstep_gm2 lt 0
  let os_gm2 = (af_gm2 - amn_gm2)/(-dstep_gm2)
end
if os_gm2 lt 0
  let os_gm2 = 0
end
let ospct_gm2 = 100*os_gm2
echo "overshoot_gm2_xp2_pct = $&ospct_gm2"
let i_div = @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_div find i_div at=3.99u
meas tran af_div avg i_div from=6.5u to=7u
meas tran amx_div max i_div from=4u to=7u
meas tran amn_div min i_div from=4u to=7u
let dstep_div = af_div - a0_div
let os_div = (amx_div - af_div)/dstep_div
if dstep_div lt 0
  let os_div = (af_div - amn_div)/(-dstep_div)
end
if os_div lt 0
  let os_div = 0
end
let ospct_div = 100*os_div
echo "overshoot_div_xp2_pct = $&ospct_div"
meas tran rf avg v(xdut.r) from=3.5u to=4u
meas tran rmx max v(xdut.r) from=1u to=4u
meas tran rmn min v(xdut.r) from=1u to=4u
let rdev = 1000*(rmx - rf)
if (rf - rmn) gt (rmx - rf)
  let rdev = 1000*(rf - rmn)
end
echo "rail_dev_xp2_mv = $&rdev"
destroy all
* ---- x = 2.6
alterparam xa=2.6
reset
save all @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 7u 0 2n
let i_gm1 = @m.xdut.xc1a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm1 find i_gm1 at=0.99u
meas tran af_gm1 avg i_gm1 from=3.5u to=4u
meas tran amx_gm1 max i_gm1 from=1u to=4u
meas tran amn_gm1 min i_gm1 from=1u to=4u
let dstep_gm1 = af_gm1 - a0_gm1
let os_gm1 = (amx_gm1 - af_gm1)/dstep_gm1
if dstep_gm1 lt 0
  let os_gm1 = (af_gm1 - amn_gm1)/(-dstep_gm1)
end
if os_gm1 lt 0
  let os_gm1 = 0
end
let ospct_gm1 = 100*os_gm1
echo "overshoot_gm1_xp26_pct = $&ospct_gm1"
let i_w = @m.xdut.xcwa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_w find i_w at=0.99u
meas tran af_w avg i_w from=3.5u to=4u
meas tran amx_w max i_w from=1u to=4u
meas tran amn_w min i_w from=1u to=4u
let dstep_w = af_w - a0_w
let os_w = (amx_w - af_w)/dstep_w
if dstep_w lt 0
  let os_w = (af_w - amn_w)/(-dstep_w)
end
if os_w lt 0
  let os_w = 0
end
let ospct_w = 100*os_w
echo "overshoot_w_xp26_pct = $&ospct_w"
let i_gm2 = @m.xdut.xc2a.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_gm2 find i_gm2 at=3.99u
meas tran af_gm2 avg i_gm2 from=6.5u to=7u
meas tran amx_gm2 max i_gm2 from=4u to=7u
meas tran amn_gm2 min i_gm2 from=4u to=7u
let dstep_gm2 = af_gm2 - a0_gm2
let os_gm2 = (amx_gm2 - af_gm2)/dstep_gm2
if dstep_gm2 lt 0
  let os_gm2 = (af_gm2 - amn_gm2)/(-dstep_gm2)
end
if os_gm2 lt 0
  let os_gm2 = 0
end
let ospct_gm2 = 100*os_gm2
echo "overshoot_gm2_xp26_pct = $&ospct_gm2"
let i_div = @m.xdut.xaxa.xm.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran a0_div find i_div at=3.99u
meas tran af_div avg i_div from=6.5u to=7u
meas tran amx_div max i_div from=4u to=7u
meas tran amn_div min i_div from=4u to=7u
let dstep_div = af_div - a0_div
let os_div = (amx_div - af_div)/dstep_div
if dstep_div lt 0
  let os_div = (af_div - amn_div)/(-dstep_div)
end
if os_div lt 0
  let os_div = 0
end
let ospct_div = 100*os_div
echo "overshoot_div_xp26_pct = $&ospct_div"
meas tran rf avg v(xdut.r) from=3.5u to=4u
meas tran rmx max v(xdut.r) from=1u to=4u
meas tran rmn min v(xdut.r) from=1u to=4u
let rdev = 1000*(rmx - rf)
if (rf - rmn) gt (rmx - rf)
  let rdev = 1000*(rf - rmn)
end
echo "rail_dev_xp26_mv = $&rdev"
destroy all
.endc
.end
