RAMPEX model deck: the Verilog-A model's gain law, for benches/model.py and records/model_records.py
* The law bench's two-copy gain with model/rampex.va (compiled by OpenVAF) in place of the transistors,
* driven as the law bench drives them (benches/drive.spice; copy B as benches/copyb.spice): control
* 0.9 V +/- vd/2 through 10 kOhm each side, inputs 0.9 V +/- 5 mV through 500 Ohm (copy B the opposite
* input), outputs loaded by 0.5 pF each, Iref 5 uA with 10 MOhm into each copy;
* the gain is the difference of the two copies' differential outputs over 20 mV. The model card holds the
* corner's fitted parameters. The control swept from @VLO@ to @VHI@ V in steps of @STEP@ V (the model
* bench: the law bench's sweep). Writes @OUT@: vd and the gain.
.control
pre_osdi @OSDI@
.endc
@MODEL@
Vdd vdd 0 {vdd}
.include $ROOT/benches/drive.spice
Vd vd 0 dc 0
Vs vs 0 dc 0.01
Nm vinp vinn vctlp vctln voutp voutn iref vdd 0 rampexm
Clp voutp 0 0.5p
Cln voutn 0 0.5p
* copy B as benches/copyb.spice places it, with the model in place of rampex
Irefb vdd irefb 5u
Rrefb vdd irefb 10meg
Rcpb sp vctlpb 10k
Rcnb sn vctlnb 10k
Eipb sipb cmi vs 0 -0.5
Einb sinb cmi vs 0 0.5
Ripb sipb vinpb 500
Rinb sinb vinnb 500
Nmb vinpb vinnb vctlpb vctlnb voutpb voutnb irefb vdd 0 rampexm
Clpb voutpb 0 0.5p
Clnb voutnb 0 0.5p
.control
set num_threads=1
dc Vd @VLO@ @VHI@ @STEP@
let g = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
wrdata @OUT@ g
.endc
.end
