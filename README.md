# RAMPEX

RAMPEX is a linear-in-dB variable-gain amplifier IP for the time-gain-compensation path of an
ultrasound imaging receiver, on SKY130 (sky130_fd_pr) at transistor level, for 1.62-1.98 V and -40 to
105 C. Its gain law is a current-mode exponential from a conjugate Pade pair,
e^x ~ sqrt(P21(x) P12(x)), x = Ix/Iref, formed by MOS translinear loops in strong inversion: a
control voltage-to-current converter, a polynomial synthesiser (n1, d1, n2, d2 with a translinear
squarer), an exponential core (two geometric means and a divider), a degenerated transconductor and a
translinear gain cell into res_high_po loads, 0 dB at x = 0. The specification aims at 30 dB of range
within 1.5 dB of e^x. The approach comes from "CMOS Current Mode Exponential Function Generator Circuit
Using Pade Approximation" (Kutluoglu, Toker, Ozoguz), a 0.35 um, 3.3 V design.

```
            iref (5 uA from the bench)
               |
           [bias] ---- Iref copies to every block
               |
 vctlp/n --> [v2i] --ixp,ixn--> [polysyn] --n1,d1,n2,d2--> [expcore] --iexp--+
                                (squarer inside)             GM, GM, divider   |
                                                                               v
 vinp/n ---> [gmtx] --isp,isn (IB +/- i)---------------------------------> [gaincell] --> voutp/n
             degenerated pair                                 k = Iexp/Iref, res_high_po loads
```

Gain G(x) = 2 R_L k/(R_S + 2/gm) with k = Iexp/Iref = sqrt(n1 n2/(d1 d2)).

## Status: first whole circuit, schematic

Every block is a first cut at transistor level (cells/, one hand-written SPICE subcircuit a block;
cells/rampex.spice is the top, wiring only). The circuit does its job at x = 0 at the typical corner;
the gain law and range are far from the specification yet. Every figure below is from the schematic
(junction areas and estimated wire loads), at the named bench and corner, from
`signoff sim signoff/rampex.toml BENCH --corner tt`.

Figures of the whole run `signoff run signoff/rampex.toml` (schematic, every corner; tt, ss_cold,
ss_hot, ff_hot as in signoff/rampex.limits.toml). Worst over the corners unless a corner is named.

| row (limit) | bench.figure | tt | worst corner | status |
|---|---|---|---|---|
| function_typ (0 +/- 0.5 dB, tt) | func.gain0_db | -0.06 dB | - | met |
| function (0 +/- 1 dB) | func.gain0_db | -0.06 dB | -0.84 dB (ff_hot) | met |
| law (<= 0.7 dB) | law.pade_err_db | 2.52 dB | 4.60 dB (ss_hot) | missed, pending |
| range (>= 30 dB) | law.range_db | 20.5 dB | 17.4 dB (ff_hot) | missed, pending |
| bw_xm2 (>= 8 MHz) | ac.bw_xm2_mhz | 14.3 MHz | 10.6 MHz (ss_cold) | met |
| bw_x0 (>= 8 MHz) | ac.bw_x0_mhz | 12.1 MHz | 9.84 MHz (ss_hot) | met |
| bw_xp2 (>= 8 MHz) | ac.bw_xp2_mhz | 11.8 MHz | 9.59 MHz (ss_hot) | met |
| stability (<= 1 dB) | ac.peak_db | 0 dB | 0 dB | met |
| thd (<= -40 dB, tt) | thd.thd_db | -54.0 dB | - | met |
| settle_up (<= 2 us) | step.settle_up_us | 1.35 us | 1.59 us (ff_hot) | met |
| settle_down (<= 2 us) | step.settle_down_us | 1.65 us | 1.99 us (ss_hot) | met (no margin) |
| power (<= 1.5 mW, tt) | power.supply_mw | 1.20 mW | - | met |
| startup (<= 20 us) | startup.time_us | 13.2 us | 14.4 us (ss_cold) | met |
| model (<= 0.3 dB) | model.agree_db | not built | - | pending |
| squarer_match (own row, <= 0.0077 Iref) | blk_polysyn.err_d1, 30 samples | up to 0.49 Iref | - | missed, pending |
| cm_match (own row, 0.6-1.2 V) | blk_gaincell.vcm_xp2, 30 samples | 0.870-0.903 V | - | met |
| range_34 (stretch, >= 34 dB) | law.range_db | 20.5 dB | 17.4 dB (ff_hot) | missed (gates nothing) |
| gain_sigma (stretch, <= 0.3 dB) | gain0.gain_db, 30 samples | sigma 0.99 dB | - | missed (gates nothing) |

Gain at x = -2, 0, +2 (ac, tt, 100 kHz): -14.0, 0.0, +14.2 dB, against -16.5, 0, +16.5 dB of the
Pade law: the law is compressed.

Rows not met, and parts not built yet, are listed in signoff/pending with their figures and reasons;
doc/review.md answers the design-review findings, doc/failures.md keeps each design failure.

## Tools

- `signoff`, the project's sign-off command, installed on the machine (see `signoff help`). It runs the
  benches at the corners of signoff/rampex.limits.toml and holds each figure to the specification. Its
  last line is the verdict: only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on
  the pending list).
- ngspice 45 and the sky130A kit under PDK_ROOT; Python 3 with numpy, scipy, matplotlib and pytest.

## Commands

- Main job, every top-level bench at the typical corner, printing each figure and the table
  (build/signoff/rampex.sim.BENCH/spec/table.md):

      make table

- Tests (the measurement code's pytest, then the whole sign-off at every corner and mismatch), as CI
  runs them:

      make test

- One bench at one corner while designing: `signoff sim signoff/rampex.toml law --corner ss_cold`;
  every block bench at a corner: `make blocks CORNER=ff_hot`.

## Layout of the repository

- cells/: the six leaf cells and the top; doc/conventions.md: ports, devices, wire loads.
- benches/: the top-level decks (law, ac, thd, step, power, startup, func, gain0), their harness and
  Python post steps; benches/blocks/: one block bench a cell.
- rampex/: the numpy Pade reference (pade.py) and the measurements (law, range, settling, THD).
- signoff/: the configuration, the locked limits (an equal copy) and the pending list.
- tests/: pytest of the reference and the measurements.
