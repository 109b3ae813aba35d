RAMPEX bench step: 20 dB control step, x = -1.15 to +1.15 at 0.5 us and back at 3 us
* Two copies of rampex with +10 mV and -10 mV DC inputs; the gain is the difference of their
* differential outputs over 20 mV. The control moves with 10 ns edges, through 10 kOhm a side.
* The final gains are operating points at x = +1.15 and -1.15 (the control held there), not the end of
* the record, so a slow tail cannot move its own reference. benches/settle.py takes each settling time
* to within 0.5 dB of those gains and the wrong-way excursion after each step.
Vdd vdd 0 {vdd}
.include $ROOT/benches/harness.spice
.include $ROOT/benches/copyb.spice
.include $ROOT/cells/rampex.spice
Vd vd vdm dc 0
Vdp vdm 0 pulse(0 0 0.5u 10n 10n 2.49u 20u)
Vs vs 0 dc 0.01
.control
set num_threads=1
dc Vd -0.3 0.3 0.02
let irr = 5e-6 + (v(vddr) - v(irefr))/10e6
let xr = (i(Vrxp) - i(Vrxn))/irr
meas dc vd_lo when xr=-1.15 cross=1
meas dc vd_hi when xr=1.15 cross=1
* a failed meas keeps an old value: both must have been found in this run, or no figure is printed
if vd_lo < 0
  if vd_hi > 0
    let amp = vd_hi - vd_lo
    set vlo = $&vd_lo
    set vhi = $&vd_hi
    set vamp = $&amp
    shell rm -f step_ref.txt
    alter Vd dc = $vhi
    op
    let gref = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
    print gref >> step_ref.txt
    alter Vd dc = $vlo
    op
    let gref = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
    print gref >> step_ref.txt
    alter @Vdp[pulse] = [ 0 $vamp 0.5u 10n 10n 2.49u 20u ]
    tran 20n 5.5u 0 20n
    let g = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
    wrdata step.txt g
  end
end
.endc
.end
