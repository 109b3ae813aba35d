* gaincell: the gain cell of RAMPEX. Scales the signal current by k = Iexp/Iref into res_high_po loads.
*
* Ports: isp, isn  IB +/- i sourced by the signal transconductor (IB = 2 Iref = 10 uA), into input diodes
*        iexp      Iexp sourced by the exponential core (0.149..6.71 Iref over x = -2..+2), into a diode
*        ib        one Iref (5 uA) from the bias cell, into a diode (biases only)
*        voutp/n   voltage outputs; each carries -k*i*R_L about the output common mode, held at the
*                  cell's own vdd/2 divider by a common-mode loop
*
* Third pass: a current-gain cell (Gilbert's, in MOS weak inversion) instead of two square-law loops.
* The input diodes DP, DN (IB +/- i) and the output pair QP, QN (tail T = 4 Iexp) are four equal banks
* of nfet_01v8_lvt 20/0.5 units in weak inversion. DP, DN have their sources at one node rs; QP, QN at
* the tail node ts, within 65 mV of rs, so all four see nearly the same body bias. Then
*   Vg(QP) - Vg(QN) = n UT ln((IB+i)/(IB-i)),  I(QP)/I(QN) = (IB+i)/(IB-i),  I(QP) + I(QN) = 4 Iexp,
* so I(QP) = 2 Iexp (IB+i)/IB = (Iexp/Iref)(IB+i) with IB = 2 Iref: the product, linear in i for any
* signal, with no loop (no stability question, no second operating point). At x = 0 the pair runs at the
* diodes' current density, so the law cancels exactly whatever the inversion level; at x = +2 the pair
* is at 6.7 times the density and its gm/I falls about 8 % (at x = -2 it rises about 5 %): about 0.9 dB
* low at x = +2 and 0.7 dB high at x = -2. A 180 Ohm degeneration of the iexp diode (XRE) makes the tail
* grow slightly faster than Iexp and takes back about 0.6 dB at x = +2 (+1.5 % at x = 0).
* k tracks Iexp/(IB/2): the transconductor's IB copies enter k (the old loops divided by ib instead).
* Each pair drain sinks from its output through a cascode that also carries a keep-alive Iref (its
* source pole at x = -2); each output is sourced with 1.5 Iexp fixed, Iref/2, and a common-mode-loop trim
* (nominally Iexp/2 + Iref/2), so the loads R_L carry only k*i.
* Units: um (the kit's scale). ad = as = 0.29 W, pd = ps = 2 (W + 0.29). No m=: ratios are unit copies.

* ---- one side's output: cascode on the pair drain, 2*Iexp source (1.5 fixed + trim), load R_L ----
.subckt gaincell_out qd vpe vpt vnq vpc ib pr vout lm vdd vss
* cascode of the pair drain: 4 units 20/1 (Vdsat about 0.15 V at 90 uA); keeps the pair's r_o off R_L
XQC1 vout vnq qd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQC2 vout vnq qd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQC3 vout vnq qd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQC4 vout vnq qd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* keep-alive: one Iref sunk from qd (a copy of the ib diode's 8/8) and Iref/2 added to the source side
* (one Iref/2 pfet unit of the Iref flip into ps, under the output cascode; the common-mode trim supplies
* the other Iref/2, so that copy errors of the keep-alive never leave the trim without range): the cascode then carries
* Iout + Iref, so its source pole stays high at x = -2 (Iout 1.5 uA alone gives it about 45 uS)
XQK qd ib vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPK1 ps pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output source: 1.5 Iexp = six Iexp/4 pfet units of the iexp flip plus two trim units on vpt
* (nominally Iexp/2 in all, set by the common-mode loop: 1.5..3 Iexp), all through one 32/0.5 cascode (half the pe diode cascode density: the common-mode loop trims what that costs)
XPO1 ps vpe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPO2 ps vpe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPO3 ps vpe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPO4 ps vpe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPO5 ps vpe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPO6 ps vpe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPOT1 ps vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPOT2 ps vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output cascode: four 32/0.5 units (third pass; one unit left the bottoms at 0.3 V of Vsd at x = +2,
* where their r_o shunted R_L by 2 %)
XPOC1 vout vpc ps vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPOC2 vout vpc ps vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPOC3 vout vpc ps vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPOC4 vout vpc ps vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* load R_L: 5 units of the project's resistor unit (w=1 l=8.45, about 3.1 kOhm each) and one trim piece
* (w=1 l=4.3, about 1.8 kOhm) to the load midpoint lm, 17.4 kOhm. With gmtx's R_S of the same film
* (9 units and a 7.2 um piece), G = 2 a R_L k/R_S is a ratio of pieces times the gmtx followers' share
* a (about 0.85) and k; its pole into 0.5 pF and the wiring is near 17 MHz
XRL1 vout rl1 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRL2 rl1 rl2 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRL3 rl2 rl3 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRL4 rl3 rl4 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRL5 rl4 rl5 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRL6 rl5 lm vss sky130_fd_pr__res_high_po w=1 l=4.3
Cw_ps ps vss 2f
Cw_rl rl1 vss 2f
.ends gaincell_out

.subckt gaincell isp isn iexp ib voutp voutn vdd vss
* iexp input diode: 4 units 16/8 (Iexp/4 each; W/L 2 for Vdsat, L = 8 for the copies' accuracy): about
* 0.65 V at 33.5 uA ss_cold, 0.34 V at 0.75 uA ss_hot (just under the 0.35 V window).
* law correction: the four diode units return through about 180 Ohm (res_high_po 3/0.5), so the 16 tail
* units see Vgs + Iexp*R: the tail grows by gm/I * Iexp*R over the diode's ratio (about +7 % at x = +2,
* +1.7 % at x = 0), which offsets the pair's gm/I compression at 6.7 times the input diodes' density
XRE mes vss vss sky130_fd_pr__res_high_po w=3 l=0.5
Cw_mes mes vss 2f
XME1 me iexp mes vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XME2 me iexp mes vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XME3 me iexp mes vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XME4 me iexp mes vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* its cascode: 12 units of the pair unit 20/0.5 (at Iexp: the pair units' density), gate at vrep, a diode
* replica at the input diodes' density on rs: so the diode's drain me sits at ts, the tail's drain, and
* the 16 tail units copy 4 Iexp at equal Vds (lvt: about 10 %/V even at L = 8). At x = -2 the diode's Vgs
* is below ts and the cascode runs in triode: me then sits a few mV under the port
XMEC1 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC2 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC3 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC4 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC5 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC6 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC7 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC8 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC9 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC10 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC11 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEC12 iexp vrep me vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* vrep: 12 units 20/0.5 as a diode at Iref on rs (Iref/12 a unit = IB/24, the input diodes' density)
XMRP1 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP2 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP3 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP4 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP5 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP6 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP7 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP8 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP9 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP10 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP11 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP12 vrep vrep rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPRP1 vrep pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRP2 vrep pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_me me vss 2f
Cw_vrep vrep vss 2f
* Iexp/2 copy (2 units, cascoded) into the pfet flip diode (two 8/2 units, Iexp/4 each)
XMEF1 mef iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEF2 mef iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEFC pe vnc mef vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPE1 ped pe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPE2 ped pe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPEC pe vpc ped vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ib input diode 8/8: about 0.6 V at 5 uA. Long (3 %/V), so the uncascoded copy into the Iref flip (Vds 
* about 1.15 V) reads about 1.5 % high at most; not cascoded, since every cascode bias comes from this 
* chain and a cascode here would give the bias a second, dead operating point
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 pr ib vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 vpc ib vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Iref pfet flip: wide-swing diode of two 8/4 units (Iref/2 each, Vdsat about 0.2 V), cascode 16/0.5
XPR1 prd pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR2 prd pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRC pr vpc prd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pfet cascode bias: a 2/2 diode at Iref, vdd - vpc = Vt + about 0.4 V: each pfet bottom keeps about
* 0.3 V of Vsd at its largest current, and each diode-side cascode stays saturated at its least
XPVC vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* nfet cascode bias vnc: a 1/4 diode at Iref (two Iref/2 units), about 0.85 V
XPRN1 vnc pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRN2 vnc pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN vnc vnc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias of the pair drains, vnq: one cascode unit (20/1) as a diode at Iref stacked on a 2/1
* diode (about 0.6 V): vnq = 1.0..1.1 V, so each pair drain sits about 0.5 V above vss, 0.2..0.3 V over ts
XPRQ1 vnq pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRQ2 vnq pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ1 vnq vnq vq1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMQ2 vq1 vq1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vnq vnq vss 2f
Cw_vq1 vq1 vss 2f

* vdd/2 reference: 16 + 16 units (about 50 kOhm each side, 18 uA at 1.8 V); it drives one gate only
XRD1 vdd dv1 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD2 dv1 dv2 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD3 dv2 dv3 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD4 dv3 dv4 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD5 dv4 dv5 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD6 dv5 dv6 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD7 dv6 dv7 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD8 dv7 dv8 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD9 dv8 dv9 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD10 dv9 dv10 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD11 dv10 dv11 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD12 dv11 dv12 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD13 dv12 dv13 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD14 dv13 dv14 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD15 dv14 dv15 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD16 dv15 mid vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD17 mid dv17 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD18 dv17 dv18 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD19 dv18 dv19 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD20 dv19 dv20 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD21 dv20 dv21 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD22 dv21 dv22 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD23 dv22 dv23 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD24 dv23 dv24 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD25 dv24 dv25 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD26 dv25 dv26 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD27 dv26 dv27 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD28 dv27 dv28 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD29 dv28 dv29 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD30 dv29 dv30 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD31 dv30 dv31 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRD32 dv31 vss vss sky130_fd_pr__res_high_po w=1 l=8.45

* output common-mode loop: nfet pair compares the load midpoint lm with mid; the mid side's current
* (Iexp/4 at balance, of a 3/4 Iexp tail copied from the iexp diode) is mirrored by PCM into two trim
* units (POT1, POT2) of each side's output source; short (8/0.5), so vpt is a fast node. lm low: less in MCA, more in MCB, more sourced: negative.
* Pair 8/1 at up to 8.4 uA (Vgs about 0.55 V, tail room 0.3 V). The loop's dominant pole is the outputs'
* common mode (1 pF against the cascoded source and sink).
XMCA vdd lm cms vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCB vpt mid cms vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT1 cms iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCT2 cms iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail Iexp/2 (two iexp units) plus Iref/2 (a half-width copy of the ib diode): at balance the pair splits
* equally and each side's trim (2 units on vpt, twice PCM) is Iexp/2 + Iref/2, what it must supply: so the
* loop holds lm at mid without a pair offset, with a range of 0..Iexp + Iref a side
XMCT4 cms ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCM vpt vpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- the current-gain cell ----
* input diodes: DP (isp) and DN (isn), 24 units 20/0.5 each, gate at the top of a cascode: W/L = 960,
* weak inversion at 10 uA; about 0.44 V above rs at tt, so the isp/isn ports sit near 0.83 V (0.96 V at ss_cold).
XDP1 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP2 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP3 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP4 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP5 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP6 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP7 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP8 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP9 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP10 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP11 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP12 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP13 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP14 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP15 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP16 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP17 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP18 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP19 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP20 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP21 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP22 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP23 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP24 dpd isp rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN1 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN2 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN3 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN4 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN5 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN6 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN7 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN8 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN9 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN10 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN11 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN12 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN13 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN14 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN15 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN16 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN17 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN18 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN19 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN20 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN21 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN22 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN23 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN24 dnd isn rs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the diodes' cascodes: the pair's own cascode (4 units 20/1 from vnq), so that diode and pair units
* see the same Vds and the same Vds swing with signal: the pair's r_o then costs nothing in the ratio
XDPC1 isp vnq dpd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDPC2 isp vnq dpd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDPC3 isp vnq dpd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDPC4 isp vnq dpd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNC1 isn vnq dnd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNC2 isn vnq dnd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNC3 isn vnq dnd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNC4 isn vnq dnd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cw_dpd dpd vss 2f
Cw_dnd dnd vss 2f
* rs: the diodes' common source, 2 IB + Iref = 25 uA (constant: the signal cancels) into 5 resistor units
* (about 15.6 kOhm, 0.39 V): the tail keeps its room at x = +2, ff_hot; the price is the isp/isn ports at
* about 0.96 V at ss_cold, above the conventions' 0.85 V window (4 units put the tail in triode at ff_hot): room for the tail under the pair, and the pair's body bias near the diodes'
XRS1 rs rs1 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=1 l=8.45
XRS5 rs4 vss vss sky130_fd_pr__res_high_po w=1 l=8.45
* output pair QP, QN: the same 24 units each (equal density with the diodes at x = 0)
XQP1 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP2 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP3 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP4 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP5 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP6 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP7 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP8 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP9 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP10 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP11 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP12 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP13 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP14 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP15 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP16 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP17 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP18 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP19 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP20 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP21 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP22 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP23 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP24 qdp isp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN1 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN2 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN3 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN4 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN5 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN6 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN7 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN8 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN9 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN10 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN11 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN12 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN13 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN14 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN15 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN16 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN17 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN18 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN19 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN20 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN21 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN22 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN23 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN24 qdn isn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail 4 Iexp: 16 units of the iexp input diode's 16/8 unit (that diode is 4 units: Iexp/4 each)
XMT1 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT4 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT5 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT6 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT7 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT8 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT9 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT10 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT11 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT12 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT13 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT14 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT15 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT16 ts iexp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the two outputs
XOP qdp pe vpt vnq vpc ib pr voutp lm vdd vss gaincell_out
XON qdn pe vpt vnq vpc ib pr voutn lm vdd vss gaincell_out
Cw_rs rs vss 2f
Cw_ts ts vss 2f
Cw_qdp qdp vss 2f
Cw_qdn qdn vss 2f

* estimated wire loads: 20 fF on the nets between blocks, 2 fF inside
Cw_isp isp vss 20f
Cw_isn isn vss 20f
Cw_iexp iexp vss 20f
Cw_ib ib vss 20f
Cw_voutp voutp vss 20f
Cw_voutn voutn vss 20f
Cw_mef mef vss 2f
Cw_pe pe vss 2f
Cw_ped ped vss 2f
Cw_pr pr vss 2f
Cw_prd prd vss 2f
Cw_vpc vpc vss 2f
Cw_vnc vnc vss 2f
Cw_mid mid vss 2f
Cw_lm lm vss 2f
Cw_cms cms vss 2f
Cw_vpt vpt vss 2f
.ends gaincell
