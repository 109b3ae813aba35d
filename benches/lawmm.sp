RAMPEX bench lawmm: the gain law at x = -2, 0, +2, one circuit, for the mismatch samples
* No replica (its own mismatch would move x, review R13): x is read from the circuit's own v2i, through
* the ammeters of benches/probe.spice, against the Iref the bench gives (5 uA and its 10 MOhm). A .dc
* sweep finds the control voltages of x = -2 and +2; the 1 MHz .ac gain there and at vctlp = vctln is
* compared with the Pade law: law_err_db = the larger |gain(x) - gain(0) - Pade(x)| of x = -2 and +2, dB.
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Rref vdd iref 10meg
Vcm cm 0 0.9
Vd vd 0 dc 0
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rcp sp vctlp 10k
Rcn sn vctln 10k
Vic cmi 0 0.9
Vs vs 0 dc 0 ac 1
Eip sip cmi vs 0 0.5
Ein sin cmi vs 0 -0.5
Rip sip vinp 500
Rin sin vinn 500
Xdut vinp vinn vctlp vctln voutp voutn iref vdd 0 rampex_probe
Clp voutp 0 0.5p
Cln voutn 0 0.5p
.include $ROOT/benches/probe.spice
.include $ROOT/cells/rampex.spice
.control
set num_threads=1
* two short sweeps about the ends (x = +/-2 lies near +/-0.32 V at tt): each finds its control voltage
dc Vd 0.22 0.44 0.02
let irb = 5e-6 + (v(vdd) - v(iref))/10e6
let x = (i(v.xdut.vm_ixp) - i(v.xdut.vm_ixn))/irb
meas dc vd_xp2 when x=2 cross=1
* each sweep is a plot of its own: carried as a number (a failed meas leaves no vector: the run voids)
set vp = "$&vd_xp2"
dc Vd -0.44 -0.22 0.02
let irb = 5e-6 + (v(vdd) - v(iref))/10e6
let x = (i(v.xdut.vm_ixp) - i(v.xdut.vm_ixn))/irb
meas dc vd_xm2 when x=-2 cross=1
set vm = "$&vd_xm2"
* both control voltages must come from this run (a failed meas keeps an old value)
if $vp > 0
  if $vm < 0
    alter Vd dc = 0
    ac lin 1 1e6 1e6
    let g0 = db(mag(v(voutp) - v(voutn)))
    set g0v = "$&g0"
    alter Vd dc = $vp
    ac lin 1 1e6 1e6
    let gp = db(mag(v(voutp) - v(voutn)))
    set gpv = "$&gp"
    alter Vd dc = $vm
    ac lin 1 1e6 1e6
    let gm = db(mag(v(voutp) - v(voutn)))
    set gmv = "$&gm"
    * the Pade law at x = 2: 10 log10(P21(2) P12(2)) = 16.53 dB (rampex/pade.py), odd in x
    let pd = 10*log10((6+4*2+4)/(6-2*2)*(6+2*2)/(6-4*2+4))
    * each .ac is a plot of its own: the three gains are carried as numbers
    let ep = abs($gpv - $g0v - pd)
    let em = abs($gmv - $g0v + pd)
    let err = ep
    if em > ep
      let err = em
    end
    echo "gain_x0_db = $g0v"
    echo "gain_xp2_db = $gpv"
    echo "gain_xm2_db = $gmv"
    echo "law_err_db = $&err"
  end
end
.endc
.end
