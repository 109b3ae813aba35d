RAMPEX model deck: the time-gain ramp with the Verilog-A model, for records/model_records.py
* The control swept from x = -2 to x = +2 in 100 us (vd from @VLO@ to @VHI@ V, the fitted converter's
* inverse at this corner; 5 us flat before and after), driven through 10 kOhm each side from 0.9 V
* common mode; a 1 MHz tone of 20 mV amplitude differential into the inputs through 500 Ohm each side
* at 0.9 V; outputs loaded by 0.5 pF each; Iref 5 uA with 10 MOhm. The model card holds the parameters
* fitted at this corner. Drive: benches/drive.spice.
* Writes ramp.txt: time, the control voltage and the differential output.
.control
pre_osdi @OSDI@
.endc
@MODEL@
Vdd vdd 0 {vdd}
.include $ROOT/benches/drive.spice
Vd vd 0 pwl(0 @VLO@ 5u @VLO@ 105u @VHI@ 110u @VHI@)
Vs vs 0 dc 0 sin(0 0.02 1meg)
Nm vinp vinn vctlp vctln voutp voutn iref vdd 0 rampexm
Clp voutp 0 0.5p
Cln voutn 0 0.5p
.control
set num_threads=1
tran 5n 110u 0 5n
let vo = v(voutp) - v(voutn)
let vc = v(vd)
wrdata ramp.txt vc vo
.endc
.end
