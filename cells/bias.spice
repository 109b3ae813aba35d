* bias: the reference distribution of RAMPEX.
* iref (5 uA from the bench) is sunk by a cascoded nfet_01v8_lvt diode pair; a cascoded nfet copy feeds a
* pfet_01v8_lvt mirror diode and a plain one its cascode-bias diode; five cascoded pfet_01v8_lvt outputs
* source one Iref each into the blocks' input diodes. Nothing is self-biased: every branch follows iref,
* so there is no zero-current state but iref = 0.
* Room (Vds - Vdsat of every device, blk_bias, schematic): 0.101 / 0.084 / 0.106 / 0.065 V at tt /
* ss_cold / ss_hot / ff_hot; copy error 0.08 / 0.005 / 0.05 / 0.15 %.
* Units: um (the kit's scale). ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt bias iref ib_v2i ib_poly ib_core ib_gm ib_gc vdd vss
* input: a cascoded diode pair. MN0 10/5 keeps W*L = 50 um2 (matching of every copy), Vgs about
* 0.56 V; its cascode MNC0 20/2 is a diode on top of it, so iref sits near 1.1 V. Each copy repeats the
* pair with the cascode's gate on iref: its bottom device then has exactly MN0's drain voltage.
XMN0 g0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC0 iref iref g0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two copies: a cascoded one into the pfet mirror diode (the outputs' current), and a plain one into the
* cascode-bias diode: pc sits 0.47 V above vss at ss_cold, no room for a cascode under it, and a few
* tenths of a percent in that branch only move pc by a millivolt
XMN1 a1 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC1 pg iref a1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 pc g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode bias: a pfet diode 8/5, the mirror unit's L at 2.5x its density, so its Vsg follows the
* unit's across the corners about 0.15 V above it: the units' Vsd (Vsg(XMPB) - Vsg of a cascode) keeps
* Vdsat + 55 mV or more, and the diode's cascode (Vsd = the unit's Vsg less the unit's Vsd) keeps its own
* Vdsat + 65 mV at ff_hot, where the pfet threshold is lowest (0.21 V). The former 3/5 diode sat 0.4 V
* above the unit's Vsg at ss_hot and ff_hot and put the diode's cascode in triode (-0.08 V at ff_hot).
XMPB pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet mirror diode (wide-swing: gate taken from the cascode's drain); 20/5, Vsg about 0.75 V, so the
* nfet copy under it keeps room at ss_cold
XMP0 pm0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode 160/2: weak inversion, so its Vdsat (about 0.1 V at ff_hot) leaves the diode's cascode room
* within the unit's Vsg; L = 2 holds the drain-induced shift between it and the output cascodes (0.2 V
* against 0.8 V of Vsd) to a few mV of the units' Vsd
XMPC0 pg pc pm0 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
* five outputs, each a unit mirror device and its cascode, as the diode (the cascodes 160/2 as above)
XMP1 pm1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC1 ib_v2i pc pm1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMP2 pm2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC2 ib_poly pc pm2 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMP3 pm3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC3 ib_core pc pm3 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMP4 pm4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC4 ib_gm pc pm4 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMP5 pm5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC5 ib_gc pc pm5 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
* estimated wire loads
Cw_pg pg vss 5f
Cw_pc pc vss 5f
Cw_iref iref vss 20f
Cw_g0 g0 vss 2f
Cw_a1 a1 vss 2f
Cw_pm0 pm0 vss 2f
Cw_pm1 pm1 vss 2f
Cw_pm2 pm2 vss 2f
Cw_pm3 pm3 vss 2f
Cw_pm4 pm4 vss 2f
Cw_pm5 pm5 vss 2f
.ends bias
