RAMPEX datasheet bench ds_power: supply current and power against x over the control sweep
* One .dc sweep of the control voltage; x at each point from the replica control path (on its own supply
* vddr, not counted). The supply current is that of rampex's vdd source, which also feeds the bench's
* Iref source (5 uA and its 10 MOhm), as in the power bench; the outputs sit on their 0.5 pF loads.
* The datasheet takes |x| <= 2.3 of it.
* Written: ds_power.txt, each control voltage with x, the supply current (uA) and the power (mW).
* Printed: supply_mw_xm2, supply_mw_x0, supply_mw_xp2 (power at x = -2, 0, +2, interpolated).
Vdd vdd 0 {vdd}
.include $ROOT/benches/harness.spice
.include $ROOT/cells/rampex.spice
Vd vd 0 dc 0
Vs vs 0 dc 0
.control
set num_threads=1
dc Vd -0.45 0.45 0.015
let irr = 5e-6 + (v(vddr) - v(irefr))/10e6
let xr = (i(Vrxp) - i(Vrxn))/irr
let isup = -i(Vdd)*1e6
let pmw = -i(Vdd)*v(vdd)*1e3
* start values that fail the test below, since a failed meas keeps its old value
let p_xm2 = -1
let p_x0 = -1
let p_xp2 = -1
meas dc p_xm2 find pmw when xr=-2 cross=1
meas dc p_x0 find pmw when xr=0 cross=1
meas dc p_xp2 find pmw when xr=2 cross=1
if p_xm2 > 0
if p_x0 > 0
if p_xp2 > 0
  echo "supply_mw_xm2 = $&p_xm2"
  echo "supply_mw_x0 = $&p_x0"
  echo "supply_mw_xp2 = $&p_xp2"
  wrdata ds_power.txt xr isup pmw
end
end
end
.endc
.end
