RAMPEX model bench deck: the transistors' gain law, for benches/model.py
* The law bench's two amplifiers (benches/law.sp: benches/harness.spice and benches/copyb.spice) without
* its replica control path: x at each control voltage comes from the model deck v2i of the same run (the
* replica's own circuit: a bias cell, the v2i and a polysyn into stand-in diodes, on its own Iref), so the
* deck holds two polysyns, not three. Control 0.9 V +/- vd/2 through 10 kOhm each side, swept as the law
* bench sweeps it; inputs 0.9 V +/- 5 mV through 500 Ohm (copy B the opposite input); outputs loaded by
* 0.5 pF each; each copy's Iref 5 uA with 10 MOhm (benches/drive.spice and benches/copyb.spice, as the
* law bench). Writes tlaw.txt: vd and the gain.
Vdd vdd 0 {vdd}
.include $ROOT/benches/drive.spice
Vd vd 0 dc 0
Vs vs 0 dc 0.01
Xdut vinp vinn vctlp vctln voutp voutn iref vdd 0 rampex
Clp voutp 0 0.5p
Cln voutn 0 0.5p
.include $ROOT/benches/copyb.spice
.include $ROOT/cells/rampex.spice
.control
set num_threads=1
dc Vd -0.45 0.45 0.015
let g = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
wrdata tlaw.txt g
.endc
.end
