* rampex_probe: the wiring of cells/rampex.spice with a 0 V ammeter in series with every current
* that one block hands to the next, for the law budget and the mismatch law benches (a bench file, not a
* cell of the IP: the ammeters are the bench's). Keep its wiring equal to cells/rampex.spice.
* Ammeters: Vm_ixp, Vm_ixn (v2i to polysyn), Vm_n1, Vm_d1, Vm_n2, Vm_d2 (polysyn to expcore),
* Vm_core (expcore's output to the gain cell), Vm_ibp, Vm_ibc (the Iref copies of polysyn, expcore).
.subckt rampex_probe vinp vinn vctlp vctln voutp voutn iref vdd vss
Xbias iref ib_v2i ib_poly ib_core ib_gm ib_gc vdd vss bias
Xv2i vctlp vctln ib_v2i ixp ixn vdd vss v2i
Vm_ixp ixp ixp_p 0
Vm_ixn ixn ixn_p 0
Vm_ibp ib_poly ib_poly_p 0
Xpoly ixp_p ixn_p ib_poly_p n1 d1 n2 d2 vdd vss polysyn
Vm_n1 n1 n1_p 0
Vm_d1 d1 d1_p 0
Vm_n2 n2 n2_p 0
Vm_d2 d2 d2_p 0
Vm_ibc ib_core ib_core_p 0
Xcore n1_p d1_p n2_p d2_p ib_core_p core vdd vss expcore
Vm_core core core_p 0
Xgm vinp vinn ib_gm isp isn vdd vss gmtx
Xgc isp isn core_p ib_gc voutp voutn vdd vss gaincell
* the same estimated wire loads as cells/rampex.spice, on the driving side of each ammeter
Cw_ib_v2i ib_v2i vss 20f
Cw_ib_poly ib_poly vss 20f
Cw_ib_core ib_core vss 20f
Cw_ib_gm ib_gm vss 20f
Cw_ib_gc ib_gc vss 20f
Cw_ixp ixp vss 20f
Cw_ixn ixn vss 20f
Cw_n1 n1 vss 20f
Cw_d1 d1 vss 20f
Cw_n2 n2 vss 20f
Cw_d2 d2 vss 20f
Cw_core core vss 20f
Cw_isp isp vss 20f
Cw_isn isn vss 20f
Cw_voutp voutp vss 20f
Cw_voutn voutn vss 20f
.ends rampex_probe
