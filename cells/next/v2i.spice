* v2i: control voltage-to-current converter of RAMPEX.
* An nfet_01v8_lvt pair with res_high_po R_C between its sources and one tail of 1.3 Iref at each
* source steers iR = (Vd - dVgs)/R_C: the drains carry I1 = 1.3 Iref + iR and I2 = 1.3 Iref - iR, each
* from a pfet_01v8_lvt diode that also carries a keep-alive K = 0.3 Iref. The outputs are formed so that
* their sum does not depend on the tails, K or the load diodes:
*   ixp = A + (I1 + K)/2 - (I2 + K)/2,  ixn = A + (I2 + K)/2 - (I1 + K)/2,  A = 1.5 Iref (counted from ib),
*   Ix = ixp - ixn = I1 - I2 = 2 iR,  ixp + ixn = 2 A = 3 Iref.
* Each (I + K)/2 is a half copy of its load diode, sourced into its own output, and a second, equal half
* copy, sunk from the other output through a cascoded nfet mirror. The sum then rests on A and on the
* match of two cascoded copies of one diode; the tails' drain voltage (the pair's source, 0.17-0.45 V),
* the diode-to-copy ratio and K set only x per volt. Full steering (I2 = 0) stops x at +/-2.6 with each
* output at 0.2 Iref or more, short of the Pade pole at x = 3.
* nfet copies are counts of one unit, 5/5 at 0.1 Iref (W*L = 25 um2; near weak inversion, Vdsat about
* 0.06 V), at one L. The reference is a diode on a diode (units at g0, cascode diode 300/6 above them,
* port ib 0.79-1.08 V, above the 0.85 V input window of doc/conventions.md: the bias cell's ib_v2i
* output keeps 0.13 V of room at ss_cold in an operating point of bias and v2i, the blk_v2i circuit);
* the A copy repeats it with its cascode's gate on ib, so its units sit at g0's drain voltage exactly.
* The half-copy nfet mirrors are low-voltage cascoded from vcn, diode and copy alike.
* pfet copies are counts of one unit, 3/6 (3.5/6 in the A group): strong inversion, so that Vsg leaves
* room for a unit and its 40/4-a-unit cascode on pc at ff_hot; pc comes from a self-cascode stack
* (XMPB in triode under XMPBC) that holds the units' Vsd near 0.15-0.25 V.
* Figures (blk_v2i, schematic, tt / ss_cold / ss_hot / ff_hot): sum_err 0.0007 / 0.0016 / 0.0003 /
* 0.0027 Iref over abs(x) <= 2; least_room_v 0.057 / 0.059 / 0.057 / 0.051 V over abs(x) <= 2.3.
* Units: um. ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt v2i vctlp vctln ib ixp ixn vdd vss
* ---- reference: Iref into 10 units (g0, about 0.47 V at tt) under a cascode diode 300/6 (L = 6: less
* ---- drain-induced shift between it and the A cascode, whose drain sits 0.1-0.8 V higher)
XMR1 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR5 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR6 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR7 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR8 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR9 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR10 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRC ib ib g0 vss sky130_fd_pr__nfet_01v8_lvt w=300 l=6 ad=87 as=87 pd=600.6 ps=600.6
* ---- cascode bias: a 0.2 Iref copy (2 units, not cascoded, so that nothing waits on a bias) into the
* ---- pc stack: XMPB 1/8 in triode (its Vsd sets the pfet units' Vsd) under XMPBC 11.6/4 (a cascode's
* ---- density). An A-group unit on pa (about 1.9 uA) feeds the vcn diode 2/5, which puts the half-copy
* ---- nfet units' drains near 0.2 V: room for unit and cascode from 0.2 to 1.5 Iref
XMNB1 pc g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB2 pc g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB xpb pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBC pc pc xpb vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=4 ad=3.364 as=3.364 pd=23.78 ps=23.78
XMPV vcn pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMV vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- tails: 13 units each (1.3 Iref), not cascoded: the low source sits near 0.17 V at ss_cold,
* ---- x = -2.3. Their error moves x per volt only.
XMTA1 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA2 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA3 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA4 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA5 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA6 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA7 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA8 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA9 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA10 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA11 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA12 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA13 s1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB1 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB2 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB3 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB4 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB5 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB6 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB7 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB8 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB9 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB10 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB11 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB12 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTB13 s2 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- input pair: 40/1.25 (W*L = 50 um2) runs near weak inversion, so dVgs stays small against Vd and
* ---- the low gate (0.75 V at x = -2) still leaves its tail room
XM1 dp vctlp s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 dn vctln s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- R_C = 12 units of res_high_po 1 x 8.45 um (about 3.1 kOhm each, 38 kOhm): x = 2 near
* ---- Vd = 0.30 V, and abs(x) >= 2.3 within +/-0.45 V at ss_hot, where the pair's dVgs is largest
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
XRC12 r11 s2 vss sky130_fd_pr__res_high_po w=1 l=8.45
* ---- A = 1.5 Iref: 15 units under a 450/6 cascode (gate ib), into a wide-swing cascoded pfet diode of
* ---- 4 units 3.5/6 (1.9 uA a unit; wider than the other units so that pa leaves the nfet cascode room
* ---- at ss_cold)
XMA1 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA2 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA3 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA4 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA5 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA6 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA7 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA8 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA9 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA10 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA11 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA12 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA13 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA14 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA15 na g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAC pa ib na vss sky130_fd_pr__nfet_01v8_lvt w=450 l=6 ad=130.5 as=130.5 pd=900.6 ps=900.6
XPA1 mpa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPA2 mpa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPA3 mpa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPA4 mpa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPAC pa pc mpa vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
* ---- pair loads: plain pfet diodes of 8 units each (I + K from 0.45 to 2.75 Iref over abs(x) <= 2.3;
* ---- 8 units keep dp high enough for the pair at ss_cold). Not cascoded: a cascode on a diode whose
* ---- current spans 6:1 ran out of room at its low end, and the diode's own ratio sets x only
XLP1 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP2 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP3 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP4 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP5 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP6 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP7 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP8 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN1 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN2 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN3 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN4 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN5 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN6 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN7 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN8 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- keep-alive K = 0.3 Iref: 3 units (not cascoded) at each drain; K cancels in ixp - ixn and ixp + ixn
XKP1 dp g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKP2 dp g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKP3 dp g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKN1 dn g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKN2 dn g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKN3 dn g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- output ixp: A (4 units of pa) + (I1 + K)/2 (4 units of dp), less (I2 + K)/2 (the nfet copy of gn)
XOAP1 moap pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOAP2 moap pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOAP3 moap pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOAP4 moap pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOAPC ixp pc moap vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
XOP1 mop dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOP2 mop dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOP3 mop dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOP4 mop dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOPC ixp pc mop vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
* ---- output ixn: A + (I2 + K)/2, less (I1 + K)/2
XOAN1 moan pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOAN2 moan pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOAN3 moan pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOAN4 moan pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=6 ad=1.015 as=1.015 pd=7.58 ps=7.58
XOANC ixn pc moan vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
XON1 mon dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XON2 mon dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XON3 mon dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XON4 mon dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XONC ixn pc mon vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
* ---- (I1 + K)/2 to be sunk from ixn: a 4-unit pfet copy of dp (the same as ixp's) into a
* ---- low-voltage-cascoded nfet diode gp of 4 units (up to 1.5 Iref), copied 1:1 by 4 cascoded units at
* ---- ixn; cascodes 80/2 (low Vdsat, so unit and cascode both keep room at ff_hot)
XQP1 mqp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP2 mqp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP3 mqp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP4 mqp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQPC gp pc mqp vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
XGP1 ngp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGP2 ngp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGP3 ngp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGP4 ngp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGPC gp vcn ngp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XSN1 nsn gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN2 nsn gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN3 nsn gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN4 nsn gp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSNC ixn vcn nsn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* ---- (I2 + K)/2 to be sunk from ixp, the same way
XQN1 mqn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQN2 mqn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQN3 mqn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQN4 mqn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQNC gn pc mqn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
XGN1 ngn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGN2 ngn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGN3 ngn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGN4 ngn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGNC gn vcn ngn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XSP1 nsp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP2 nsp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP3 nsp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP4 nsp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSPC ixp vcn nsp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* ---- estimated wire loads (the wiring's, not the design's): 2 fF on each internal net
Cw_g0 g0 vss 2f
Cw_xpb xpb vss 2f
Cw_vcn vcn vss 2f
Cw_pc pc vss 2f
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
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
Cw_dp dp vss 2f
Cw_dn dn vss 2f
Cw_na na vss 2f
Cw_pa pa vss 2f
Cw_mpa mpa vss 2f
Cw_moap moap vss 2f
Cw_moan moan vss 2f
Cw_mop mop vss 2f
Cw_mon mon vss 2f
Cw_mqp mqp vss 2f
Cw_mqn mqn vss 2f
Cw_gp gp vss 2f
Cw_gn gn vss 2f
Cw_ngp ngp vss 2f
Cw_ngn ngn vss 2f
Cw_nsn nsn vss 2f
Cw_nsp nsp vss 2f
.ends v2i
