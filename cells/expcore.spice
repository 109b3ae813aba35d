* expcore: exponential core of RAMPEX.
*   Iexp = Iref * sqrt(n1*n2) / sqrt(d1*d2)   (Iref = 5 uA, taken on ib)
*
* Four MOS-translinear loops in strong inversion, all of equal nfet_01v8_lvt units
* (expcore_tl, W/L = 2.9/19), each loop alternating: two grounded devices (A, B) with
* sources on the rail r, two floating devices (C, D) sharing a source node s.
* In an alternating loop the two rails cancel:  VgsA - VgsB = VgsC - VgsD, so with unit
* counts kA..kD:  sqrt(IA/kA) + sqrt(ID/kD) = sqrt(IB/kB) + sqrt(IC/kC).  Body effect is
* balanced: each side of each loop has one grounded and one floating device.
*
* All loops run at half scale (h = 1/2): a loop "current" X flows as X/2.
*   GM1  A1 = n1/2 (1u), D1 = n2/2 (1u), B1 = C1 = IB1 (2u each)
*        IB1 = (n1+n2)/4 + GM1/2           ->  GM1/2 = IB1 - n1/4 - n2/4
*   GM2  the same on d1, d2                ->  GM2/2 = IB2 - d1/4 - d2/4
*   W    A = Iref/2 (1u), D = GM1/2 (1u), B = C = IBW (2u)  -> W = sqrt(Iref*GM1)
*        IBW = (Iref + GM1)/4 + W/2
*   DIV  A = Iexp/2 (2u, output), D = GM2/2 (2u), B = C = K (4u each), forced:
*        K = (Iexp/2 + GM2/2 + W)/2, i.e. GM(Iexp, GM2) = W = GM(Iref, GM1):
*        K = Iexp/4 + IB2/2 - (d1+d2)/8 + IBW - Iref/4 - IB1/2 + (n1+n2)/8
*        so Iexp = Iref*GM1/GM2.  The Iexp/4 term is positive feedback of gain
*        sqrt(Iexp)/(sqrt(Iexp)+sqrt(GM2)) < 1: it converges and has no zero state.
* The rail r (about 0.2 V) is held by a flipped-voltage follower (mrf, mr) so that
* every floating source node s sits near 0.2 V and its sink has room (review R3).
* Each D device is the follower of a second FVF that forces its drain current; a
* source-follower level shift (ls*) lets the D drain sit high enough for D to stay
* saturated while the sink ms* keeps Vds = Vs.
*
* Compensation: the four D-follower FVFs, coupled through the rail r and the divider's
* Iexp/4 positive feedback, oscillated (tran, x = 0: 0.31 V pp on iexp).  Each FVF's high-
* impedance node (f1, f2, fw, fx) carries a MOS capacitor to vss (XCC*, 2.5 pF with the node's
* wiring; fx 5 pF) and the divider feeds gax, gbx 2.5 pF each with their wiring: each MOS
* capacitor is 2.5 pF (W = 20, L = 15, about 8.3 fF/um2) less the node's drawn wiring, so that the
* drawn core settles as the schematic did (step bench, ss_hot: settle_down 2.07 us with the drawn
* wiring added to full capacitors; trimmed so, with the divider's zero XRfx and the banded layout, 1.96 us). A Miller capacitor across the rail's sink mr
* (XCCyr) splits the rail follower's poles. The divider's fx capacitors stand behind a pfet in triode
* (XRfx), a zero against the pole of its source node sx. Loop gains: blk_expcore_pm
* (signoff/blocks.toml).
*
* Ports: n1 d1 n2 d2 ib  currents sourced into diode inputs (nfet_01v8_lvt to vss)
*        iexp            sourced output, cascoded pfet_01v8_lvt
*        vdd vss
* Wire loads (Cw_*) are the drawn core's wiring per net (layout/expcore.py, extracted by signoff's
* pex at tt, rounded to 5 fF; the extraction of the drawn core replaces them in signoff/rampex.toml).

* ---- unit subcircuits-------------------------------------------------------------
* loop unit: W*L = 55 um2 (matching); W/L = 0.153 keeps Vgs <= 1.06 V at ss_cold at the
* densest loop current (n2/2 = 7.5 uA at x=+2) and IC about 6 at the least (0.83 uA, ff_hot)
.subckt expcore_tl d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38
.ends expcore_tl
* nfet mirror unit: L = 8 for output resistance; W/L = 0.5 keeps an input diode
* at <= 0.85 V at 3 Iref / 4 units, ss_cold
.subckt expcore_nm d g vss
XM d g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends expcore_nm
* cascoded nfet mirror unit: the lvt nfet loses about 2.3 % of current per 0.5 V of Vds at
* any L, so every accurate copy is cascoded, and so is its diode (d tied to g outside):
* both sides then see Vds = vcn - Vgs(cascode), equal, whatever the drain does.
* cascode W/L = 4: Vgs near threshold, Vds >= Vdsat + 50 mV down to a 0.45 V diode
.subckt expcore_nc d g c vss
XM m g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC d c m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends expcore_nc
* pfet mirror unit: W/L = 4, L = 4 for output resistance; Vsg <= 0.9 V at 6 uA ss_cold
.subckt expcore_pm d g vdd
XM d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends expcore_pm
* pfet unit of the Iexp mirror: W/L = 8 so that the divider output's drain stays high
* enough (Vds - Vdsat >= 50 mV) at 8.4 uA a unit, x = +2, ss_cold
.subckt expcore_pc d g c vdd
* cascoded pfet mirror unit (mirror W/L = 16/4, cascode W/L = 16/1 near threshold):
* the diode of each group is one of these with d tied to g outside, so the diode and its
* copies all sit at Vsd = vdd - vcp - Vsg(cascode) and match whatever the drains do
XM m g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC d c m vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends expcore_pc
.subckt expcore_px d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends expcore_px

.subckt expcore n1 d1 n2 d2 ib iexp vdd vss

* ---- input diodes (nfet mirror units to vss) --------------------------------------
* n1: 4 units, each n1/4
XDN1a n1 n1 vcn vss expcore_nc
XDN1b n1 n1 vcn vss expcore_nc
XDN1c n1 n1 vcn vss expcore_nc
XDN1d n1 n1 vcn vss expcore_nc
XQN1a pn1 n1 vcn vss expcore_nc
XQN1b pn1 n1 vcn vss expcore_nc
XQN1c fw n1 vcn vss expcore_nc
* n2: 4 units
XDN2a n2 n2 vcn vss expcore_nc
XDN2b n2 n2 vcn vss expcore_nc
XDN2c n2 n2 vcn vss expcore_nc
XDN2d n2 n2 vcn vss expcore_nc
XQN2a pn2 n2 vcn vss expcore_nc
XQN2b pn2 n2 vcn vss expcore_nc
XQN2c fw n2 vcn vss expcore_nc
* d1: 8 units, each d1/8
XDD1a d1 d1 vcn vss expcore_nc
XDD1b d1 d1 vcn vss expcore_nc
XDD1c d1 d1 vcn vss expcore_nc
XDD1d d1 d1 vcn vss expcore_nc
XDD1e d1 d1 vcn vss expcore_nc
XDD1f d1 d1 vcn vss expcore_nc
XDD1g d1 d1 vcn vss expcore_nc
XDD1h d1 d1 vcn vss expcore_nc
XQD1a pd1 d1 vcn vss expcore_nc
XQD1b pd1 d1 vcn vss expcore_nc
XQD1c pd1 d1 vcn vss expcore_nc
XQD1d pd1 d1 vcn vss expcore_nc
XQD1e fx d1 vcn vss expcore_nc
XQD1f fx d1 vcn vss expcore_nc
XQD1g gbx d1 vcn vss expcore_nc
XQD1h gax d1 vcn vss expcore_nc
* d2: 8 units
XDD2a d2 d2 vcn vss expcore_nc
XDD2b d2 d2 vcn vss expcore_nc
XDD2c d2 d2 vcn vss expcore_nc
XDD2d d2 d2 vcn vss expcore_nc
XDD2e d2 d2 vcn vss expcore_nc
XDD2f d2 d2 vcn vss expcore_nc
XDD2g d2 d2 vcn vss expcore_nc
XDD2h d2 d2 vcn vss expcore_nc
XQD2a pd2 d2 vcn vss expcore_nc
XQD2b pd2 d2 vcn vss expcore_nc
XQD2c pd2 d2 vcn vss expcore_nc
XQD2d pd2 d2 vcn vss expcore_nc
XQD2e fx d2 vcn vss expcore_nc
XQD2f fx d2 vcn vss expcore_nc
XQD2g gbx d2 vcn vss expcore_nc
XQD2h gax d2 vcn vss expcore_nc
* ib: 4 units, each Iref/4
XDIBa ib ib vcn vss expcore_nc
XDIBb ib ib vcn vss expcore_nc
XDIBc ib ib vcn vss expcore_nc
XDIBd ib ib vcn vss expcore_nc
XQIBa pib ib vcn vss expcore_nc
XQIBb pib ib vcn vss expcore_nc
XQIBc gbx ib vcn vss expcore_nc
XQIBd gax ib vcn vss expcore_nc
XQIBe ms1 ib vss expcore_nm
XQIBf ms2 ib vss expcore_nm
XQIBg msw ib vss expcore_nm
XQIBh msx ib vss expcore_nm
XQIBi vcp ib vss expcore_nm

* ---- pfet copies of the inputs ------------------------------------------------------
* pn1 carries n1/2 in 4 units (n1/8 each)
XPN1a pn1 pn1 vcp vdd expcore_pc
XPN1b pn1 pn1 vcp vdd expcore_pc
XPN1c pn1 pn1 vcp vdd expcore_pc
XPN1d pn1 pn1 vcp vdd expcore_pc
XFA1a ga1 pn1 vcp vdd expcore_pc
XFA1b ga1 pn1 vcp vdd expcore_pc
XFA1c ga1 pn1 vcp vdd expcore_pc
XFA1d ga1 pn1 vcp vdd expcore_pc
XKN1b gbx pn1 vcp vdd expcore_pc
XKN1a gax pn1 vcp vdd expcore_pc
* pn2 carries n2/2
XPN2a pn2 pn2 vcp vdd expcore_pc
XPN2b pn2 pn2 vcp vdd expcore_pc
XPN2c pn2 pn2 vcp vdd expcore_pc
XPN2d pn2 pn2 vcp vdd expcore_pc
XFD1a f1 pn2 vcp vdd expcore_pc
XFD1b f1 pn2 vcp vdd expcore_pc
XFD1c f1 pn2 vcp vdd expcore_pc
XFD1d f1 pn2 vcp vdd expcore_pc
XKN2b gbx pn2 vcp vdd expcore_pc
XKN2a gax pn2 vcp vdd expcore_pc
* pd1, pd2 carry d1/2, d2/2
XPD1a pd1 pd1 vcp vdd expcore_pc
XPD1b pd1 pd1 vcp vdd expcore_pc
XPD1c pd1 pd1 vcp vdd expcore_pc
XPD1d pd1 pd1 vcp vdd expcore_pc
XFA2a ga2 pd1 vcp vdd expcore_pc
XFA2b ga2 pd1 vcp vdd expcore_pc
XFA2c ga2 pd1 vcp vdd expcore_pc
XFA2d ga2 pd1 vcp vdd expcore_pc
XPD2a pd2 pd2 vcp vdd expcore_pc
XPD2b pd2 pd2 vcp vdd expcore_pc
XPD2c pd2 pd2 vcp vdd expcore_pc
XPD2d pd2 pd2 vcp vdd expcore_pc
XFD2a f2 pd2 vcp vdd expcore_pc
XFD2b f2 pd2 vcp vdd expcore_pc
XFD2c f2 pd2 vcp vdd expcore_pc
XFD2d f2 pd2 vcp vdd expcore_pc
* pib carries Iref/2 in 2 units
XPIBa pib pib vcp vdd expcore_pc
XPIBb pib pib vcp vdd expcore_pc
XFAWa gaw pib vcp vdd expcore_pc
XFAWb gaw pib vcp vdd expcore_pc
XFRY y pib vcp vdd expcore_pc
XFRV vref pib vcp vdd expcore_pc

* ---- loop GM1: sqrt(n1/2) + sqrt(n2/2) = 2 sqrt(IB1/2) --------------------------------
XA1 ga1 ga1 r vss expcore_tl
XB1a gb1 gb1 r vss expcore_tl
XB1b gb1 gb1 r vss expcore_tl
XC1a pc1 ga1 s1 vss expcore_tl
XC1b pc1 ga1 s1 vss expcore_tl
XD1 f1 gb1 s1 vss expcore_tl
* FVF on s1: D1 follower, ls1 level shift, ms1 sink (W/L = 20: Vdsat about 0.1 V at 20 uA)
XLS1 vdd f1 ms1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feed-forward capacitor across the level shift (gate f1, channel on ms1; about 0.85 pF at
* W*L = 100 um2): above the follower's own pole the sink's gate follows f1 through it, a path
* around the level shift's source pole. blk_expcore_pm opens this loop at the level shift's gate,
* where the capacitor still closes it: its figure (19 -> 52 degrees at tt, schematic with the drawn
* wiring) is the level shift's return ratio, not the FVF loop's phase margin, which is lower
* (opened at the sink's gate it falls below 45 degrees at some corner); the same in each FVF below
XCFFf1 ms1 f1 ms1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1 s1 ms1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loop GM1: compensation of this FVF. f1 is its only high-impedance node (D's drain,
* pfet source against D), so a shunt capacitor there sets the dominant pole; about 2.5 pF
* with the node's wiring (gate-to-channel of an inverted lvt nfet, W*L = 300 um2, ~8.5 fF/um2; 1 pF held x = 0
* but not x = +2) stops the
* oscillation that all four FVFs, coupled through the shared rail r, otherwise sustain
XCCf1 vss f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=13.55 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pc1: C1 current IB1 in 2 units; copies to B1, to the W loop's D (fw), and half to n1x
XPC1a pc1 pc1 vcp vdd expcore_pc
XPC1b pc1 pc1 vcp vdd expcore_pc
XFB1a gb1 pc1 vcp vdd expcore_pc
XFB1b gb1 pc1 vcp vdd expcore_pc
XFDWa fw pc1 vcp vdd expcore_pc
XFDWb fw pc1 vcp vdd expcore_pc
XFN1 n1x pc1 vcp vdd expcore_pc
* n1x: IB1/2 as an nfet reference, sunk from both divider feeds
XN1X n1x n1x vcn vss expcore_nc
XKI1b gbx n1x vcn vss expcore_nc
XKI1a gax n1x vcn vss expcore_nc

* ---- loop GM2: sqrt(d1/2) + sqrt(d2/2) = 2 sqrt(IB2/2) --------------------------------
XA2 ga2 ga2 r vss expcore_tl
XB2a gb2 gb2 r vss expcore_tl
XB2b gb2 gb2 r vss expcore_tl
XC2a pc2 ga2 s2 vss expcore_tl
XC2b pc2 ga2 s2 vss expcore_tl
XD2 f2 gb2 s2 vss expcore_tl
XLS2 vdd f2 ms2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFFf2 ms2 f2 ms2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 s2 ms2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loop GM2: compensation of this FVF. f2 is its only high-impedance node (D's drain,
* pfet source against D), so a shunt capacitor there sets the dominant pole; about 2.5 pF
* with the node's wiring (gate-to-channel of an inverted lvt nfet, W*L = 300 um2, ~8.5 fF/um2; 1 pF held x = 0
* but not x = +2) stops the
* oscillation that all four FVFs, coupled through the shared rail r, otherwise sustain
XCCf2 vss f2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=13.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pc2: IB2; copies to B2, to the divider's D (fx), and IB2/2 to each divider feed
XPC2a pc2 pc2 vcp vdd expcore_pc
XPC2b pc2 pc2 vcp vdd expcore_pc
XFB2a gb2 pc2 vcp vdd expcore_pc
XFB2b gb2 pc2 vcp vdd expcore_pc
XFDXa fx pc2 vcp vdd expcore_pc
XFDXb fx pc2 vcp vdd expcore_pc
XKB2b gbx pc2 vcp vdd expcore_pc
XKB2a gax pc2 vcp vdd expcore_pc

* ---- loop W: sqrt(Iref/2) + sqrt(GM1/2) = 2 sqrt(IBW/2) -------------------------------
XAW gaw gaw r vss expcore_tl
XBWa gbw gbw r vss expcore_tl
XBWb gbw gbw r vss expcore_tl
XCWa pcw gaw sw vss expcore_tl
XCWb pcw gaw sw vss expcore_tl
XDW fw gbw sw vss expcore_tl
XLSW vdd fw msw vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFFfw msw fw msw vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSW sw msw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loop W: compensation of this FVF. fw is its only high-impedance node (D's drain,
* pfet source against D), so a shunt capacitor there sets the dominant pole; about 2.5 pF
* with the node's wiring (gate-to-channel of an inverted lvt nfet, W*L = 300 um2, ~8.5 fF/um2; 1 pF held x = 0
* but not x = +2) stops the
* oscillation that all four FVFs, coupled through the shared rail r, otherwise sustain
XCCfw vss fw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12.95 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pcw: IBW; copies to BW and IBW to each divider feed
XPCWa pcw pcw vcp vdd expcore_pc
XPCWb pcw pcw vcp vdd expcore_pc
XFBWa gbw pcw vcp vdd expcore_pc
XFBWb gbw pcw vcp vdd expcore_pc
XKBWa gbx pcw vcp vdd expcore_pc
XKBWb gbx pcw vcp vdd expcore_pc
XKBWc gax pcw vcp vdd expcore_pc
XKBWd gax pcw vcp vdd expcore_pc

* ---- divider: sqrt(Iexp/4) + sqrt(GM2/4) = 2 sqrt(K/4) -------------------------------
* A_X: 2 units carry Iexp/2 (8.4 uA a unit at x = +2: Vgs 1.06 V at ss_cold, the headroom limit)
XAXa px gax r vss expcore_tl
XAXb px gax r vss expcore_tl
XBXa gbx gbx r vss expcore_tl
XBXb gbx gbx r vss expcore_tl
XBXc gbx gbx r vss expcore_tl
XBXd gbx gbx r vss expcore_tl
XCXa gax gax sx vss expcore_tl
XCXb gax gax sx vss expcore_tl
XCXc gax gax sx vss expcore_tl
XCXd gax gax sx vss expcore_tl
XDXa fx gbx sx vss expcore_tl
XDXb fx gbx sx vss expcore_tl
* lsx wide (W/L = 10): D_X's drain sits lower, nearer the Vds of the divider's diodes
XLSX vdd fx msx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCFFfx msx fx msx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSX sx msx vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* divider: compensation of this FVF. fx is its only high-impedance node (D's drain,
* pfet source against D), so a shunt capacitor there sets the dominant pole; about 2.5 pF
* with the node's wiring (gate-to-channel of an inverted lvt nfet, W*L = 300 um2, ~8.5 fF/um2; 1 pF held x = 0
* but not x = +2) stops the
* oscillation that all four FVFs, coupled through the shared rail r, otherwise sustain
XCCfx vss fxc vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=14.1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the divider also closes the Iexp/4 positive-feedback loop through px and the K feeds:
* fx gets twice the capacitance (5 pF) and the feed nodes gax, gbx 2.5 pF each, which
* damps the ringing an x step otherwise leaves (pp 2.4 uA -> 0.05 uA 1.5 us after it, tt)
XCCfxb vss fxc vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=14.1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCgax vss gax vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12.75 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCgbx vss gbx vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12.8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* rfx: the two fx capacitors stand on fxc, behind a pfet in triode (gate on vss, channel at fx, 0.85-1.18
* V over x and the corners; at tt its margins lie between those of an ideal 20 and 45 kOhm), a zero
* at about 1 MHz with the 5 pF. The divider's follower had its
* second pole on sx: C_X is a diode on gax, so below gax's pole sx moves gax with it and only D_X (at
* GM2/2, 12 uS at x = +2) holds sx, and the pole fell near the crossover (19-38 degrees, blk_expcore_pm,
* four corners, schematic with the drawn wiring). The zero takes it out: pfet W/L = 1/1 gives 55.7 /
* 57.8 / 59.6 / 56.4 degrees (ss_cold / tt / ss_hot / ff_hot, blk_expcore_pm, schematic with the drawn
* wiring), the crossover up from 1.3 to 2.1-3.9 MHz; 1/2 gave 25 degrees at tt (zero too low), 1/0.5
* 41 at ss_cold (too high), and an ideal 20-45 kOhm 51-76 degrees at tt (private copies). Each of these
* figures opens the follower at XLSX's gate, where XCFFfx still closes it: they are the level shift's
* return ratio, not the follower loop's phase margin, which is lower. No DC current
* flows in it: the operating point is unchanged. Step bench, drawn core: settle_up / settle_down 1.59 /
* 1.97 us at ss_hot (1.32 / 1.99 before), 1.38 / 1.62 us at tt.
* Tried before it: a conductance on sx (8 loop units from vdd with their gates on a 5 pF node, their
* current sunk back by an ib copy) gave 48-58 degrees but slowed the control step past its row (the 5 pF
* node slews 0.25 V/us behind sx).
XRfx fxc vss fx vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* px: cascoded diode of Iexp/2 in 2 units (Iexp/4 each)
XPXa pxs px vdd vdd expcore_px
XPXb pxs px vdd vdd expcore_px
XPXCa px vcp pxs vdd expcore_px
XPXCb px vcp pxs vdd expcore_px
* Iexp/4 into each divider feed
XKXb kgbx px vdd vdd expcore_px
XKXbC gbx vcp kgbx vdd expcore_px
XKXa kgax px vdd vdd expcore_px
XKXaC gax vcp kgax vdd expcore_px
* output: 4 units = Iexp, cascoded
XOa os px vdd vdd expcore_px
XOb os px vdd vdd expcore_px
XOc os px vdd vdd expcore_px
XOd os px vdd vdd expcore_px
XOCa iexp vcp os vdd expcore_px
XOCb iexp vcp os vdd expcore_px
XOCc iexp vcp os vdd expcore_px
XOCd iexp vcp os vdd expcore_px
* cascode bias: pfet diode at Iref/4, W/L = 2/4 puts vcp about 0.85 V below vdd, leaving
* the mirror units about 0.2 V of Vsd under their cascodes
XPCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- nfet cascode bias ----------------------------------------------------------
* diode at Iref/4, W/L = 1/20: vcn about 0.85 V puts the mirror units at Vds about 0.3 V
* vcn is fed by a plain copy of the vcp diode (not through the cascoded mirrors it biases):
* this breaks the zero-current state that a supply ramp otherwise leaves (start-up)
XFRC vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVCN vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_vcn vcn vss 500f

* ---- rail r: flipped-voltage follower --------------------------------------------
* mvr: diode at Iref/4, narrow (W/L = 1/8) so vref - Vgs(mrf) is about 0.2 V
XMVR vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mrf: follower at Iref/4, wide (W/L = 10) so it sits near threshold
XMRF y vref r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mr: sinks every grounded loop current (up to about 70 uA at x = 2.6), Vdsat about 0.1 V
XMR r y vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Miller capacitor across mr (gate y, channel on r; about 0.85 pF at W*L = 100 um2): the rail's
* follower loop had its poles at y (high impedance) and r (1/gm of mrf against the sources of every
* grounded loop device), 7-16 degrees of phase margin at tt (blk_expcore_pm, schematic); split, they
* give 63-94 degrees over x = -2.6..+2.6 at the four corners (blk_expcore_pm, schematic)
XCCyr r y r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- wire loads: the drawn core's extracted wiring per net, rounded to 5 fF -----------
Cw_r r vss 245f
Cw_y y vss 150f
Cw_vref vref vss 220f
Cw_vcp vcp vss 805f
Cw_pn1 pn1 vss 235f
Cw_pn2 pn2 vss 230f
Cw_pd1 pd1 vss 205f
Cw_pd2 pd2 vss 235f
Cw_pib pib vss 185f
Cw_ga1 ga1 vss 165f
Cw_gb1 gb1 vss 160f
Cw_s1 s1 vss 140f
Cw_f1 f1 vss 240f
Cw_ms1 ms1 vss 220f
Cw_pc1 pc1 vss 180f
Cw_n1x n1x vss 90f
Cw_ga2 ga2 vss 140f
Cw_gb2 gb2 vss 145f
Cw_s2 s2 vss 130f
Cw_f2 f2 vss 310f
Cw_ms2 ms2 vss 230f
Cw_pc2 pc2 vss 200f
Cw_gaw gaw vss 170f
Cw_gbw gbw vss 155f
Cw_sw sw vss 145f
Cw_fw fw vss 340f
Cw_msw msw vss 215f
Cw_pcw pcw vss 200f
Cw_gax gax vss 375f
Cw_gbx gbx vss 365f
Cw_sx sx vss 130f
Cw_fx fx vss 260f
Cw_msx msx vss 145f
Cw_px px vss 210f
Cw_pxs pxs vss 30f
Cw_os os vss 100f
Cw_kgax kgax vss 10f
Cw_kgbx kgbx vss 10f
* estimated, not yet extracted: fxc (the rfx pfet to the two fx capacitors)
Cw_fxc fxc vss 115f
.ends expcore
