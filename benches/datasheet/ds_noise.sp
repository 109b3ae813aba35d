RAMPEX datasheet bench ds_noise: output and input-referred noise at x = -2, 0, +2 (estimate from .noise)
* An estimate from ngspice's small-signal .noise at the operating point of each x, not a measured noise:
* thermal and flicker noise of every device as the kit models it (res_high_po gives thermal noise in
* .noise, checked below). The input source is the bench's signal source Vs, seen through its real
* 500 Ohm a side (1 kOhm differential), whose noise counts. The output is the differential voltage at the
* 0.5 pF loads. x is solved from the replica control path by a .dc sweep, as in the ac bench.
* Written: ds_noise_xm2.txt, ds_noise_x0.txt, ds_noise_xp2.txt, each frequency with the output density
* (V/rtHz) and the input-referred density (the output over the gain from Vs), 10 kHz to 10 MHz.
* Printed for each x (xm2, x0, xp2): in_nv_rthz (input-referred, nV/rtHz at 1 MHz), out_nv_rthz (output,
* nV/rtHz at 1 MHz), in_uvrms and out_uvrms (integrated over 10 kHz-10 MHz, uV rms). The input-referred
* density is checked against the gain of an .ac run at the same x (gain_1mhz_db). The load resistor
* check: XRL1's body on the p side (3.1 kOhm of the 17.4 kOhm R_L) against sqrt(4kTR) of its resistance.
* The default linear solver: KLU breaks .noise.
Vdd vdd 0 {vdd}
.include $ROOT/benches/harness.spice
.include $ROOT/cells/rampex.spice
Vd vd 0 dc 0
Vs vs 0 dc 0 ac 1
.control
set num_threads=1
dc Vd -0.45 0.45 0.02
let irr = 5e-6 + (v(vddr) - v(irefr))/10e6
let xr = (i(Vrxp) - i(Vrxn))/irr
* start values that fail the test below, since a failed meas keeps its old value
let vd_xm2 = 1
let vd_x0 = 1
let vd_xp2 = -1
meas dc vd_xm2 when xr=-2 cross=1
meas dc vd_x0 when xr=0 cross=1
meas dc vd_xp2 when xr=2 cross=1
* each must have been found in this run (the sweep reaches |x| = 2 on both sides), or no figure is printed
if vd_xm2 < 0
if vd_xp2 > 0
if abs(vd_x0) < 0.2
set vds = ( $&vd_xm2 $&vd_x0 $&vd_xp2 )
set tags = ( xm2 x0 xp2 )
foreach k 1 2 3
  set tag = $tags[$k]
  set vdk = $vds[$k]
  alter Vd dc = $vdk
  * the gain at 1 MHz from Vs, to check the input referral; the load resistor's resistance (at the
  * model's tnom) and the corner's temperature, for 4kTR
  ac lin 1 1e6 1e6
  let hh = mag(v(voutp) - v(voutn))
  let gdb = db(hh)
  let rrl = @r.xdut.xgc.xop.xrl1.rbody[resistance]
  let tk = @rip[temp] + 273.15
  set hhv = $&hh
  set gdbv = $&gdb
  set rlk = $&rrl
  set tkv = $&tk
  * noise from 10 kHz to 10 MHz, 20 points a decade (1 MHz is point 40), each device's share at every point
  noise v(voutp, voutn) Vs dec 20 1e4 1e7 1
  * the totals (V rms over the band) are in the plot just made; the densities in the one before it
  let outrms = onoise_total*1e6
  let inrms = inoise_total*1e6
  set outrmsv = $&outrms
  set inrmsv = $&inrms
  setplot previous
  let f = frequency
  if abs(f[40]/1e6 - 1) > 1e-6
    echo "ds_noise: point 40 is not 1 MHz"
    quit 1
  end
  let on = onoise_spectrum
  let inn = inoise_spectrum
  let rl1 = onoise_r.xdut.xgc.xop.xrl1.rbody
  let on1 = on[40]*1e9
  let in1 = inn[40]*1e9
  let rl1n = rl1[40]*1e9
  let rl1k = sqrt(4*1.380649e-23*$tkv*$rlk)*1e9
  * the input referral agrees with the .ac gain within 2 %, or no figure is printed for this x
  let chk = in1*$hhv/on1
  if abs(chk - 1) < 0.02
    echo "in_nv_rthz_$tag = $&in1"
    echo "out_nv_rthz_$tag = $&on1"
    echo "in_uvrms_$tag = $inrmsv"
    echo "out_uvrms_$tag = $outrmsv"
    echo "gain_1mhz_db_$tag = $gdbv"
    echo "rl1_nv_rthz_$tag = $&rl1n"
    echo "rl1_4ktr_nv_rthz_$tag = $&rl1k"
    wrdata ds_noise_{$tag}.txt on inn
  else
    echo "ds_noise: input referral at $tag off the .ac gain by $&chk"
  end
  * the load resistor's noise is in the result when its own output density is within 30 % of sqrt(4kTR)
  if $k = 2
    let ratio = rl1n/rl1k
    echo "rl1_ratio_x0 = $&ratio"
    if abs(ratio - 1) < 0.3
      echo "rl_noise_present = 1"
    end
  end
end
end
end
end
.endc
.end
