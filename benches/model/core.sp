RAMPEX model fit deck: the exponential core (expcore), for benches/model.py
* One core swept over the points of the converter's sweep (Vidx = 0, 1, ... picks the point): n1, d1,
* n2, d2 are bench current sources with 10 MOhm in parallel, through 0 V ammeters, at the currents the
* synthesiser delivered at the same points with the converter's own currents (copy B of model deck
* polysyn; benches/model.py sets each source lower by what its 10 MOhm passes at the core's input voltages read
* in that deck, and checks what was delivered). Its ib from a bias cell fed
* by Iref 5 uA with 10 MOhm. iexp through a 0 V ammeter into the gain cell, its next stage, whose isp
* and isn come from a gmtx with its inputs at 0.9 V through 500 Ohm, outputs loaded by 0.5 pF.
* Writes core.txt: idx, delivered n1, d1, n2, d2, iexp and the gain cell's iexp input voltage (for the
* model deck gain's sources).
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}
Vidx idx 0 0
@SOURCES@
Iref vdd iref 5u
Rref vdd iref 10meg
Xb iref ib_v ib_p ib_c ib_gm ib_gc vdd 0 bias
XL1 ib_v ib_v 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 ib_p ib_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_ibc ib_c 0 20f
Xc n1 d1 n2 d2 ib_c iexp vdd 0 expcore
Vme iexp iexpg 0
Cw_iexp iexpg 0 20f
Vic cmi 0 0.9
Rip cmi vinp 500
Rin cmi vinn 500
Xgm vinp vinn ib_gm isp isn vdd 0 gmtx
Cw_isp isp 0 20f
Cw_isn isn 0 20f
Xgc isp isn iexpg ib_gc voutp voutn vdd 0 gaincell
Clp voutp 0 0.5p
Cln voutn 0 0.5p
.control
set num_threads=1
dc Vidx 0 @LAST@ 1
let k = v(idx)
let on1 = i(Vmn1)
let od1 = i(Vmd1)
let on2 = i(Vmn2)
let od2 = i(Vmd2)
let ie = i(Vme)
let vie = v(iexpg)
wrdata core.txt k on1 od1 on2 od2 ie vie
.endc
.end
