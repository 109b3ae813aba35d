RAMPEX model fit deck: the signal path (gmtx and gain cell), for benches/model.py
* Two copies of gmtx + gaincell, as the law bench's two amplifiers: inputs 0.9 V +/- vs/2 through
* 500 Ohm each side, copy B with the opposite input, so the gain is the difference of their differential
* outputs over 2 vs, free of offsets; outputs loaded by 0.5 pF each (the next stage). Each copy's iexp
* is a bench current source with 10 MOhm in parallel, through a 0 V ammeter, at the currents the core
* delivered over the converter's sweep (model deck core; Vidx picks the point; benches/model.py sets
* each source lower by what its 10 MOhm passes at the input voltage read in that deck, and checks what was
* delivered); each copy's ib and IB from its own bias cell fed by Iref 5 uA with 10 MOhm.
* Writes gain.txt (idx, delivered iexp, gain) and, at the point @IX0@ (x = 0), gainac.txt (the gain's
* size over frequency, .ac) and prints the output common mode (vocm_v) and the inputs' voltage (vicm_v).
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}
Vidx idx 0 0
@SOURCES@
Vs vs 0 dc 0.01 ac 1
Vic cmi 0 0.9
Eip sip cmi vs 0 0.5
Ein sin cmi vs 0 -0.5
Rip sip vinp 500
Rin sin vinn 500
Eipb sipb cmi vs 0 -0.5
Einb sinb cmi vs 0 0.5
Ripb sipb vinpb 500
Rinb sinb vinnb 500
IrefA vdd irefa 5u
RrefA vdd irefa 10meg
XbA irefa ib_va ib_pa ib_ca ib_gma ib_gca vdd 0 bias
IrefB vdd irefb 5u
RrefB vdd irefb 10meg
XbB irefb ib_vb ib_pb ib_cb ib_gmb ib_gcb vdd 0 bias
XL1 ib_va ib_va 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 ib_pa ib_pa 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 ib_vb ib_vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL5 ib_pb ib_pb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL6 ib_cb ib_cb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XgmA vinp vinn ib_gma ispa isna vdd 0 gmtx
XgcA ispa isna iexpa ib_gca voutp voutn vdd 0 gaincell
XgmB vinpb vinnb ib_gmb ispb isnb vdd 0 gmtx
XgcB ispb isnb iexpb ib_gcb voutpb voutnb vdd 0 gaincell
Cw1 ispa 0 20f
Cw2 isna 0 20f
Cw3 ispb 0 20f
Cw4 isnb 0 20f
Clp voutp 0 0.5p
Cln voutn 0 0.5p
Clpb voutpb 0 0.5p
Clnb voutnb 0 0.5p
.control
set num_threads=1
dc Vidx 0 @LAST@ 1
let k = v(idx)
let iea = i(Vmea)
let ieb = i(Vmeb)
let g = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
wrdata gain.txt k iea ieb g
alter Vidx dc = @IX0@
op
let vocm = (v(voutp) + v(voutn))/2
let vicm = (v(vinp) + v(vinn))/2
echo "vocm_v = $&vocm"
echo "vicm_v = $&vicm"
ac dec 40 10k 1g
let gac = abs((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/2
wrdata gainac.txt gac
.endc
.end
