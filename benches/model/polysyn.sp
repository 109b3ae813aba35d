RAMPEX model fit deck: the synthesiser (polysyn), for benches/model.py
* Two polysyns swept together over the points of the converter's sweep (Vidx = 0, 1, ... picks the
* point): copy A receives ixp, ixn = Iref0 (1.5 +/- x/2), the sum 3 Iref0 (within the check); copy B receives the
* currents the converter delivered at the same points (model deck v2i). Each input is a bench current
* source with 10 MOhm in parallel, through a 0 V ammeter (benches/model.py sets each source lower by what
* its 10 MOhm passes at the input voltage that the model deck v2i read at the same point, and checks what
* was delivered). Each copy's ib from
* its own bias cell fed by Iref 5 uA with 10 MOhm. Outputs into an exponential core, their next stage
* (its ib from the same bias cell, its iexp into a stand-in cascoded input diode of the gain cell, as the
* core bench). Writes polysyn.txt: idx, delivered ixp, ixn, n1, d1, n2, d2 of A, then of B, then the
* voltages at B's core inputs (for the model deck core's sources).
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}
Vidx idx 0 0
@SOURCES@
XbA irefa ib_va ib_pa ib_ca nca4 nca5 vdd 0 bias
IrefA vdd irefa 5u
RrefA vdd irefa 10meg
XbB irefb ib_vb ib_pb ib_cb ncb4 ncb5 vdd 0 bias
IrefB vdd irefb 5u
RrefB vdd irefb 10meg
XLa1 ib_va ib_va 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLa4 nca4 nca4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLa5 nca5 nca5 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLb1 ib_vb ib_vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLb4 ncb4 ncb4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLb5 ncb5 ncb5 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpA ixpa ixna ib_pa n1a d1a n2a d2a vdd 0 polysyn
XpB ixpb ixnb ib_pb n1b d1b n2b d2b vdd 0 polysyn
Vn1a n1a cn1a 0
Vd1a d1a cd1a 0
Vn2a n2a cn2a 0
Vd2a d2a cd2a 0
Vn1b n1b cn1b 0
Vd1b d1b cd1b 0
Vn2b n2b cn2b 0
Vd2b d2b cd2b 0
Cw1a cn1a 0 20f
Cw2a cd1a 0 20f
Cw3a cn2a 0 20f
Cw4a cd2a 0 20f
Cw1b cn1b 0 20f
Cw2b cd1b 0 20f
Cw3b cn2b 0 20f
Cw4b cd2b 0 20f
XcA cn1a cd1a cn2a cd2a ib_ca iea vdd 0 expcore
XcB cn1b cd1b cn2b cd2b ib_cb ieb vdd 0 expcore
XTa iea iea lma 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBa lma iea 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTb ieb ieb lmb 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBb lmb ieb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
set num_threads=1
dc Vidx 0 @LAST@ 1
let k = v(idx)
let ixpa = i(Vmxpa)
let ixna = i(Vmxna)
let ixpb = i(Vmxpb)
let ixnb = i(Vmxnb)
let on1a = i(Vn1a)
let od1a = i(Vd1a)
let on2a = i(Vn2a)
let od2a = i(Vd2a)
let on1b = i(Vn1b)
let od1b = i(Vd1b)
let on2b = i(Vn2b)
let od2b = i(Vd2b)
let vn1 = v(cn1b)
let vd1 = v(cd1b)
let vn2 = v(cn2b)
let vd2 = v(cd2b)
wrdata polysyn.txt k ixpa ixna on1a od1a on2a od2a ixpb ixnb on1b od1b on2b od2b vn1 vd1 vn2 vd2
.endc
.end
