* gmtx: signal transconductor of RAMPEX.
* A degenerated nfet_01v8_lvt pair in which each input device is a follower whose current a shunt loop
* holds fixed (a flipped-voltage-follower pair). The follower M1 (gate vinp) carries a fixed Iref from
* a pfet source into its drain da; da drives the gates of a cascoded pfet shunt that sources into M1's
* source sa whatever sa's tail (3 Iref) and R_S take beyond M1's Iref. M1's current, and so its Vgs,
* stays put: sa follows vinp, the current in R_S (res_high_po between sa and sb) is a vd/R_S, and the
* shunt carries IB +/- i with IB = 3 Iref - Iref = 2 Iref set by unit counts; a cascoded pfet copy of the
* shunt on the same gates gives isp, isn = IB +/- i. vinp up gives isp up.
* a is the followers' share of the input (about 0.85: gm/(gm + gmb), bodies at vss), so the gain at
* x = 0 is G = 2 a R_L k/R_S: a ratio of res_high_po pieces (R_L in the gain cell) times a and k. The
* pair's 2/gm, about a third of the denominator in the former open pair (G = 2 R_L k/(R_S + 2/gm)),
* followed the transistors and temperature against the resistors and took the gain at x = 0 to -1.30 /
* +1.09 dB at the crossings ss_rc_low / ff_rc_high (func); its residue here is 2/(gm T), T the shunt
* loop's gain (51-168 at low frequency, blk_gmtx_pm).
* Figures (blk_gmtx, schematic, tt / ss_cold / ss_hot / ff_hot): ib_over_iref 1.997 / 1.994 / 1.998 /
* 2.000; r_equiv_kohm (vd/i) 36.4 / 40.0 / 42.7 / 32.8; least_room_v 0.085 / 0.058 / 0.093 / 0.062 V
* over abs(vd) <= 0.1 V (0.054 V or more at the four crossings of records/crossings.toml); bw_mhz 61 /
* 98 / 52 / 40 with peak_db 0.14 / 1.52 / 0.19 / 0; i_over_ib_peak 0.23-0.30 at the 200 mVpp input.
* Shunt loop (blk_gmtx_pm): least phase margin 54.2 / 52.9 / 54.4 / 55.5 degrees over vd = -0.1..+0.1 V,
* unity gain 23-40 MHz.
* Units: um. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt gmtx vinp vinn ib isp isn vdd vss
* --- reference: a wide-swing cascoded nfet unit diode. Iref enters at the port ib, passes 11 res_high_po
* units (about 34 kOhm, 0.17 V at Iref) to ibd, the gate of the unit 14/2.8 and of every unit copy below,
* then a cascode 20/1 (gate on ib) into the unit. ib, 0.17 V above ibd, biases every cascode: each unit,
* the diode's too, keeps about 0.2 V of Vds, so the counts are exact ratios (IB 1.994-2.000 Iref), and
* each cascode, its source near 0.2 V, keeps room to the pair's sources (0.33 V at ss_cold). With the
* cascodes' gates on a plain diode (their Vgs about 0.48 V at tt) the tails sat 0.03 V into triode.
* The 11 units balance the tails' room at the hot low-resistor corners against the cascodes' at ss_cold.
* The units are 14/2.8, twice a 10/2's area at its W/L: the reference's and the tails' mismatch enters IB
* directly (the gain at x = 0 under mismatch, gmtx alone, 0.228 -> 0.178 dB sigma over 30 samples,
* gainsplit at tt); 20/4 units (0.141 dB) left the tails 0.042 V at ff_hot (with 10 resistor units)
XRB1 ib rb1 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB8 rb7 rb8 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB9 rb8 rb9 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRB11 rb10 ibd vss sky130_fd_pr__res_high_po w=1 l=8.45
XMNRC ibd ib rd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNR rd ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
* --- tails: 3 units each (3 Iref), each cascoded by a 20/1 unit (weak inversion) with its gate on ib:
* the pair's sources move with the signal only on the cascodes' drains. Bare, the tails' output
* conductance (about 3 uS for the three near 0.3 V) added 3.4 % to the signal current at high resistors
* and 2.6 % at low ones (blk_gmtx, ss_hot against ss_rc_low): a share that moved with the resistors
XMTA1 ta ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMTA2 ta ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMTA3 ta ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMTCA1 sa ib ta vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTCA2 sa ib ta vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTCA3 sa ib ta vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB1 tb ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMTB2 tb ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMTB3 tb ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMTCB1 sb ib tb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTCB2 sb ib tb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTCB3 sb ib tb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* --- the followers' fixed current: a unit and its cascode (XMNI, XMNIC: the tails' own Vds, so
* IB = 3 Iref - Iref is a count) sink Iref from a pfet diode 8/3 (the shunt unit's density, so the
* sources' Vsd, equal to the shunt's Vsg, matches the diode's; four times its area, since a pfet error
* enters IB at half weight: the gain at x = 0 under mismatch, gmtx alone, 0.231 -> 0.213 dB sigma over
* 30 samples, gainsplit at tt); each follower's drain is fed Iref by a copy
XMNI ni ibd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMNIC pr ib ni vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPR pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIA da pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIB db pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- cascode bias, one for each side, following that side's current: a pfet diode 2/2.5 carries Ia/2
* on side a, an nfet copy (XNSA) of an nfet diode (XNQA) fed by a one-unit pfet copy of side a's shunt
* (XQA). So the units' Vsd (pca's Vsg less a cascode's) grows with the side's current as their Vdsat
* does; a fixed bias put the cascodes 0.26 V into triode over the 1.46..2.54 Iref a side at ff_hot. The
* diode is 2/2.5 as the shunt cascodes are 20/1 (with 2/1.5 the units sat 8 mV into triode at ss_hot).
* Each side's bias is its own: the former cross-coupled form (2 Iref less a copy of the other side, each
* copy cascoded by the other side's bias) was a positive-feedback loop that Newton settled badly: in
* this block's bench at ss_cold 27 of 83 .dc points failed dynamic gmin stepping and fell back to true
* gmin stepping (none with this form), and the law bench at ss_cold, run alone, reached 20 of its 61
* points in 10.5 minutes (38 with the open pair; under eight runs at once it timed out at 30 minutes).
* With no shunt current, da falls and XQA pulls pca down: no zero-current state
XQA mqa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNQA mqa mqa vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSA pca mqa vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPBA pca pca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQB mqb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNQB mqb mqb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSB pcb mqb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPBB pcb pcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- input followers 40/1 at Iref (weak inversion), bodies at vss (an isolated p-well would take a
* to 1, but the kit's p-well junction diode broke this deck's operating point). Their Vgs sets the
* sources at 0.33-0.46 V (the tails' room below), the drains da sit 0.55-0.9 V under vdd. Small on
* purpose: sa is the shunt loop's second pole, and a 40/2 put 0.33 pF of Cgs on it (ss_cold); the first
* cut (80/2 followers, 80/1 shunt cascodes, no XCF) had 12-28 degrees of margin (blk_gmtx_pm).
* XCF: feed-forward MIM capacitors (0.24 pF) from da to sa, a zero in the shunt loop near its unity
* gain: 50.8 / 48.2 degrees and 0.66 / 2.64 dB of transconductance peaking at tt / ss_cold without
* them (blk_gmtx_pm, blk_gmtx, with the former cascode bias), 54.2 / 52.9 degrees and 0.14 / 1.52 dB
* with them; larger ones cost bandwidth (12 x 12: bw_mhz 34 at ff_hot), smaller ones peak more at
* ss_cold (6 x 6: 2.4 dB)
XM1 da vinp sa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCFA da sa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFB db sb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XM2 db vinn sb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* --- R_S = 9 units of res_high_po 1 x 8.45 um and one trim piece 1 x 7.2 um (about 30.8 kOhm at tt),
* the film of the load R_L (5 units and a 1 x 4.3 um piece), so that R_L/R_S holds at every corner and
* crossing. The trim piece centres the gain at x = 0 between the six: k (the gain cell's current gain
* from the core's Iexp, with the core's supply term) and a span about 1.2 dB over them (func: -0.62 dB
* at ss_cold to +0.62 dB at ff_hot, +0.02 at tt)
XRS1 sa rs1 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS7 rs6 rs7 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS8 rs7 rs8 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS9 rs8 rs9 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS10 rs9 sb vss sky130_fd_pr__res_high_po w=1 l=7.2
* --- shunts: 2 pfet units 4/1.5 each side (strong inversion: at ff_hot the unit's Vsg exceeds its
* Vdsat by about 0.2 V, room for unit and cascode), gates on the follower's drain, cascoded by 20/1
* units into the follower's source (cut from 80/1, whose drains loaded sa: 18 -> 30 degrees at tt in
* the first cut); outputs: 2 units each on the same gates and cascode bias, so isp is the shunt's
* IB + i at equal Vsd
XMLA1 ma da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA2 ma da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLCA1 sa pca ma vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLCA2 sa pca ma vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOA oa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOA2 oa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOCA isp pca oa vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOCA2 isp pca oa vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLB1 mb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB2 mb db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLCB1 sb pcb mb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLCB2 sb pcb mb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOB ob db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOB2 ob db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOCB isn pcb ob vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOCB2 isn pcb ob vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* estimated wire loads (the wiring's, not the design's)
Cw_sa sa vss 5f
Cw_sb sb vss 5f
Cw_ta ta vss 2f
Cw_ibd ibd vss 2f
Cw_rd rd vss 2f
Cw_rb rb4 vss 2f
Cw_tb tb vss 2f
Cw_da da vss 10f
Cw_db db vss 10f
Cw_ma ma vss 2f
Cw_mb mb vss 2f
Cw_oa oa vss 2f
Cw_ob ob vss 2f
Cw_pca pca vss 2f
Cw_pcb pcb vss 2f
Cw_mqa mqa vss 2f
Cw_mqb mqb vss 2f
Cw_pr pr vss 2f
Cw_ni ni vss 2f
Cw_rs1 rs1 vss 2f
Cw_rs2 rs2 vss 2f
Cw_rs3 rs3 vss 2f
Cw_rs4 rs4 vss 2f
Cw_rs5 rs5 vss 2f
Cw_rs6 rs6 vss 2f
Cw_rs7 rs7 vss 2f
Cw_rs8 rs8 vss 2f
Cw_rs9 rs9 vss 2f
.ends gmtx
