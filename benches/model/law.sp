RAMPEX model deck: the Verilog-A model's gain law, for benches/model.py
* The law bench's sweep and two-copy gain with model/rampex.va (compiled by OpenVAF) in place of the
* transistors: control 0.9 V +/- vd/2 through 10 kOhm each side, inputs 0.9 V +/- 5 mV through 500 Ohm
* (copy B the opposite input), outputs loaded by 0.5 pF each, Iref 5 uA with 10 MOhm into each copy;
* the gain is the difference of the two copies' differential outputs over 20 mV. The model card holds the
* corner's fitted parameters.
* Writes mlaw.txt: vd and the gain.
.control
pre_osdi @OSDI@
.endc
@MODEL@
Vdd vdd 0 {vdd}
Iref vdd irefm 5u
Rref vdd irefm 10meg
Irefb vdd irefmb 5u
Rrefb vdd irefmb 10meg
Vcm cm 0 0.9
Vd vd 0 dc 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rcp sp vctlp 10k
Rcn sn vctln 10k
Vs vs 0 dc 0.01
Vic cmi 0 0.9
Eip sip cmi vs 0 0.5
Ein sin cmi vs 0 -0.5
Rip sip vinp 500
Rin sin vinn 500
Eipb sipb cmi vs 0 -0.5
Einb sinb cmi vs 0 0.5
Ripb sipb vinpb 500
Rinb sinb vinnb 500
Nm vinp vinn vctlp vctln voutp voutn irefm vdd 0 rampexm
Nmb vinpb vinnb vctlp vctln voutpb voutnb irefmb vdd 0 rampexm
Clp voutp 0 0.5p
Cln voutn 0 0.5p
Clpb voutpb 0 0.5p
Clnb voutnb 0 0.5p
.control
set num_threads=1
dc Vd -0.45 0.45 0.015
let g = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
wrdata mlaw.txt g
.endc
.end
