RAMPEX model fit deck: the converter (v2i), for benches/model.py
* The law bench's control sweep (vd = vctlp - vctln over +/-0.45 V in 15 mV steps, 0.9 V common mode,
* each side through 10 kOhm) into the v2i; its ib from a bias cell fed by Iref 5 uA with 10 MOhm; ixp and
* ixn through 0 V ammeters into a polysyn, their next stage (its outputs into stand-in input diodes,
* nfet_01v8_lvt 8/2, as the replica path of the top-level benches). Writes v2i.txt: vd, the currents
* delivered into the polysyn, the Iref the bias cell receives, the v2i's ib, the polysyn's input voltages
* (the model deck polysyn's sources take their 10 MOhm's current from these), the supply and the bias
* cell's iref port voltage.
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Rref vdd iref 10meg
Xb iref ib_v2i ib_poly nc3 nc4 nc5 vdd 0 bias
Vmib ib_v2i ibv 0
Cw_ib ibv 0 20f
XL3 nc3 nc3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 nc4 nc4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL5 nc5 nc5 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcm cm 0 0.9
Vd vd 0 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rcp sp vctlp 10k
Rcn sn vctln 10k
Xdut vctlp vctln ibv ixp ixn vdd 0 v2i
Vmp ixp lp 0
Vmn ixn ln 0
Cw_ixp lp 0 20f
Cw_ixn ln 0 20f
Xp lp ln ib_poly n1 d1 n2 d2 vdd 0 polysyn
XLn1 n1 n1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLn2 n2 n2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
set num_threads=1
dc Vd -0.45 0.45 0.015
let vdv = v(vd)
let ixp = i(Vmp)
let ixn = i(Vmn)
let iin = 5e-6 + (v(vdd) - v(iref))/10e6
let ibv = abs(i(Vmib))
let vlp = v(lp)
let vln = v(ln)
let vsup = v(vdd)
let vir = v(iref)
wrdata v2i.txt vdv ixp ixn iin ibv vlp vln vsup vir
.endc
.end
