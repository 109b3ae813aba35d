* v2i: control voltage-to-current converter of RAMPEX.
* An nfet_01v8_lvt pair with res_high_po R_C between its sources and one tail sink of 1.3 Iref at each
* source steers iR = (Vd - dVgs)/R_C; each drain is loaded by a cascoded pfet_01v8_lvt diode that also
* carries a fixed 0.2 Iref sink, and is copied 1:1 to its output:
*   ixp = (1.3 + 0.2) Iref + iR,  ixn = 1.5 Iref - iR,  Ix = ixp - ixn = 2 iR,  ixp + ixn = 3 Iref.
* Full steering (iR = 1.3 Iref) stops x at +/-2.6, short of the Pade pole at x = 3.
* Figures (blk_v2i, schematic, tt / ss_cold / ss_hot / ff_hot): least_room_v 0.061 / 0.059 / 0.068 /
* 0.054 V over abs(x) <= 2.3; x_at_vmax 2.526 / 2.460 / 2.302 / 2.571. The sum ixp + ixn against the Iref
* the cell receives (a private run of the blk_v2i circuit reading the iref node): at most 0.071 / 0.004 /
* 0.066 / 0.122 Iref off over abs(x) <= 2 (the former cell: 0.075 / 0.004 / 0.068 / 0.136).
* Units: um. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt v2i vctlp vctln ib ixp ixn vdd vss
* --- reference: Iref from bias into a wide diode (50/5: moderate inversion, Vgs near Vt, so the tails
* cut from it keep Vdsat near 0.1 V; W*L = 250 um2 for matching)
XMNR ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* --- tails: 1.3 Iref each (65/5 against 50/5). No cascode: the low source sits near 0.2 V at ss_cold.
XMT1 s1 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=65 l=5 ad=18.85 as=18.85 pd=130.58 ps=130.58
XMT2 s2 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=65 l=5 ad=18.85 as=18.85 pd=130.58 ps=130.58
* --- fixed 0.2 Iref sinks on each load diode (20/10 against 50/5): L = 10 holds the channel-length
* error of their drain, about 0.6 V above the diode's, to a few percent of 0.2 Iref
XMF1 dp ib vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF2 dn ib vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* --- cascode bias, one for each side, following that side's current (below, after the loads)
* --- input pair: 40/1.25 (W*L = 50 um2) runs near weak inversion, so dVgs stays small against Vd and
* the low gate (0.75 V at x = -2) still leaves its tail room
XM1 dp vctlp s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 dn vctln s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
* --- R_C = 13 units of res_high_po 1 x 8.45 um (about 3.1 kOhm each, 41 kOhm): x = 2 near
* Vd = 0.31 V, and |x| >= 2.3 within +/-0.45 V at ss_hot, where the pair's dVgs is largest
XRC1 s1 r1 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC9 r8 r9 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC10 r9 r10 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC11 r10 r11 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC12 r11 r12 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRC13 r12 s2 vss sky130_fd_pr__res_high_po w=1 l=8.45
* --- load diodes, wide-swing cascoded: mirror 20/3 (overdrive about 0.25 V at 13 uA at tt, so the drain
* stays high enough for the high gate's device at ss_cold; L = 3 for a higher threshold at ff_hot, where
* the unit's Vsg at the low end, 0.35 Iref, must hold both its own Vdsat and its cascode's), cascode 40/0.5
* (weak inversion: Vdsat about 0.09 V at ff_hot; short, so the gates on each pc node stay small: 80/1
* cascodes gave more room but moved settle_down from 1.989 to 1.997 us: step bench, ss_hot, drawn core
* as extracted, the rest schematic)
XMLP mlp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLPC dp pcp mlp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLN mln dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLNC dn pcn mln vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* --- outputs: 1:1 copies, the same mirror and cascode units
XMOP mop dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOPC ixp pcp mop vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMON mon dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMONC ixn pcn mon vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* --- cascode bias of each side: a pfet diode 1/0.7 carries half that side's current (a half-unit pfet copy
* 10/3 of the load diode, cascoded like it, into an nfet diode 10/5, copied 1:1 onto pcp) plus a floor of
* 0.04 Iref (2/5 against 50/5: no zero-current state, as pcp falls with no copy and turns the cascodes
* on). Its Vsg grows with the side's current as the unit's Vdsat does, so the unit's Vsd (Vsg(XMPBP)
* less a cascode's Vsg) follows it over 0.35..2.65 Iref, and the diode's cascode (the unit's Vsg less the
* unit's Vsd) keeps room at the low end; L = 0.7 against the unit's 3 lowers this diode's Vsg at ff_hot
* against the unit's. A fixed bias (a 2/4 diode at 0.2 Iref) could not hold a 7.6:1 current span: the
* units fell 0.16-0.21 V into triode at the high end at every corner.
XSP pcp ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP mqp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQPC gqp pcp mqp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP gqp gqp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKP pcp gqp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPBP pcp pcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN pcn ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN mqn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQNC gqn pcn mqn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN gqn gqn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKN pcn gqn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPBN pcn pcn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads (the wiring's, not the design's)
Cw_s1 s1 vss 5f
Cw_s2 s2 vss 5f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_r3 r3 vss 2f
Cw_r4 r4 vss 2f
Cw_r5 r5 vss 2f
Cw_r6 r6 vss 2f
Cw_r7 r7 vss 2f
Cw_r8 r8 vss 2f
Cw_r9 r9 vss 2f
Cw_r10 r10 vss 2f
Cw_r11 r11 vss 2f
Cw_r12 r12 vss 2f
Cw_mlp mlp vss 2f
Cw_mln mln vss 2f
Cw_mop mop vss 2f
Cw_mon mon vss 2f
Cw_pcp pcp vss 2f
Cw_pcn pcn vss 2f
Cw_mqp mqp vss 2f
Cw_mqn mqn vss 2f
Cw_gqp gqp vss 2f
Cw_gqn gqn vss 2f
.ends v2i
