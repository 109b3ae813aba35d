RAMPEX datasheet bench ds_ac: frequency response at x = -2, 0, +2, 10 kHz to 1 GHz
* x is solved from the replica control path by a .dc sweep, as in the ac bench; at each x an .ac sweep of
* the differential output over the source (through its 500 Ohm a side, outputs on their 0.5 pF loads).
* Written: ds_ac_xm2.txt, ds_ac_x0.txt, ds_ac_xp2.txt, each frequency with the gain in dB.
* Printed for each x (xm2, x0, xp2): gain_db (at 10 kHz) and bw_mhz (-3 dB from the 10 kHz value).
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
  ac dec 20 1e4 1e9
  let h = mag(v(voutp) - v(voutn))
  let gdb = db(h)
  let h0 = h[0]
  let g0 = db(h0)
  let bw = -1
  meas ac bw when h=0.7071*h0 fall=1
  if bw > 0
    let bwm = bw/1e6
    echo "gain_db_$tag = $&g0"
    echo "bw_mhz_$tag = $&bwm"
    wrdata ds_ac_{$tag}.txt gdb
  else
    echo "ds_ac: no -3 dB point at $tag"
  end
end
end
end
end
.endc
.end
