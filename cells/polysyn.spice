* polysyn: the polynomial synthesiser of RAMPEX (time-gain-compensation VGA, SKY130).
* From ixp = Iref(1.5 + x/2) and ixn = Iref(1.5 - x/2) it sources, into the expcore input diodes,
*   n1 = (2/3) ixp = Iref(1 + x/3)            d2 = (2/3) ixn = Iref(1 - x/3)
*   n2 = ixp - ixn/3 + S = Iref(1 + 2x/3 + x^2/6)   d1 = ixn - ixp/3 + S = Iref(1 - 2x/3 + x^2/6)
* with S = Ix^2/(6 Iref). Every term is a copy of ixp or ixn (no Iref copy is subtracted).
* Squarer: an alternating MOS-translinear loop of four equal nfet_01v8_lvt (L1 grounded Ia, L2 floating B,
* L3 floating Ib, L4 grounded B): sqrt(Ia) + sqrt(Ib) = 2 sqrt(B), B = (2/3)(ixp + ixn) = 2 Iref.
* Ia = ixp + (ixp+ixn)/6 + Y into L1; a follower loop (vf -> vs) sets Y until L2 carries B; a second
* (v3 -> vt -> MT) sinks at p what makes L3 carry Ib = ixn + (ixp+ixn)/6 + Y. Then Y = Ix^2/(16 B) =
* Ix^2/(32 Iref) = 3 Y-units, and 16 Y-units make S. Over |x| <= 2, Ia and Ib span 1.125..3.125 Iref.
* The grounded pair sits on a rail r ~ 0.25 V (a (4/3) ixp sink and a res_high_po); the rail cancels.
* Both follower loops are compensated by MOS capacitors at vf and v3. Fixed copies (2 Iref and ixn) sink
* most of p's current, so that MT, which closes loop f3, carries about 0.5 Iref + Y and has a fifth of the
* gm it had with the whole of B + Ib: loop f3's unity gain falls below loop f's poles.
* Figures (blk_polysyn, schematic, --samples 0, tt / ss_cold / ss_hot / ff_hot): err_d1 0.0200 / 0.0266 /
* 0.0404 / 0.0268 Iref (0.0077 is the 0.10 dB share; open; the earlier form: 0.0207 / 0.0235 / 0.0393 /
* 0.0285); err_n2 0.0202 / 0.0253 / 0.0411 / 0.0301; least_room_v 0.072 / 0.062 / -0.032 / -0.046 V
* (input cascodes at low input current, hot corners; open). In the amplifier (schematic, the core as
* extracted): step.settle_down_us 1.984 us at ss_hot (1.987 with the earlier form).
* Least phase margin by double injection (blk_polysyn_pm, schematic, over x = -2.6, -2, 0, +2, +2.6,
* tt / ss_cold / ss_hot / ff_hot): loop f 57.2 / 62.3 / 57.1 / 51.1 deg, unity gain 0.03-1.6 MHz;
* loop f3 60.4 / 70.6 / 60.4 / 51.7 deg, unity gain 1.2-3.5 MHz (earlier form: f 45.3 / 48.9 / 46.6 /
* 43.1, f3 31.8 / 19.9 / 30.0 / 38.1 deg).
* Under mismatch (30 samples, tt, an earlier form) err_d1 spanned 0.015-0.47 Iref; not rerun.
* Units: um (kit scale). ad = as = 0.29 W, pd = ps = 2 (W + 0.29). No m=: ratios are unit counts.
.subckt polysyn ixp ixn ib n1 d1 n2 d2 vdd vss
* ---- input diodes: nfet unit 4.2/12 (W*L = 50 um2 for matching; W/L 0.35 keeps the unit in strong
* ---- inversion down to ixp/6 = 0.4 uA and the port below 0.85 V at 2.8 Iref, ss_cold). 6 units a side
* ---- make ixp/6 the unit current of every copy.
XMXP1 xpd ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXP2 xpd ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXP3 xpd ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXP4 xpd ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXP5 xpd ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXP6 xpd ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
* input cascode, 2.5/1 a unit as every copy: the units' drains sit at one level
XMXPC ixp vcn xpd vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMXN1 xnd ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXN2 xnd ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXN3 xnd ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXN4 xnd ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXN5 xnd ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXN6 xnd ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMXNC ixn vcn xnd vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* ib diode: two units, Iref/2 each; its copies bias the cascodes and the followers, and sink 2 Iref at p
XMIB1 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMIB2 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
* ---- bias: cascode gates. vcn holds the nfet unit drains near 0.3 V; vcp holds the pfet units'
* ---- source-drain near 0.15 V (wide-swing: the mirror diodes take their gate from the cascode drain)
* one ib unit: Iref/2 into the pfet bias diode
XMB1 pib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
* Iref/2 pfet bias diode, 10/1, not matched to anything
XMB2 pib pib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Iref/2 copy into the vcn diode
XMB3 vcn pib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vcn diode: W/L 1/8 runs at ~10x the density of the cascodes, vcn ~ 0.3 V + Vgs(cascode)
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one ib unit: Iref/2 out of the vcp diode
XMB5 vcp ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
* vcp diode: 2.6/2 at Iref/2 takes about Vsg(cascode) + 0.15 V (2/2 left the B cascode into vf 0.037 V
* of room at ss_cold, x = 2.3; blk_polysyn)
XMB6 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78
* ---- squarer loop, four loop units (L = 17 for the square law and a small channel-length error;
* ---- W*L = 196 um2 for the loop offset; W/L 0.68 keeps the overdrive >= 0.28 V at the least current,
* ---- 1.13 Iref, at ff_hot and Vgs <= 1.06 V at the largest, 3.3 Iref, at ss_cold)
* grounded, Ia = ixp + B - 1.5 Iref + Y (CW)
XML1 ga ga r vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=17 ad=3.335 as=3.335 pd=23.58 ps=23.58
* floating, B (CCW); its drain is the feedback node vf
XML2 vf ga p vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=17 ad=3.335 as=3.335 pd=23.58 ps=23.58
* floating, Ib = ixn + B - 1.5 Iref + Y (CW); its drain is the feedback node v3
XML3 v3 gbl p vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=17 ad=3.335 as=3.335 pd=23.58 ps=23.58
* grounded, B (CCW)
XML4 gbl gbl r vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=17 ad=3.335 as=3.335 pd=23.58 ps=23.58
* ---- rail r of the grounded pair: a sink of (4/3) ixp and a res_high_po that carries the rest,
* ---- Ia + B - (4/3) ixp = Iref (2 - x/6) + Y: r ~ 0.25 V, falling a little with x so that ga (high at
* ---- x = +2) and p (low at x = -2) both keep room. The rail cancels in the loop; no loop holds it.
* ixp/3 (one pfet unit of the n1 mirror) into a wide diode: weak inversion, so its copies stay
* saturated down to r ~ 0.15 V
XPRS rsg pn1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* wide diode 10/1 and its 4 copies at r: (4/3) ixp
XMRD rsg rsg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS1 r rsg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS2 r rsg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS3 r rsg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS4 r rsg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* res_high_po 1/75: about 25 kOhm (325 Ohm/sq and heads) at 10 uA
XRR r vss vss sky130_fd_pr__res_high_po w=1 l=75
* follower vf -> vs (a level shift of one Vgs so that vf keeps ML2 saturated) and its 2 Iref sink: four
* times the current of the earlier 1.5/3 on one ib unit moves the pole of vs (38 Y-unit gates) from about
* 1.6 to 5 MHz; loop f 43.1 -> 51.1 deg least (blk_polysyn_pm, ff_hot, x = -2.6 / +2.6, schematic). 5.2/3
* holds vf within 8 mV of the earlier level (6/3: 22 mV lower, err_d1 0.026 at ss_cold, blk_polysyn)
XMSF vdd vf vs vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=3 ad=1.508 as=1.508 pd=10.98 ps=10.98
* four ib units
XMSBF1 vs ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMSBF2 vs ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMSBF3 vs ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMSBF4 vs ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
* ---- forcing currents of the loop. nfet units (gates ixp, ixn, vs) sink through one cascode
* ---- into wide-swing pfet_01v8 diodes; pfet unit 50/1 (W*L = 50 um2; wide and short so that a diode
* ---- takes ~1.1 V at ss_cold), cascode 25/0.5 per unit. B = (2/3)(ixp + ixn) = 2 Iref;
* ---- Y units 2.1/6 (W/L as the input unit): the loop injects 3 of them (Y = 3u = Ix^2/(16 B)), each
* ---- of n2 and d1 takes 16 (16u = S = Ix^2/(6 Iref))
* J = ixp + (ixp + ixn)/6 + Y: 7 ixp units, 1 ixn unit, 3 Y units
XNJp1 nm_J ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJp2 nm_J ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJp3 nm_J ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJp4 nm_J ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJp5 nm_J ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJp6 nm_J ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJp7 nm_J ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJq1 nm_J ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNJy1 nm_J vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNJy2 nm_J vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNJy3 nm_J vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNCJ pjg vcn nm_J vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* diode, 2 units
XPJ1 pm_J pjg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPJ2 pm_J pjg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCJ pjg vcp pm_J vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* copy into ga: Ia
XPJA1 pm_JA pjg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPJA2 pm_JA pjg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCJA ga vcp pm_JA vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* B = (2/3)(ixp + ixn): 4 + 4 units
XNBp1 nm_B ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNBp2 nm_B ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNBp3 nm_B ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNBp4 nm_B ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNBq1 nm_B ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNBq2 nm_B ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNBq3 nm_B ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNBq4 nm_B ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNCB pbg vcn nm_B vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* diode, 2 units
XPB1 pm_B pbg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPB2 pm_B pbg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCB pbg vcp pm_B vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* reference at ML2's drain: the loop sets Y until ML2 carries B
XPBF1 pm_BF pbg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPBF2 pm_BF pbg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCBF vf vcp pm_BF vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* into ML4: B
XPB41 pm_B4 pbg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPB42 pm_B4 pbg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCB4 gbl vcp pm_B4 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Q = ixn + (ixp + ixn)/6 + Y into ML3's drain v3; v3 -> follower -> vt -> MT sinks what p needs
XNQq1 nm_Q ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQq2 nm_Q ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQq3 nm_Q ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQq4 nm_Q ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQq5 nm_Q ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQq6 nm_Q ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQq7 nm_Q ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQp1 nm_Q ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNQy1 nm_Q vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNQy2 nm_Q vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNQy3 nm_Q vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNCQ pqg vcn nm_Q vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPQ1 pm_Q pqg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPQ2 pm_Q pqg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCQ pqg vcp pm_Q vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPQB1 pm_QB pqg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPQB2 pm_QB pqg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCQB v3 vcp pm_QB vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* follower for v3, 2/3 on one ib unit. v3 (ML3's drain) stays within 10 mV over x now that MT's current
* hardly moves; a 3/3 follower on an ib and an ixn unit gave v3 back its earlier fall with x (-35 mV from
* x = -2 to +2 at ss_cold, op) and err_d1 0.0232 / 0.0377 Iref at ss_cold / ss_hot (blk_polysyn), but v3
* then moves in a step of x and step.settle_down_us read 2.058 us at ss_hot (against 1.983 so)
XMSF3 vdd v3 vt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB3 vt ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
* sink of p: 20/1, weak inversion, saturated from ~0.1 V; it carries what the fixed sinks leave, about
* 0.5 Iref + Y (0.55-1.4 Iref, op at x = -2.6, 0, +2.6, four corners). Its gm (57-127 uS against
* 290-710 uS as the 120/1 sink of B + Ib) sets loop f3's gain above its compensation zero, gm x (ML3's
* part of p) x 13 kOhm: unity gain 1.2-3.5 MHz against 8-22 MHz, least margin 51.7 deg against 19.9
* (blk_polysyn_pm, four corners, schematic).
* 20/1 puts v3 near its earlier level at x = 0 (30/1: 25 mV lower)
XMT p vt vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* fixed sinks of p: 4 ib units (2 Iref) and 6 ixn units (ixn), copies outside every loop: their error is
* MT's, which the loop absorbs; with ixn taken whole, a step of x asks little of loop f3. Their drains at p
* (0.18-0.34 V) leave the ixn units near triode at ff_hot, x = -2.6, where MT then carries 1.4 Iref
XMPB1 p ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPB2 p ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPB3 p ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPB4 p ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPN1 p ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPN2 p ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPN3 p ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPN4 p ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPN5 p ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPN6 p ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
* ---- compensation: MOS capacitors (kit nfet 20/20, gate on the node, channel at vss, about 3.4 pF)
* ---- make the two high-impedance feedback nodes vf and v3 the dominant poles of the follower loops;
* ---- each in series with res_high_po 1/40 (about 13 kOhm), a zero near 3.5 MHz that takes back the
* ---- phase of the follower, mirror and loop-gate poles (2-6 MHz). Without it the loop f rings at x = -2
* ---- (blk_polysyn, tt: settle_f_xm2_us above 3.7); 1/75 and 1/150 put the zero too low and ring at
* ---- x <= -2; 1/40 kept the overshoot of both loops at or under 5% at x = -2.6, -2, +2, +2.6 (tt, the
* ---- earlier form). Now (blk_polysyn, schematic) vs and vt settle in 0.30-1.37 us after a 0.02 step of x
* ---- away from x = 0; vt's overshoot reads 53-73% at x = +2.6, of a final move that the p sinks make
* ---- small. Smaller capacitors (14/14 at v3, 17/17 at vf) cost margin: f 42.4, f3 36.2 deg at ff_hot,
* ---- x = +2.6 (blk_polysyn_pm); 14/14 at v3 alone left settle_down at 2.02 us with the 3/3 follower
* ---- below (a private copy of the step deck at ss_hot, not rerun with this form).
XCF vss cfz vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRCF vf cfz vss sky130_fd_pr__res_high_po w=1 l=40
XC3 vss c3z vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRC3 v3 c3z vss sky130_fd_pr__res_high_po w=1 l=40
* ---- outputs, each a wide-swing cascoded pfet_01v8 mirror, 2 units : 2 units
* n1 = (2/3) ixp: 4 ixp units; a 1-unit copy sources ixp/3 into the d1 diode
XNN1p1 nm_N1 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN1p2 nm_N1 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN1p3 nm_N1 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN1p4 nm_N1 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNCN1 pn1g vcn nm_N1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPN11 pm_N1 pn1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPN12 pm_N1 pn1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCN1 pn1g vcp pm_N1 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* output n1
XPN1o1 pm_N1o pn1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPN1o2 pm_N1o pn1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCN1o n1 vcp pm_N1o vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* ixp/3 into the d1 diode
XPN1h1 pm_N1h pn1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCN1h pd1g vcp pm_N1h vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* d2 = (2/3) ixn: 4 ixn units; a 1-unit copy sources ixn/3 into the n2 diode
XND2p1 nm_D2 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND2p2 nm_D2 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND2p3 nm_D2 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND2p4 nm_D2 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNCD2 pd2g vcn nm_D2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPD21 pm_D2 pd2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPD22 pm_D2 pd2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCD2 pd2g vcp pm_D2 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* output d2
XPD2o1 pm_D2o pd2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPD2o2 pm_D2o pd2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCD2o d2 vcp pm_D2o vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* ixn/3 into the n2 diode
XPD2h1 pm_D2h pd2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCD2h pn2g vcp pm_D2h vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* n2 = ixp + S - ixn/3: 6 ixp units + 16 Y units, less the ixn/3 sourced above
XNN2p1 nm_N2 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN2p2 nm_N2 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN2p3 nm_N2 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN2p4 nm_N2 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN2p5 nm_N2 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN2p6 nm_N2 ixp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNN2y1 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y2 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y3 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y4 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y5 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y6 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y7 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y8 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y9 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y10 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y11 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y12 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y13 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y14 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y15 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNN2y16 nm_N2 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNCN2 pn2g vcn nm_N2 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPN21 pm_N2 pn2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPN22 pm_N2 pn2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCN2 pn2g vcp pm_N2 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* output n2
XPN2o1 pm_N2o pn2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPN2o2 pm_N2o pn2g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCN2o n2 vcp pm_N2o vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* d1 = ixn + S - ixp/3
XND1p1 nm_D1 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND1p2 nm_D1 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND1p3 nm_D1 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND1p4 nm_D1 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND1p5 nm_D1 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND1p6 nm_D1 ixn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=12 ad=1.218 as=1.218 pd=8.98 ps=8.98
XND1y1 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y2 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y3 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y4 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y5 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y6 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y7 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y8 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y9 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y10 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y11 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y12 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y13 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y14 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y15 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XND1y16 nm_D1 vs vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=6 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNCD1 pd1g vcn nm_D1 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPD11 pm_D1 pd1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPD12 pm_D1 pd1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCD1 pd1g vcp pm_D1 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* output d1
XPD1o1 pm_D1o pd1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPD1o2 pm_D1o pd1g vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPCD1o d1 vcp pm_D1o vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* ---- estimated wire loads (the wiring's, not the design's): 20 fF on the input ports, 2 fF inside
Cw_ixp ixp vss 20f
Cw_ixn ixn vss 20f
Cw_ib ib vss 20f
Cw_pib pib vss 2f
Cw_vcn vcn vss 2f
Cw_vcp vcp vss 2f
Cw_ga ga vss 2f
Cw_gbl gbl vss 2f
Cw_vf vf vss 2f
Cw_p p vss 2f
Cw_r r vss 2f
Cw_rsg rsg vss 2f
Cw_vs vs vss 2f
Cw_pjg pjg vss 2f
Cw_pbg pbg vss 2f
Cw_pqg pqg vss 2f
Cw_pn1g pn1g vss 2f
Cw_pd2g pd2g vss 2f
Cw_pn2g pn2g vss 2f
Cw_pd1g pd1g vss 2f
Cw_xpd xpd vss 2f
Cw_xnd xnd vss 2f
Cw_v3 v3 vss 2f
Cw_cfz cfz vss 2f
Cw_c3z c3z vss 2f
Cw_nm_B nm_B vss 2f
Cw_nm_D1 nm_D1 vss 2f
Cw_nm_D2 nm_D2 vss 2f
Cw_nm_J nm_J vss 2f
Cw_nm_N1 nm_N1 vss 2f
Cw_nm_N2 nm_N2 vss 2f
Cw_nm_Q nm_Q vss 2f
Cw_pm_B pm_B vss 2f
Cw_pm_B4 pm_B4 vss 2f
Cw_pm_BF pm_BF vss 2f
Cw_pm_D1 pm_D1 vss 2f
Cw_pm_D1o pm_D1o vss 2f
Cw_pm_D2 pm_D2 vss 2f
Cw_pm_D2h pm_D2h vss 2f
Cw_pm_D2o pm_D2o vss 2f
Cw_pm_J pm_J vss 2f
Cw_pm_JA pm_JA vss 2f
Cw_pm_N1 pm_N1 vss 2f
Cw_pm_N1h pm_N1h vss 2f
Cw_pm_N1o pm_N1o vss 2f
Cw_pm_N2 pm_N2 vss 2f
Cw_pm_N2o pm_N2o vss 2f
Cw_pm_Q pm_Q vss 2f
Cw_pm_QB pm_QB vss 2f
Cw_vt vt vss 2f
.ends polysyn
