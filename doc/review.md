# Design-review findings and what answers them

One row a finding of the plan's design review (R1-R13). Every figure is from the schematic, from the
named bench and corner (`signoff sim signoff/rampex.toml BENCH --corner C`, or the whole run in CI). A
finding that a run shows still open stays open here.

| id | finding | answered by (bench, corner, figure) | status |
|---|---|---|---|
| R1 | gain formula off by 2 | gmtx and gaincell built for G = 2 a R_L k/R_S (gmtx's followers, current held by a shunt loop, put a share a of the input across R_S): blk_gmtx tt r_equiv_kohm = 36.4 against R_S 30.8 kOhm (a = 0.85), R_L 17.4 kOhm; func.gain0_db +0.02 dB at tt, -0.62 / +0.62 dB at ss_cold / ff_hot (schematic, drawn core) | answered |
| R2 | v2i transfer off by 2 | blk_v2i: x_per_v 6.71 /V, x = +2 at vd = 0.317 V (tt); 0.355 V (ss_cold), 0.374 V (ss_hot), 0.319 V (ff_hot) | answered |
| R3 | alternating loops have no operating point at x = 0 | blk_expcore: rail held at 0.250 V (tt), 0.216 V (ss_cold) by a flipped-voltage follower, shared nodes 0.250 V at x = 0 (tt); the followers oscillated in transient until compensated; blk_expcore_tran: no oscillation at x = -2, 0, +2 at every corner, x-step settling 1.1-1.35 us (aim 400 ns) | answered; settling open |
| R4 | power bench counts the replica | benches/harness.spice puts the replica on its own vddr and Iref; power.supply_mw = 1.20 mW at tt (664.6 uA from rampex's vdd, Iref included) | answered |
| R5 | product sink has no room at x = +2 | blk_gaincell sink_room_xp2 = 0.155 V (tt), 0.071 V (ss_cold), 0.100 V (ss_hot), 0.068 V (ff_hot) | answered (>= 0.05 V) |
| R6 | square-law rule puts loops in moderate inversion | block benches print overdrives: blk_expcore ovd_min_xm2 0.086 V (tt), the divider's output device; the gain cell's loops near IC = 1 at x = -2 were replaced by a weak-inversion current-gain cell (blk_gaincell k within 0.92 dB at every corner); law.pade_err_db 2.52 dB at tt, 4.60 dB at ss_hot | open |
| R7 | power split leaves out x = +2 currents | shares at x = +2 (block benches, tt): gaincell 519 uA (budget 380), polysyn 148 uA (80), expcore 183 uA (120) | row met at tt; block shares over budget |
| R8 | output pole and gm R_S conflict | gmtx's shunts carry IB +/- i with IB = 2 Iref from counts (blk_gmtx 1.994-2.000 Iref), R_S 30.8 kOhm, R_L 17.4 kOhm, no 2/gm in the gain; ac.bw_xm2_mhz 12.0 MHz at ss_hot; least bandwidth 9.79 MHz (ac.bw_xp2_mhz, ss_hot, whole sign-off run, drawn core) | answered (row met) |
| R9 | loop devices too small for mismatch | control-path loop and v2i devices W L >= 50 um2 (v2i pair 50, expcore loop units 55, polysyn loop 195); gain0.gain_db sigma 0.99 dB over 30 samples at tt (stretch row, 0.3 dB); blk_polysyn.err_d1 up to 0.49 Iref under mismatch (row squarer_match) | open |
| R10 | pfet_01v8 leaves no room under its mirrors | pfet_01v8_lvt outside polysyn; blk_polysyn minvdsat_xm2 0.053 V at ss_cold, -0.004 V at ss_hot, -0.022 V at ff_hot | answered at ss_cold; open at the hot corners |
| R11 | v2i cannot reach abs(x) = 2 at ss_cold | blk_v2i ss_cold: x_at_vmax 2.39 at 0.45 V, tail and pair room 0.108 V; every top-level deck voids its run when x = +/-2 is not reached | answered |
| R12 | v2i saturates at the Pade pole | tails 1.3 Iref and 0.2 Iref sinks: blk_v2i x_at_vmax 2.54 (tt), 2.55 (ff_hot), 2.31 (ss_hot), below 2.6 | answered |
| R13 | mismatch bench inflated by the replica | benches/gain0.sp sets x = 0 by vctlp = vctln with no replica | answered |

## Review of the first whole circuit (R14-R24)

Figures are from the schematic unless said; "private copy" is a whole-circuit run of a copy of the
project with the named cells of cells/next/ in place (doc/failures.md, "The law: recorded attempts").

| id | finding | answered by (bench, corner, figure) | status |
|---|---|---|---|
| R14 | the four-loop core cannot hold the law by sizing | three recorded attempts with the law bench at four corners (doc/failures.md): (a) v2i and polysyn fixes 2.27 / 3.30 / 4.54 / 2.52 dB; (b) bodies at source 2.71 / 3.49 / 4.04 / 2.64 dB; (c) the square-root-domain core with a squaring gain cell 1.01 / 1.29 / 1.47 / 2.60 dB; doc/law-budget.md splits the law of the amplifier as built | open: law pending with its best figure; (c)'s core misses its gain at x = 0 and room |
| R15 | copies lose room at ss_hot; loop drains unequal | blk_expcore_next least_room_v -0.036 V (ss_hot), -0.146 V (ff_hot); unequal C and A drains (0.39-0.79 V) give 0.5-2.9% per loop | open |
| R16 | v2i sum error hidden by its bench | benches/blocks/v2i.sp and benches/next/v2i.sp read sum_err against i(Vib), the Iref the cell receives (the amplifier's v2i: 0.068 Iref at tt, 0.117 at ff_hot, blk_v2i); cells/next/v2i.spice: sum_err 0.0007 / 0.0016 / 0.0003 / 0.0027 Iref (blk_v2i_next, four corners); budget v2i share 0.00 dB at tt in the private copy | answered in the next converter; not in the amplifier (settle_down 2.00 us at ss_hot) |
| R17 | the gain cell bends the law | cells/next/gaincell.spice: k_err_db 0.07 / 0.17 / 0.11 / 0.17 dB (blk_gaincell_next); budget share +0.04 / -0.10 dB at x = -2 / +2, tt, private copy | answered in the next gain cell; not in the amplifier |
| R18 | squarer follower loop unstable at x = -2 | every internal loop's phase margin by double injection (benches/loopgain.py, rampex/loopgain.py; loop opened in a bench copy written from the cell) at x = -2.6, -2, 0, +2, +2.6, four corners, schematic: polysyn loop f 51.1-62.3, loop f3 51.7-70.6 degrees (blk_polysyn_pm; 43.1-48.9 / 19.9-38.1 before plain copies at p took most of XMT's current and the f follower got four times its current); core: rail follower 59-65 (7-16 before its Miller capacitor); the GM1, GM2, W and divider followers are opened at the level shift's gate, where the feed-forward capacitor across it still closes the loop, so the figures printed for them are the level shift's return ratio, not the loops' margins (opened at the sink's gate each falls below 45 degrees at some corner on the drawn core; no project bench prints that, and every step, kick and start-up transient of the whole circuit decays); the divider's Iexp/4 loop with |T| at most 0.83 (no crossing; the earlier 24-29 degrees was that loop read the wrong way at a drain, and rampex/loopgain.py now takes the opened pin's orientation) (blk_expcore_pm, signoff/blocks.toml); gain cell common-mode loop 61-83 (blk_gaincell_pm); the transconductor's shunt loop 52.9-55.5 (blk_gmtx_pm, side a opened at the gates its follower's drain drives, side b closed); rows on each | answered for the rail, polysyn, transconductor and gain-cell loops (45 degrees or more at the four corners); the core's GM1, GM2, W and divider follower margins are not printed |
| R19 | the gain moves the wrong way first after a step | step.wrongway_up_db / wrongway_down_db 1.85 / 4.81 dB at tt, up to 2.00 / 5.06 dB at ff_hot (step bench, drawn core); matched MOS-triode RC delays on the divider's feeds reached 0.05 / 0.70 dB at ss_hot but broke the settle rows at tt and ff_hot; traced to the core's divider feeds (a private step deck saving the blocks' nodes) | measured and traced; open (listed: wrong_way_step) |
| R20 | the step bench's final gain is its own record's end | benches/step.sp takes the final gains from operating points at x = +1.15 and -1.15: settle_down 1.94 us at ss_hot (step bench) | answered |
| R21 | gain at x = 0 moves with supply | func at tt, vdd 1.62 / 1.8 / 1.98 V: -0.29 / +0.02 / +0.30 dB (-0.37 / -0.06 / +0.22 with the open-pair gmtx); blk_expcore at tt, the same supplies: Iexp at x = 0 0.984 / 1.019 / 1.052 Iref (0.58 dB); blk_gaincell k at x = 0 1.132 / 1.133 / 1.134 | traced to the core; not reduced (listed: gain_vs_supply) |
| R22 | cascodes without room | every block bench of the amplifier prints the least Vds - Vdsat of every MOS and its device: bias, v2i and gmtx now 0.054 V or more at every corner (per-side cascode biases that follow their current, weak-inversion cascodes; blk_bias, blk_v2i, blk_gmtx); polysyn -0.032 / -0.046 V at ss_hot / ff_hot, the four-loop core -0.08 to -0.18 V at x = +2; the next polysyn 0.056 V or more at every corner | partly met (listed: room_every_device) |
| R23 | mismatch: squarer and gain | benches/lawmm.sp: the law at x = -2, 0, +2 over 30 samples at tt (row law_mismatch, listed); squarer_match out of reach with this squarer (three attempts, doc/failures.md); the gain at x = 0 under mismatch split by block (gainsplit bench, 30 samples at tt, core extracted; doc/mismatch-split.md): sigma 0.80 dB with mismatch everywhere (gain_sigma, stretch 0.3 dB), expcore alone 0.83 dB (85 % of the variance), v2i 0.24, gmtx 0.20, polysyn 0.13, bias 0.08, gain cell 0.04 dB | split measured; law_mismatch and gain_sigma open (listed) |
| R24 | make table stops at the first missed row | `make table` runs the eight benches side by side in one signoff sim, prints the whole table, fails only when a bench cannot run | answered |
| R25 | gain at x = 0 -1.30 / +1.09 dB at crossings ss_rc_low / ff_rc_high: 2/gm against R_S | row function_crossings (signoff/crossings.toml): -0.44 / +0.55 dB; shunt-held followers, G = 2 a R_L k/R_S | answered |
