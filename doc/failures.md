# Design failures

Each failure met while building RAMPEX: what was seen, its cause, and the fix (or that it is open).
Figures name their bench and corner; all are schematic runs.

## bias
- **Copies 7-10% high** (blk_bias, tt and ff_hot, first cut). Cause: plain nfet copies at 1 V of drain
  against the diode's 0.56 V, then a self-cascoded diode whose bottom device sat in triode, where a few mV
  of drain difference from the short cascodes' DIBL moved the current by percent. Fix: a cascoded diode
  pair (diode on diode) with each copy's cascode gate on iref, so every bottom device has the diode's
  exact drain voltage; pfet cascodes at L = 2. Copy error 0.04% (tt), 0.02% (ss_cold), 0.3% (ff_hot).
- **Bench read the input current wrong**: the 10 MOhm in parallel with the Iref source adds current into
  the cell; the first bench subtracted it. Fixed in benches/blocks/bias.sp.

- **Cascode-bias copy in triode at ss_cold** (xmnc2, -0.156 V, blk_bias): it was cascoded like the
  mirror's copies, but its drain pc (vdd - Vsg(XMPB)) sits at 0.47 V, and nothing needs that copy to be
  accurate. Fix: a plain copy onto pc (0.37 V of room).
- **The mirror diode's cascode in triode at ff_hot** (xmpc0, -0.08 V): in a wide-swing diode the unit and
  its cascode share the unit's Vsg (0.52 V at ff_hot, pfet threshold 0.21 V); the 3/5 bias diode sat
  0.4 V above it and left 0.12 V for a 20/2 cascode of 0.20 V Vdsat. Fix: 160/2 cascodes (weak
  inversion, Vdsat about 0.1 V) and an 8/5 bias diode whose Vsg follows the unit's over the corners.
  Tried: 40/0.5 cascodes: room met, copies 0.34 % high at tt (the short cascodes' drain-induced shift).
  Now least_room_v 0.101 / 0.084 / 0.107 / 0.065 V (blk_bias, tt / ss_cold / ss_hot / ff_hot).

## v2i
- **ixp + ixn 6% over 3 Iref** (blk_v2i, tt, first cut). Cause: the Iref copy from bias (then 4% high),
  and the pfet output copies 1.5% over their load diodes through the cascodes' DIBL at L = 1. Fix: the
  bias fix above, L = 2 cascodes.
- **Load-diode cascode in triode at ff_hot**: the wide-swing diode needs its cascode gate within one
  Vsg of the mirror's, and a weak bias diode (1/10 at 0.2 Iref) put the mirror's Vsd at 0.39 V against a
  0.44 V Vsg. Fix: bias diode 2/4 at 0.2 Iref.
- **0.2 Iref sinks 8-14% off at the corners**: a ratio across two channel lengths (20/10 against 50/5)
  carries the kit's Vt(L) difference. A cascode on pc made it worse (bottom at 0.18 V) and a cascoded
  reference on pc latched in a high-current state (pc low turns the cascode off, iref's node rises, the
  pc branch sinks more). Kept: 20/10 uncascoded. Open: sum error 0.007 Iref at tt, 0.072 at ss_cold,
  0.075 at ff_hot (blk_v2i), which is about 0.8 dB at |x| = 2 through the polysyn's form.
- **x at +/-0.45 V only 2.22 at ss_hot** with R_C of 14 units; 13 units give 2.31.
The next converter (cells/next/v2i.spice, attempt (a), not in the amplifier yet: it moves settle_down to
2.00 us at ss_hot):
- **Sum read against the wrong Iref** (review R16): the bench's `let iref = 5e-6` shadowed the node iref,
  so sum_err was read against 5.18 uA; the true error was +0.075 Iref at tt, +0.137 at ff_hot. Fix: the
  bench reads against i(Vib), the Iref the cell receives through a 0 V source.
- **A copy 0.11-0.3% high** with a low-voltage cascoded reference: the cascodes' drain-induced shift moved
  the copy's drains 10-17 mV; longer cascodes made it worse. Fix: a diode-on-diode reference, the A
  cascode's gate on ib.
- **Tails 0.7% low** from their drain voltage, with no room for a cascode at ss_cold. Fix: the outputs
  formed as A +/- (I1 - I2)/2, so the sum is 2A and the tails set only x per volt.
- **pfet copies 0.3-1% high at ff_hot** (the diode's cascode in triode). Fix: 3/6 strong-inversion units
  and a self-cascode bias for their cascodes.
- **Cascoded load diodes out of room** (-0.29 V at ff_hot; their current spans 6:1). Fix: plain load
  diodes and a keep-alive that cancels in the outputs.
- **x only 2.24 at +/-0.45 V at ss_hot** with 13 units of R_C after the change. Fix: 12 units.
- Now (blk_v2i, tt / ss_cold / ss_hot / ff_hot): sum_err 0.0007 / 0.0016 / 0.0003 / 0.0027 Iref,
  least_room_v 0.057 / 0.059 / 0.057 / 0.051 V. Open: the ib port sits at 0.79-1.08 V, above the 0.85 V
  input window of doc/conventions.md (the bias output keeps 0.13 V of room at ss_cold).

- **Load-diode units 0.16-0.21 V in triode at the high-current end at every corner** (blk_v2i): one fixed
  cascode bias cannot serve the 7.6:1 current span (0.35-2.65 Iref). Fix: a cascode-bias diode per side
  (1/0.7, shorter than the unit's L = 3 so that its Vsg falls more at ff_hot) carrying half that side's
  current plus a 0.04 Iref floor; units 20/3, cascodes 40/0.5. Tried: cross-coupled bias as in gmtx
  (each copy's cascode drains into the other side's pc, high when that side is nearly off: triode at
  ff_hot); 80/1 cascodes (more room, but x reached only 2.298 at +/-0.45 V at ss_hot and settle_down
  1.997 us). Now least_room_v 0.061 / 0.059 / 0.068 / 0.054 V (blk_v2i, four corners).
- **The block bench read the sum against 5.18 uA**: `let iref = 5e-6` shadowed the node iref, so the
  Iref read from it was the bench source plus 1.8 V over 10 MOhm, not what the cell receives (review R16).
  Fix: x and sum_err against the cell's own ib current through a 0 V ammeter (Vib): sum_err 0.068 Iref at
  tt, 0.117 at ff_hot (blk_v2i), the figures of v2i_sum.

## gmtx
- **IB 14% high** (blk_gmtx, tt) in the folded form: IB = 6 Iref - 4 Iref multiplies each copy error
  by three. Fix: no fold; each drain loaded by a cascoded pfet diode and copied 1:1, IB set by counts.
- **Bandwidth 25 MHz at ff_hot** from 8/2 pfet mirror units (0.5 pF of gates on the diode node). Fix:
  4/0.5 units; the gmtx's own bandwidth is above 100 MHz at every corner.
- IB 11% high at ff_hot (short pfet units with unequal Vsd): mended by the 4/1.5 units below.

- **Load cascodes 0.26 V in triode at ff_hot** (xmlca1, blk_gmtx): the 4/0.5 units' Vsg there (0.36 V,
  threshold 0.13 V) exceeds their Vdsat by 0.13 V only, and no fixed cascode bias covers a side's 1.74:1
  span (an ideal bias swept: 0.04 V at best). Fix: 4/1.5 units, 80/1 cascodes and a cascode-bias diode per
  side carrying Ia/2 (built as 2 Iref less a unit copy of the other side's diode, which leaves no
  zero-current state). The IB copy error went with it (ib_over_iref 2.23 -> 2.01 at ff_hot; func at
  ff_hot -0.84 -> -0.17 dB). Tried: 40/4 nfet tail units for an exact IB (1.995 at tt) moved func at tt
  by -0.09 dB (the gain at x = 0 rests on the 5/2 tails' present IB): kept 5/2. Now least_room_v 0.076 /
  0.070 / 0.074 / 0.071 V (blk_gmtx, four corners); its diode-node pole 46-61 MHz costs the amplifier
  2-4 % of bandwidth (ac).
- **Gain at x = 0 outside the function window at the passives-against-transistors crossings** (func,
  whole circuit, core extracted; row function_crossings of signoff/crossings.toml): -1.30 dB at ss_rc_low,
  +1.09 dB at ff_rc_high, against -1.0 / +1.0. Cause: G = 2 R_L k/(R_S + 2/gm) with the open pair's 2/gm
  about a third of the denominator (blk_gmtx r_equiv_kohm 37.1 at tt against R_S 25.0): R_L and R_S
  follow each other, 2/gm follows the transistors and temperature. The four sign-off corners pair slow
  transistors with high resistors, where the shares offset; at the crossings they add (the resistors
  alone moved the gain 0.73 dB between ss_hot and ss_rc_low). Fix: each input device a follower whose
  current a shunt loop holds (cells/gmtx.spice): the current in R_S is a vd/R_S, a the followers'
  share (about 0.85), and G = 2 a R_L k/R_S; R_S of R_L's film, its trim piece centring the six corners.
  Now -0.44 / +0.55 dB at the crossings, -0.62..+0.62 dB over the sign-off corners (func, schematic with
  the drawn core); the resistors alone move it 0.08 dB between ss_hot and ss_rc_low, 0.03 dB of it the
  transconductor's (r_equiv/R_S 1.179 against 1.183, blk_gmtx), the rest in the gain cell and the core,
  not traced. On the way:
  - a model first (the old func figures and blk_gmtx's r_equiv and IB at six corners, with the kit's
    resistor values): with the 2/gm term gone the gain follows k, the gain cell's current gain from the
    core's Iexp, which spans about 1.2 dB over the six (the core's supply term of gain_vs_supply): centred,
    about +/-0.6 dB, inside the window. A pair in deeper weak inversion was rejected on an estimate:
    2/gm = 2 n UT/I with n = 1.3 at 10 uA is 5.2 to 8.5 kOhm over -40..105 C against R_S of about 31
    kOhm, still 0.85 dB of temperature term.
  - follower bodies at vss give a = gm/(gm + gmb), about 0.85 ((sa - sb)/vd 0.844 at ss_hot, a private
    copy of blk_gmtx); bodies on the sources in isolated p-wells, with the kit's p-well junction diodes,
    left the block bench's operating point off by 11 uA at sb (KCL broken after gmin stepping); without
    those diodes r_equiv/R_S spread 3.0 % over the six corners against 3.3 % with bodies at vss in that
    cut (other residues dominate), so the bodies stay at vss.
  - the tails' output conductance added 3.4 / 2.6 % to the signal current at high / low resistors (ss_hot
    against ss_rc_low): cascoded tails, biased from a resistor above a wide-swing diode (the cascodes on a
    plain diode sat 0.03 V into triode at every corner).
  - IB = 3 Iref - Iref read 1.90 at tt with a bare unit sinking the followers' current at 1.06 V of Vds
    (7 % above the tails at 0.42 V), then 1.89 with cascoded tails at 0.2 V against their diode's 0.57 V:
    the diode and every unit now cascoded alike, IB 1.994-2.000 Iref at the four corners (blk_gmtx).
  - the shunt loop had 12-28 degrees of margin in the first cut (blk_gmtx_pm): the followers' Cgs (0.33 pF
    for a 40/2, ss_cold) and 80/1 shunt cascodes on the follower's source. Followers 40/1, cascodes 20/1
    and a 0.24 pF MIM capacitor from each follower's drain to its source: 52.9-55.5 degrees, the
    transconductor's peaking at most 1.52 dB (ss_cold), bandwidth 40-98 MHz (blk_gmtx); the amplifier's
    least bandwidth 9.79 MHz at ss_hot against 9.34 before (ac, whole sign-off run, drawn core).
  - the cascode bias that follows each side's current was cross-coupled (2 Iref less a copy of the other
    side, each copy cascoded by the other side's bias): with the shunt loop it made a positive-feedback
    loop that Newton settled badly. The law bench at ss_cold, run alone, reached 20 of its 61 points in
    10.5 min against 38 with the open pair (under eight runs at once it timed out at 30 min, make
    datasheet-plots); the block bench at ss_cold had 27 of 83 .dc points fail dynamic gmin stepping.
    Fix: each side's bias from its own shunt copy through an nfet mirror: none fails there now.
  - gain at x = 0 under mismatch, gmtx alone: 0.231 dB sigma (30 samples, gainsplit at tt) against 0.20
    for the open pair: the reference's, the tails' and the followers' current copies enter IB. The
    followers' pfets 8/3 in place of 4/1.5: 0.213 dB; the nfet units 14/2.8 in place of 10/2 (with the
    bias that follows its own side): 0.228 -> 0.178 dB, the whole gain_sigma 0.838 dB (gainsplit; 20/4
    units gave 0.141 dB but left the tails 0.042 V of room at ff_hot).

## polysyn
- **Copies 2% low at tt**: copy drains at 0.30 V against the diode's 0.59 V; the nfet_01v8_lvt output
  conductance (about 7%/V) hardly falls with L. Fix: cascoded input diodes and a cascode on every copy.
- **S offset +0.075 Iref at x = 0**: one loop device at 1.26 V of Vds against its partner's 0.43 V.
  Fix: force it from above too (a pfet copy) with a second follower; then higher-Vgs followers.
- **No room at 1.62 V** (err_d1 0.20-0.44 Iref at ss_cold, ss_hot, ff_hot in the first cut): the rail
  device with its gate at the floating node put that node near 0.55 V and the loop gates near 1.45 V.
  Fix: a passive rail (a 4/3 ixp sink and a res_high_po) near 0.25 V, and the squarer biased at 2 Iref
  with devices 1.64x wider, so the loop currents span 2.8:1. err_d1 0.021 Iref at tt, 0.040 at ss_hot.
- **Follower loops oscillated** (80-230 ns period, a private transient at tt). Fix: MOS capacitors on
  the followers' high-impedance nodes; the loops then settle in 0.84-1.75 us, slower than the 400 ns aim
  (open).
- Open: input cascodes short of room at ss_hot and ff_hot at |x| = 2 (-0.004, -0.022 V); sigma of d1 at
  x = +2 about 23% of its value under mismatch (30 samples, tt, first cut).

The synthesiser's second cut (in the amplifier; its DC figures as before: budget bench polysyn share
-0.09 / -0.13 dB at x = -2 / +2 at tt, -0.49 / +0.17 dB at ss_hot; step.settle_down_us 1.96 us at
ss_hot with it, 2.02 us with the next converter as well):
- **Follower loop rang at x <= -2** (review R18; a 1 mV control nudge grew into a 6.5 MHz ring in the
  whole circuit at tt): poles at 2-6 MHz (the follower into 38 Y-unit gates, mirrors, loop gates) too near
  the crossover. Fix: a res_high_po 1/40 (about 13 kOhm) in series with each compensation capacitor
  (1/75 or 1/150, or smaller capacitors, rang at some x). blk_polysyn prints each follower loop's
  overshoot and settling after a small x step at x = -2.6, -2, 0, +2, +2.6. Open: at x = 0 the loop that
  forms Ix^2 creeps (26-45% overshoot, about 3 us), since its loop gain falls with x^2.
- **Offsets** (err_d1 +0.021 Iref at x = 0 at every corner): unequal drains of the floating loop devices
  (ML2 45 mV under, ML3 75 mV over their diodes, about 4.6%/V), and the squarer's x^2 gain moving from
  -1% (ss_cold) to -7.5% (ss_hot) at x = 2. Attempts, err_d1 at tt / ss_cold / ss_hot / ff_hot (Iref):
  self-cascoded loop devices 46/2: 0.024 / 0.036 / 0.011 / 0.012; 92/1: 0.018 / 0.029 / 0.016 / 0.011
  (lower devices under Vdsat); followers resized to equal drains at x = 0: 0.004 at x = 0 but 0.04-0.12
  at x = +/-2 (no room for the pfet copies at 1.62 V); loop devices 17/17: 0.023 / 0.037 / 0.033 /
  0.024; 23/17: 0.037 / 0.055 / 0.024 / 0.026. Open.
- **Squarer mismatch** (row squarer_match): S = (16/3) y, so an error of delta in the loop is about
  21 delta Iref in S; about 1% mismatch of the pfet copies of each forcing current gives sigma(S) of about
  0.11 Iref. Attempts (err_d1 over 30 samples at tt): first cut 0.015-0.49; first pass of the follower
  fix 0.0146-0.4715 (sigma of d1 at x = 0: 0.114); pfet mirror units of four times the area 0.0099-0.279
  (sigma 0.063, a private run, not kept). Analysis: 0.0077 in every sample needs sigma near 0.0025, about
  600 times the area: out of reach with this squarer principle.
- **Input cascodes short of room at ss_hot and ff_hot**: input units of 6/8.4 and 10/5 with vcn diodes
  from 1/8 to 2.5/8 leave 0.02-0.06 V between the units' Vdsat at 2.65 Iref and the cascode at 0.35 Iref,
  against 0.10 V needed. Open. The vcp bias diode 2.6/2 brings the pfet cascodes to 50 mV of room at
  ss_cold (0.037 V before).
- 24 mirror nets had no estimated wire load; each has one now.
- **A second pass for room** (not kept): cascode gates that follow the input current (a 1/12 diode fed
  ixp/6 or ixn/6), each copy split into ixp, ixn and Y groups under their own cascodes, the Y units on a
  fixed gate, a new follower-sink bias: least room 0.083 / 0.068 / 0.059 / 0.087 V at the four corners
  (blk_polysyn), but err_d1 0.032 / 0.034 / 0.036 / 0.035 Iref, worse at tt and ss_cold. On the way: one
  fixed cascode gate could not serve 0.35-2.65 Iref at the hot corners (window -0.033 V at ss_hot,
  -0.062 V at ff_hot for every unit from 4.2/12 to 12/8.4); wider input units pushed their drains to the
  knee (copy errors 0.1 Iref); Y units on the ixp/ixn cascodes made S differ by 0.02 Iref between n2 and
  d1; a stacked Y bias rose 0.22 V from ss_hot to ss_cold (Y cascodes in triode); loop 3 rang 11% at
  x = -2.6 with the split cascodes (28/20 with 1/35 brings it to 4.4%). A fit of S over |x| <= 2 gives an
  x^2 gain of 0.87-0.94 (lower when hot) and a +0.002 x^4 term: equal drains for the floating loop devices
  would need a cascode gate near 1.5-1.6 V at ss_hot, which does not fit at 1.62 V. Open: a loop of lower
  overdrive, or a drain level that follows the gate.

- **Loop f3 at 20-42 degrees** (blk_polysyn_pm, four corners): XMT (120/1, weak inversion) carried all of
  B + Ib, gm 290-710 uS; above the compensation zero the loop gain was gm x (ML3's share) x 13 kOhm,
  about 5, and the crossing fell at 8-22 MHz among the follower's and p's poles. Fix: plain copies at p
  (2 Iref from ib units, ixn from ixn units) leave XMT (now 20/1) about 0.5 Iref + Y: gm 57-127 uS, f3's
  crossing at 1.2-3.5 MHz. Then both loops crossed near 1-1.5 MHz and pulled on each other (f 31.8, f3
  39.8 degrees at ff_hot, x = +2.6): the pole of vs (the Iref/2 follower driving 38 Y-unit gates, about
  1.6 MHz). Fix: the follower 5.2/3 on four ib units (pole near 5 MHz). Now pm_f_least 57.2 / 62.3 / 57.1
  / 51.1 and pm_f3_least 60.4 / 70.6 / 60.4 / 51.7 degrees (tt / ss_cold / ss_hot / ff_hot). Cost: err_d1
  0.0266 / 0.0404 Iref at ss_cold / ss_hot against 0.0235 / 0.0393 (v3 no longer falls with x, which
  held err_d1 down: putting the fall back with fewer ixn sinks or a larger f3 follower held err_d1 but
  took settle_down to 2.04-2.06 us at ss_hot). Tried and dropped: a feed-forward capacitor across each
  follower (f3 27 degrees at ss_cold); the f3 zero resistor 1/120 (25 degrees); smaller capacitors
  (settle 1.975 us but 36-42 degrees at ff_hot); loop f's capacitor tripled (70-120 degrees, settle_down
  2.154 us).

### The next polysyn (cells/next/polysyn.spice; not in the amplifier)
- **Input cascodes out of room at the hot corners** (-0.032 / -0.046 V): one fixed gate cannot serve
  0.35-2.65 Iref. Fix: each copy group split by source, each part under its own cascode at its input's
  density, the gates (vcnp, vcnn) from unit-density diodes fed ixp/3 and ixn/3 on a shared res_high_po;
  least room 0.092 / 0.056 / 0.10 / 0.061 V (blk_polysyn_next, four corners).
- **Mixed groups on tracking gates** put units in triode (err_d1 0.23-0.28 Iref). Fix: the split above.
- **The split lowered the squarer's x^2 gain about 2 %**, which the old unequal drains had hidden.
  Partly taken back with each loop pair's body on its sources (isolated p-wells); loop devices 17.25/17.
- **Loop f crept at x = 0** (its Y units carried nothing there). Fix: a standing u0 (about 0.02 Iref) in
  every Y unit, taken out again at the J, Q diodes and at n2, d1 by copies of one u0 diode.
- **Loop f3 at 20-50 degrees**: its loop gain is about five times loop f's. Fix: 140/20 MOS capacitor with
  a 1/9 resistor (loop f: 10/20 with 1/100): f 50.7-82.4, f3 43.5-91.8 degrees (blk_polysyn_pm_next).
- **Offset +0.02 Iref at x = 0** from the floating loop devices' drains: followers resized; under 0.005.
- Not in the amplifier: step.settle_down_us 2.31 us at ss_hot against 2.0 (the 24 pF on loop f3); with
  the earlier compensation 1.88 us but both loops then unstable at some corner (a private step deck at
  ss_hot). law.pade_err_db 2.61 dB at tt against 2.52 (law bench, schematic, a private copy).

## expcore
- **nfet copies 5-10% high**: the lvt nfet loses about 2.3% of current per 0.5 V of Vds at every L from
  2 to 20 um. Fix: cascoded units with the diode cascoded the same way.
- **pfet copies up to 10% off at low current**: fixed with cascoded groups on a shared bias.
- **Divider 3.5% high at x = 0**: both non-diode devices on one side of its loop at higher Vds. Partly
  fixed with a level shift (0.16 dB left).
- **Zero-current state at power-up possible**: the nfet cascode bias was fed through mirrors it biases;
  fed from a plain pfet copy now. Shown gone in transient (blk_expcore_tran, drawn core as extracted):
  from a 1 us supply ramp with the inputs fed by pfet mirrors from that supply, Iexp at x = 0 within 2 %
  in 4.6 us at ss_cold, and within 0.35 % of its operating point. Bench: with ideal Norton inputs the
  ramp aborted ngspice ('timestep too small', the ib input's node): a current source pushing into a node
  whose cascoded diode is not yet on has no compliance; the ramp run feeds the inputs from mirrors.
- Open: the law is compressed, Iexp about Pade^0.92 (core_err_db 1.87 dB at tt, 4.2 at ss_hot): the 20:1
  pair of the divider puts a device in moderate inversion at each end, and the condition
  GM(Iexp, GM2) = W amplifies loop errors about 6.7x at |x| = 2. Headroom at ss_hot (loop Vgs 1.22 V).
  A down step in transient stalled the core in a wrong state in a private deck; the full-range step
  down (x +2.6 to -2.6) now settles to its operating point at x = -2.6 in 1.6 us at ss_cold
  (blk_expcore_tran, drawn core as extracted).
- **The loop unit's W/L was set against ss_cold** (Vgs <= 1.06 V at the densest current), but ss_hot is
  these loops' headroom corner: there the unit on the rail needs 1.136 V at 5.7 uA and 1.292 V at 8.4 uA,
  and a loop stack leaves a cascoded pfet copy its two Vdsat plus 0.1 V only up to 2.85 uA a unit
  (6.25 uA at ss_cold; pn_stack, records/portnote.toml, `make port-note`). Open (room_every_device).
- **Loops poorly damped** (blk_expcore_loops, a 1% step of n2 or d1 at x = -2.6..+2.6, four corners):
  the current read in GM1's C device passes its new value by up to 48%, W's by up to 223%, the divider's
  output by up to 341% (x = -2.6, ss_cold) of the step. These figures carry the loops' subtracted inputs,
  which move at once, as well as the loops' own response, so they are no phase margin; the second pass
  of the square-root-domain core (below) found the same cause (a fast feed-forward of the subtracted
  copies against a slower loop) and matched delays for it. Open for this core.
- **The rail follower had 7-16 degrees of phase margin** (blk_expcore_pm, double injection at mr's gate,
  tt): its two poles, y (high impedance) and r (1/gm of mrf against the sources of every grounded loop
  device), were close. Fix: a Miller capacitor across mr (0.85 pF MOS, gate y, channel on r): 61-67
  degrees over x = -2.6..+2.6 at the four corners.
- **Wire loads estimated 100 times low**: 2 fF a net in the schematic against 10-825 fF drawn (the core's
  pex at tt: 445 fF on gax, 415 on gbx, 290 on fx, 230 on px); with the drawn wiring added to its full
  compensation capacitors the drawn core took settle_down to 2.07 us at ss_hot (step bench, against 2.0;
  1.96 us on the schematic). Fix: each net's Cw_ set to its extracted wiring, and each compensation
  capacitor made 2.5 pF less its node's wiring: 2.00 us with the drawn core.
- **The followers' margins fell to 19-27 degrees with the drawn wiring** (blk_expcore_pm, tt, against
  32-46 degrees with 2 fF estimates): the level shift's source ms (1/gm of a 1.25 uA follower against
  the sink's gate and 175 fF of wiring) is the FVF's second pole. Four times the level shift's current
  and width: 37-38 degrees; a feed-forward capacitor across the level shift (0.85 pF MOS, gate f, channel
  on ms), a path around that pole: 50-53 degrees for GM1, GM2 and W at the four corners,
  and settle_down 1.99 us at ss_hot (drawn core). Every figure of this note and the next opens the
  follower at the level shift's gate, where the feed-forward capacitor still closes the loop: each is
  the level shift's return ratio, not the follower loop's phase margin, which is lower (opened at the
  sink's gate each follower falls below 45 degrees at some corner on the drawn core; no project bench
  prints it). Open: the divider's follower (19-38 degrees) and its
  Iexp/4 positive-feedback loop (24-29 degrees at x >= 0, where the opened loop is positive feedback at
  low frequency and the figure is T's phase distance from -1) (blk_expcore_pm, four corners).
- **The divider's follower had 19-38 degrees** (blk_expcore_pm, four corners, schematic with the drawn
  wiring). Cause: the pole of its source node sx. C_X is a diode on gax fed by a current, so below gax's
  pole gax moves with sx, only D_X (12 uS at x = +2) holds sx, and gax's 2.5 pF loads it: that pole sat
  at the crossover. Fix: a pfet in triode (XRfx, W/L 1/1, gate on vss) in series with the fx capacitors,
  a zero near 1 MHz: 55.7 / 57.8 / 59.6 / 56.4 degrees (ss_cold / tt / ss_hot / ff_hot), no DC current in
  it, the operating point unchanged. Tried and dropped: a conductance on sx (8 loop units from vdd on a
  5 pF node that tracks sx, their current sunk back by an ib copy: 48-58 degrees, but that node slews
  0.25 V/us behind sx and the step row failed at ss_hot); msx wider (45 degrees at tt, Iexp at x = 0
  +0.6 %); 8 units gated by gbx (30-36 degrees at x > 0); larger or smaller fx and gax capacitors (8-31
  degrees); the pfet 1/2 (25 degrees at tt, zero too low) and 1/0.5 (41 at ss_cold, too high).
- **The Iexp/4 loop's 24-29 degrees was a misreading** (bench, not circuit): the loop had been opened at
  A_X's drains, which drive their net, and the double-injection formula read the signal the other way
  (from the net into the pin, as at a gate); read so, a loop gives T' = -T/(2T + 1). Fix: rampex/loopgain.py
  takes the orientation ('drives' in a loop directive; a MOS drain must say it; a test loop of T = 474
  reads 0.4995 without it, tests/test_loopgain.py), and the loop is opened at the gates of the Iexp/4
  copies. There, and at A_X's drains read with 'drives', |T| is 0.14 / 0.19 / 0.50 / 0.83 / 0.72 at
  x = -2.6 / -2 / 0 / +2 / +2.6 (tt, blk_expcore_pm and a check deck with both openings): a positive
  feedback whose |T| stays under 1 (0.42-0.83 at its largest over the corners), with no crossing.
- **Matched RC delays on the subtracted copies for the wrong-way step: tried, not kept.** MOS-triode
  resistors with 2 pF MOS capacitors on the n-side feeds (n1, n2, pn1, pn2) and the d side (d1, d2): the
  best (n side 8 / 2.5 um, d side 3 um) took the wrong-way excursion at ss_hot from 1.76 / 3.48 dB to
  0.05 / 0.70 dB, but settle_down to 2.035 us at tt and 2.175 us at ff_hot (step bench, drawn core);
  the n side alone: 4.2 dB and 2.08 / 2.21 us. Cause: the MOS resistors move about three times over the
  corners, a long d-side delay overshoots the up step and the RC tails slow the down step. Open: a delay
  that holds over the corners wants res_high_po, which layout/expcore.py does not draw yet.
- **Loops interleaved in one row each doubled the wiring**: each four-loop-core loop drawn as a row of
  half-width fingers A B C D D C B A (the form of the next core's loops) made the divider's row of 26
  fingers 530 um long, the core 563 x 376 um (0.212 mm2 against 0.118), and every net's extracted wiring
  1.3-2.5 times larger (gax 445 -> 726 fF, r 270 -> 681 fF, each follower's ms 175 -> 430 fF; signoff
  extract, tt), which the settle_down row (1.99 us at ss_hot) has no room for. Not kept: the loop units
  stayed in netlist order (attempt (3) below).
- **Folded: the divider in two point-symmetric rows** (each device's second finger at the mirrored place
  of the lower row; the other loops one mirrored row each): 320 x 387 um (0.124 mm2), wiring 12 % more
  in all (r 270 -> 428 fF, each follower's ms +60 fF; signoff extract, tt); with the Cw_ and the
  compensation capacitors renewed for it, settle_down 2.023 us at ss_hot (step bench, drawn core: 23 ns
  over the row) and 1.948 us at ff_hot. The half-width fingers (1.45 um) also sit in another model bin
  than the schematic's 2.9 um units, which moved the gain at x = +1.15 by -0.045 dB: a centroid layout
  of this core needs the schematic's units split the same way. Not kept (attempt (3) below).

- **Attempt (3), kept: whole units in two-row bands.** Each loop's whole 2.9/19 units (no split fingers,
  so the drawn units stay in the schematic's model bin) stand about the loop's centre in two rows facing one
  metal-3 channel that carries the loop's nets, two loops a band (GM1 + GM2, W + divider) inside one p-tap
  guard ring, a dummy unit at each end of a loop: the divider (A 2, B 4, C 4, D 2 units) upper B C A D C B,
  lower B C D A C B, every device common-centroid; GM1, GM2 and W (A 1, B 2, C 2, D 1) upper B A C, lower
  C D B: B and C common-centroid, the one-unit A and D in the centre column, A above D, so that the loop's
  side A + D has the centroid of its side B + C and a linear gradient cancels in VgsA + VgsD = VgsB + VgsC
  (checked from the drawn coordinates: A + D - B - C = (0, 0) in every loop). 296.6 x 373.0 um (0.1106
  mm2 against 0.120), wiring 7626 fF against 8028 (gax 445 -> 375, r 273 -> 244 fF; signoff extract, tt);
  zero DRC errors, LVS matched (signoff run signoff/expcore.toml); settle_down 1.987 us at ss_hot, 1.929 us
  at ff_hot (step bench, drawn core). Two slips on the way: the bands' rings 0.6 um apart left their p
  implants 0.35 um apart (DRC psdm.1, 0.38): 0.7 um between bands; with the rows aligned the upper and
  lower rows' risers met in the shared channel: the upper row is staggered 5 um (every unit of that row
  alike, so no centroid moves against another). The follower nodes' wire loads (f1, f2, fw, ms1, ms2, msw)
  had not been renewed since the feed-forward capacitors went in (35-60 fF low): every Cw_ now carries this
  layout's extracted wiring and each compensation capacitor 2.5 pF less its node's wiring.

### The square-root-domain core (cells/next/expcore.spice; attempt (c), not in the amplifier yet)
- **pfet copies 3% high** (tt, x = +2): the 16/4 mirror at 0.13 V of Vsd against 0.21 V of Vdsat. Fix:
  wider units, each copy group's width set so its largest current has about the same density.
- **False operating point**: a wire capacitor inside the pfet unit went to vss, not a port there, so
  every unit had a floating node and ngspice fell back to a transient operating point whose currents did
  not add up. Fix: that capacitor to vdd.
- **One cascode bias for a 10:1 current span**: the low-current diodes' cascodes went into triode at
  ss_hot and ff_hot (nfet -0.06 V, pfet -0.12 V). Fix in part: high-swing bias stacks (a triode device
  under a cascode-type diode); the bias units the size of the ib group (else the bias currents came out
  four times too high). Open for the pfet groups: a cascode bias per group.
- **Cascoding every loop device** cut the law error three times at tt (+/-0.38 dB) but needs about 1.9 V
  of cascode gate at ss_hot (loop Vdsat 0.60-0.66 V at 4-6 uA): not built.
- **Followers rang** with 2.5 pF (about 4 MHz, 57% on GM1), and 10 pF made the core slow (20 dB step
  5-7 us, start-up 12-20 us). Cause: a second pole near 5-7 MHz at the shared source s, loaded by C's and
  D's gates (16-22 degrees at x = +2.6, tt). Fix: 2.5 pF in series with a pfet 1/1 in triode (about
  15 kOhm), a zero near 4 MHz: least phase margin 50-53 degrees over x = -2.6..+2.6 (a private .ac with
  the loop broken at the level shift's gate, four corners).
- **The H loop rang at x = 2.6** (about 1.2 MHz, 58%): 2.5 pF on its two diode nodes first; removed in
  the second pass with the delays below (least phase margin 63-75 degrees).
- **The output on the forced loop's A device** put the output and the forced device on one side of the
  loop, their drain errors adding (H 7% high at x = 0); the output on C dropped the loop's source to
  0.10 V at x = 2. Kept on A.
- **Steps went the wrong way first** (11-15%, then 41-63% once the loops were faster): the input copies
  subtracted at the loops' D nodes react at once, the loops' outputs lag. Fix: matched RC delays on the
  subtracted copies (nfet resistors 0.42/6.5 with 2 pF, 0.42/3.2 with 1 pF): 0.4-5.8% left, worst
  after the down step at ff_hot (the MOS resistors move about three times from ff_hot to ss_hot; with
  res_high_po it was 4.5%).
- **Start-up read 30 us or 8.1-8.9 us** in its bench: the trapezoidal integrator alternated 1.6% between
  points. Fix: Gear with a 0.5 ns step limit in that bench (5.6 us at ss_cold); an operating point
  followed by a 0.2 ns run stays flat. Private decks must also load signoff's start-up settings
  (ngbehavior=hsa) to agree with it.
- A 10 pF capacitor on the rail follower's node halved the rail's rebound after a load step but raised
  the down step's wrong-way excursion at ss_cold from 1.7 to 2.9%: not built.
- Bench: in ngspice `let a = e > 0.01` redirects output to a file (use gt); `alterparam v0={vdd}` fails.

### The square-root-domain core, third pass (cells/next/expcore.spice)
- **C drains followed vdd** (0.4-0.8 V above their loop's diodes; the gain at x = 0 moved 1.26 dB from
  1.62 to 1.98 V at tt). Fix: a small nfet pair per copy group holds each C's drain at its loop's D drain
  (f), C and D then at equal drain voltage and current at x = 0: the gain at x = 0 0.59 / 0.12 / 0.42 /
  1.44 dB (tt / ss_cold / ss_hot / ff_hot, from 1.49 / 0.05 / 0.71 / 3.70; blk_expcore_next), 0.31 dB
  from 1.62 to 1.98 V at tt (a private deck). What is left is pfet copy error of 0.2-0.5 % into the low
  nfet diodes, times 4 in H through the last loop's positive feedback.
- **The output on the same side of the last loop as the forced device**: their drain errors added. Fix:
  the output on C (two units), its drain held at that loop's f.
- **A copy ratio set by width** (a pc8 copy of a pc16 diode) read 2.3 % low. Fix: ratios by unit count.
- **pfet diode cascodes starved at ff_hot** (wide pfets in weak inversion, Vsg about 0.24 V): fixed for
  the groups fed by C devices (no diode on the fed node); open for the groups fed by nfet copies.
- **A pair summing two gates a side latched** into a zero-H state at tt and ss_cold: not built.
- **The drain holders rang** (0.85 pF: near 3 MHz) or settled slowly (3.4 pF: 3.4-4.9 us). Fix: 1.7 pF in
  series with a pfet triode resistor. Still slower than the second pass: the 20 dB step to 1 % in
  0.9-2.6 us, start-up 6.5-11.7 us (blk_expcore_tran_next; 0.7-1.7 and 4-6 us before).
- **The rail follower had 17.8-23.1 degrees** (blk_expcore_pm_next, four corners): the Miller capacitor of
  the amplifier's core across mr: 91-95 degrees. The followers of the six loops: 51.8-108 degrees.
- Open: room (0.004 / 0.000 / -0.013 / -0.149 V), the gain at x = 0 at tt, ss_hot and ff_hot, speed, the
  drain holders' margins (only private step decks), the law (core_err_db 0.72-1.34 dB).

## gaincell
The first two cuts used one multiplier/divider loop a side, GM(Iout, Iref) = GM(Iin, Iexp) held by
feedback with "4c - a - b" geometric means; the third replaced them.
- **Common-mode oscillation near 57 MHz** (first cut), seen only in transient: the fast positive path
  of the output copy into the balance node beat the slower negative path. Fix then: 0.2 pF on that node.
- **Mirror ratios 12-30% off** (first cut, k_x0 = 1.28 at tt): copies with L = 1 at 0.4-0.8 V of Vds
  from their diodes. Fix: wide-swing cascode mirrors on every ratio in k (k_x0 1.016 at tt, second cut).
- **k at x = -2 8-13 dB low** (second cut, tt and ss_cold): the loop currents span 45:1, so at x = -2
  its devices sit near IC = 1, where 4c - a - b is no longer 2 sqrt(ab); an EKV estimate needs IC near 32
  for 0.5 dB, which does not fit 1.62 V. Fix: a Gilbert current-gain cell in weak inversion (input
  diode banks on a common source node, an output pair with a 4 Iexp tail), linear in i and with no loop
  in the signal path; k within 1 dB of Iexp/Iref at every corner (blk_gaincell, 0.64-0.92 dB).
  As the cell stands now (blk_gaincell, records/portnote.toml, four corners): k at x = 0 is 1.128-1.134
  Iexp/Iref (a gain offset the law row removes), and k's shape against x = 0 is +0.56 to +0.78 dB at
  x = -2, -0.52 to -1.01 dB at x = +2 (k_err_db, which carries the offset, 1.57-1.85 dB).
- **Second operating point at ff_hot, x = +2** (second cut: loops ran away, outputs at 1.94 V):
  removed with the loops.
- **Dead operating point at ss_cold** (second cut): the ib diode cascoded from a bias derived from ib.
  Fix: a plain long ib diode.
- **Pair in triode, k = 0.52 at x = 0** (third cut): pair cascodes on a 0.88 V bias; fix: their own
  bias at about 1.1 V. **k 5% low** from the pair's r_o: the input diodes cascoded the same way.
  **Tail copy 1-1.8% low**: the iexp diode cascoded from a replica on the common source node.
- **-1.1 dB at x = +2** from the pair's gm/I compression: a 180 Ohm res_high_po degenerates the iexp
  diode so the tail grows slightly faster than Iexp (corner-dependent; open as a law term).
- **Output common mode at 1.45 V** (x = -2, ff_hot): keep-alive source above the trim range; fix: the
  common-mode tail Iexp/2 + Iref/2 and a trim of 0..Iexp + Iref.
- **Bench**: a sin() source with no offset replaced the 10 uA DC of a bench current source in transient.
- **Orphan wire loads**: three estimated wire-load capacitors of the second cut hung on renamed nets
  (see Benches).
- Open: isp and isn sit at 0.96 V at ss_cold, above the 0.85 V port window of doc/conventions.md; k
  now follows Iexp/(IB/2), so gmtx's IB error enters the gain.

### The squaring gain cell (cells/next/gaincell.spice; attempt (c), not in the amplifier yet)
- **A replica servo on the tails** gave a law of 0.25-0.50 dB but failed cm_match (8 of 30 samples at
  0.17-0.29 V) and k spread 0.01-1.4 under mismatch: the replica read its gain through a weak-inversion
  offset of about 3 mV against a 0.5 ln-unit signal. Fix: tails copied from a predistorted H input.
- **Uncascoded input diodes** lost 5-9% of each stage's gain through their drain conductance; **the
  first stage's pair drains on the second stage's diodes** moved the pair ratio 2%; **uncascoded fold
  sources** took 1-2.3% of the signal. Fix: cascodes on each, the fold's on its own bias (22-32 mV of room
  at ss_hot on the shared one).
- **The fold's trim ran out** at x = +2 and +2.3. Fix: source T/2 + 3.5 Iref, trims 6/2.
- **Tail copies**: at another drain voltage than their diode they read 9% high at x = -2; an uncascoded
  pfet copy 6-17% high. Fix: tails straight from the ih diode.
- **A weak-inversion pair compresses its gain 0.4-0.8 dB a stage at x = +/-2** on this kit, even deep in
  weak inversion. Fix: a resistor under the H diode (every copy of H then grows slightly faster than H),
  and the same under the Iref diode, else k at x = 0 spread 1.06-1.49 over the corners. Its length
  (l = 7) is fitted, with no margin left at ss_cold and ff_hot.
- **A cascoded ih diode on a fixed bias** could not keep room at both x = -2.3 and +2.3 (-20 mV at
  ff_hot). Fix: plain diodes.
- **Input resistors of 6 units** left the fold no headroom at 1.62 V (k error 1.03 dB at ss_cold). Fix:
  5 units.
- **The fold loop overshot 20-28%** after the trims and its comparator pair grew. Fix: three 10/10 MOS
  capacitors on its control node (4-14% now, a small set-point step).
- **Mismatch**: k at x = 0 had a sigma of 4.2% with small units; 2.5% with larger units and references
  (0.9% for the cell in the amplifier). **The output common-mode pair 8/1** left its tail 40 mV in triode
  at ss_cold: 24/1.
- **k at x = 0 spread +0.28 / -0.20 dB over the corners**: the reference copy XMFP sat 0.15 V below the
  tails' drain voltage at ss_cold and 0.04 V above at ff_hot (2.3 % a 0.5 V). Fix: its cascode bias from
  a diode of XMFPC's size on a copy of the reference voltage: -0.21 to +0.03 dB (blk_gaincell_next).
- **A loop opened at the mirror's output read T = 0.98**: the loop still closed through the stage's
  other half. Fix: opened at the stage's input device (XPIA; XPCA for the fold loop).
- **A cascoded diode for the prr mirror** left its cascode in triode at ff_hot: not taken. **A triode
  nfet in place of the predistorting resistor** moved too much with temperature (k_err 0.36-0.65 dB): not
  taken. **Translinear units of twice the area** for THD under mismatch gained 1.6 dB at the worst seed and
  cost k_err 0.23-0.24 dB at ss_cold and ff_hot: not taken.
- Loops by double injection (blk_gaincell_loops_next, four corners, x = -2.6..+2.6): input common mode
  65-70, fold 54.8-72.3, output common mode 57.7-80.6, the four cascoded-diode loops 91-104 degrees.
- Open: isp and isn at 0.99 V at ss_cold and 0.91 V at ss_hot (port window 0.85 V): the port is
  Vgs(D1) + V(rs1), and V(rs1), set by resistors, must keep the tails in saturation at ff_hot (53 mV of
  room); scaling rs1 to 0.6 brings ss_cold to 0.825 V but the ff_hot tails 49 mV into triode. gmtx keeps
  50 mV of room up to 1.05 V at this port (ss_hot). The predistorting resistor's fit leaves 0.03 dB to the
  0.20 dB share at ss_cold and ff_hot. THD under mismatch -56.0 to -43.1 dB over 30 seeds at tt with gmtx
  (a private deck).

## Benches
- **Whole-circuit operating point takes about 30 s** (dynamic gmin stepping, about 800 BSIM4 devices with
  the replica), and every .ac or op after an alter starts from scratch. The law bench was moved from 61
  op + .ac points to one .dc sweep of two input-offset copies.
- **A failed meas keeps its old value**: every meas a figure rests on voids the run when it fails.
- **Whole-circuit operating points took 30-60 s and the step bench's .dc points fell back to a
  transient operating point** (step, tt): three estimated wire-load capacitors in the gain cell hung
  on nets that a later edit had renamed, leaving three nodes with nothing but a capacitor to ground, a
  singular matrix at DC. Fix: the orphan capacitors removed; an operating point of the whole circuit
  with its replica now takes about 5 s. A check of every cell for nets with one connection found no
  other.

- **The port note's stack deck first took the copy's Vdsat from a cascoded pfet diode on the core's own
  cascode bias**: at ff_hot that diode cannot carry 8.4 uA (its node fell to -20 V, and the rail with it).
  Fix: the pfet unit's and cascode's Vdsat each from a plain diode at the leg current
  (benches/portnote/stack.sp). On the way, two ngspice traps: each `op` makes a new plot, so a loop
  counter made with `let` is lost (keep loop state in `set` variables); and `set t = 2u5` is read as a
  number (2e-6): name tags with a letter first.

## The law: recorded attempts
The law row (law.pade_err_db <= 0.7 dB) and the range row (law.range_db >= 30 dB), schematic, law bench
at the four corners (tt / ss_cold / ss_hot / ff_hot). Each block's share of the law comes from the
budget bench (doc/law-budget.md).

- **Starting point** (first whole circuit): law 2.52 / 3.29 / 4.60 / 2.89 dB (law bench at tt and
  ss_hot; ss_cold and ff_hot from the budget bench's total at x = -2 and +2), range 20.5 dB at tt and
  17.4 dB at ff_hot. Budget at tt (budget bench):
  v2i -0.34, polysyn -0.13, expcore -1.34, gain cell -0.56 dB at x = +2; at ss_cold the core gives
  +2.61 / -1.86 dB at x = -2 / +2. Cause: the four-loop core's divider carries Iexp over 45:1, so its
  output device leaves the square law at both ends (loop model with the kit's Vgs(I), tools' loop-floor:
  floor 0.94-1.57 dB for the 2.91/19 unit before any copy or drain error).
- **Attempt (a): the terms that are not the square law.** The v2i holding ixp + ixn within 0.003 Iref
  (review R16; v2i notes above) and the polysyn's stable, compensated squarer loops with its offsets as
  they stand (polysyn notes above), with the four-loop core and the weak-inversion gain cell: law 2.27 /
  3.30 / 4.54 / 2.52 dB, range 22.4 / 18.2 / 22.2 / 20.7 dB (whole sign-off run of that circuit, schematic,
  a private copy). The v2i's share goes (budget: 0.34 dB at tt, 0.61 dB at ff_hot before); the core's
  stays. And the step row is lost: settle_down 2.02 us at ss_hot (2.00 us with the new v2i alone, 1.96 us
  with the new polysyn alone, 1.94 us with neither), so the new v2i is not in the amplifier yet; the
  polysyn is (step bench at ss_hot, schematic). The gain cell's density ratio (R17) is taken
  out in attempt (c).
- **Attempt (b): loop devices with the body on the source** (isolated p-wells), present core, Pade
  coefficients: law 2.71 / 3.49 / 4.04 / 2.64 dB, range 21.0 / 18.4 / 21.1 / 17.3 dB (law bench, four
  corners, schematic, in a private copy with every expcore_tl unit's body on its source). Better at
  ss_hot, worse at tt and ss_cold, as the loop model predicts for this unit (floor 1.33 / 1.72 / 0.77 /
  0.71 dB with bodies at source against 1.20 / 1.57 / 1.08 / 0.94 with bodies at vss). One set of
  rescaled coefficients fitted across the corners brings the model's floor of this core to 0.54-0.78 dB
  only (architecture.md), above the law's 0.7 dB once copies, drains and the gain cell are added; not
  built on this core (the polysyn would need input diodes of 48 units to set such a set by counts, e.g.
  n1 = (36 ixp - 4 ixn)/48). Fix: a change of principle (attempt (c)).
- **Attempt (c): the square-root-domain core and a squaring gain cell**, chosen with the loop model fed
  with the kit's Vgs(I) (tools' loop-floor and a variant with a scale per loop): six loops, every loop
  device within 6.7:1, H = sqrt(Iexp Iref) = Iref sqrt(GM1/GM2) at the core's output, bodies at source
  (model floor 0.08 / 0.31 / 0.46 / 0.40 dB as built, against 0.14 / 0.10 / 0.61 / 0.55 with bodies at
  vss); the gain cell two weak-inversion current-gain stages of H/Iref each, re-biased between them by a
  common-mode loop, with a predistorting resistor on its H and Iref diodes (its own law 0.07-0.17 dB over
  the corners, blk_gaincell). Whole circuit with the attempt (a) blocks: law 1.01 / 1.29 / 1.47 / 2.60 dB,
  range 29.2 / 29.3 / 31.8 / 17.0 dB (law bench, four corners, schematic, a private copy); budget at tt
  (first cut of the core): v2i 0.00, polysyn -0.13, core +1.07 / -0.71, gain cell +0.04 / -0.10 dB at
  x = -2 / +2. Not in the amplifier: the core's gain at x = 0 moves +0.05 to +3.70 dB over the corners
  (blk_expcore core_gain_x0_db), which breaks the function rows (func.gain0_db +1.20 dB at tt in the
  private copy), and its law is 1.10 / 1.16 / 1.51 / 2.54 dB (core_err_db) against its 0.30 dB share.
  Cause: each C device drains into its pfet diode, 0.39 V (tt) to 0.79 V (ff_hot) above the loop's A and B
  diodes, so each extract loop reads 0.5-2.9% high through the lvt nfet's output conductance; the forced
  loop's positive feedback multiplies an error in its K by 4 in H (8 in the gain); cascoding the loop
  devices cut the error three times at tt but leaves no room at ss_hot (Vdsat 0.60-0.66 V at 4-6 uA).
  Its copies also lack room at ss_hot and ff_hot (-0.036 / -0.146 V: the pfet cascodes of groups whose
  current spans 10:1). The second pass made it fast enough (20 dB step: H within 1% in 0.73-1.74 us;
  start-up 4-6 us) with a zero in each follower's compensation and matched RC delays on the subtracted
  copies (wrong-way excursion 11-15% down to 0.4-5.8%). Open, in this order: equal drain voltages in the
  loops (lower loop density, or a forced loop without positive feedback), a cascode bias per copy group,
  then one set of rescaled coefficients fitted to the whole circuit's law across the four corners.

## Crossings
Each block's bench once at the four crossings of records/crossings.toml beside the four sign-off corners
(doc/crossings.md, `make crossings`, schematic). No block stops working at a crossing: every operating
point converged, the v2i still reaches x = 2.5 at 0.45 V, the gain cell's common mode stays in
0.76-0.97 V. What the crossings show is what the corners show (the table is of the amplifier as built, with the compensated polysyn): the four-loop core's law (core_err_db
3.28 dB at ff_hot_low_vdd, 4.21 dB at ss_rc_low, Iexp at x = +2 down to 4.13 Iref against 6.71) and its
copies' room (-0.08 to -0.15 V at x = +2), and the polysyn's input cascodes out of room at the hot
crossings (-0.042 V at ff_hot_low_vdd, -0.032 V at ss_rc_low), each listed in signoff/pending. The
crossings' v2i sum figures are not quoted: the bench of the converter as built reads its sum against
the wrong Iref (review R16; fixed in benches/next/v2i.sp).
- **The whole circuit's gain at x = 0 left the function window at ss_rc_low and ff_rc_high**: no block
  bench formed the whole gain 2 R_L k/(R_S + 2/gm), so the crossings runs of the blocks did not show it
  (the gain cell's k moved 0.99-1.11 dB there). Fix: the func bench at those two crossings as a row in CI
  (signoff/crossings.toml), and the transconductor mended (gmtx above).
- **`make crossings` stopped before the crossings**: it passed the pm and transient benches of
  signoff/rampex.toml to records/crossings.toml, which has none of them (SIGNOFF ERROR), so
  doc/crossings.md had not been renewed since the bias, v2i and gmtx mends. Fix: the crossings run takes
  the six block benches of records/crossings.toml. Renewed, blk_polysyn at ff_rc_high stops in its
  step test and prints no polynomial errors there: listed (crossings_polysyn_bench).

## The model and its bench
- **Each bench source trimmed by a second run** (the first model bench, tt): every fit deck ran twice so
  that the bench sources, each with 10 MOhm in parallel, delivered their targets; the bench took 9 min
  at tt. Fix: each source is set from the node voltage that the same block showed as the load of the
  preceding deck (the v2i deck reads the polysyn's inputs, the polysyn deck the core's, the core deck the
  gain cell's), and the delivered currents are checked within 0.2 % (one run a deck).
- **The 10 MOhm's current taken the wrong way** (model bench, tt): the first form of that setting added
  (vdd - v)/10 MOhm to each source, but a resistor in parallel with a current source from the supply
  adds its current to the node; copy B's ixp was delivered 18 % high and the bench stopped on its own
  delivery check. Fix: the source is set lower by that current; delivered within the check since.
- **The core's error term too stiff at ss_hot** (model bench, ss_hot): a polynomial of degree 6 in x left
  the core's fit 0.0114 neper (0.10 dB) off its data at its worst point, past the bench's own bound of
  0.01, and the bench stopped. Fix: degree 8 (e_core_0..8 in model/rampex.va); the
  core fit is then 0.0009-0.0046 neper off at the four corners and agree_db 0.034-0.056 dB (model bench,
  four corners, core extracted).
- **The model bench at ss_cold took 20 min** (four corners side by side, 8 cores shared with other runs):
  the fit decks 5 min, the transistors' law deck 17 min. Every .dc point of the decks that hold a polysyn
  ends in gmin stepping under the kit's HSPICE-compatible reading (set ngbehavior=hsa, signoff's start-up
  file): a private deck of bias, v2i and polysyn alone, 61 points at tt, took 61 gmin steppings and 28028
  iterations with ngbehavior=hs, and one gmin stepping and 719 iterations without it (v2i and bias alone:
  2 in hs mode); no .option tried (itl2, itl4, gmin, abstol, reltol, vntol, pivrel, pivtol, rshunt, klu,
  noopiter) removed it, nor resistors in place of the polysyn's res_high_po, nor its pfet_01v8 as lvt
  (iterations halved). Open: the cause inside the polysyn's loops under hs mode. The fit decks take every
  second point of the converter's sweep since (STRIDE); the law deck keeps the law bench's 61 control
  voltages, as the model row asks.
