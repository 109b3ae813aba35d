pn_sqlaw: how well sqrt(Id) is linear in Vgs over the loop's current span, loop unit against short channels
* Run: signoff sim records/portnote.toml pn_sqlaw --corner tt (signoff supplies models, temp, {vdd}).
* A translinear loop holds sqrt(I) sums only while sqrt(Id) is a straight line in Vgs. Four diode-connected
* nfet_01v8_lvt, source and body at vss, their gates swept together from one source (1 mV steps):
*   u    2.9/19    the core's loop unit (expcore_tl), over 0.83-8.4 uA (its least to its densest current)
*   m    0.42/2.75 the same W/L at the kit's least lvt width: the shortest channel of that density
*   s1   0.42/1    short channel, W/L 2.75 times the unit's, over 2.75 times the unit's currents
*   s05  0.42/0.5  short channel, W/L 5.5 times the unit's, over 5.5 times the unit's currents
* so every device is read over one span of current density, I/(W/L). Each gets a least-squares line of
* sqrt(Id) against Vgs over its span (points uniform in Vgs, nearly so in sqrt(Id)).
* Printed for D = u m s1 s05: sqerr_pct_D, the largest |sqrt(Id) - line| over sqrt(Id), in percent (a
* loop's current error is about twice it); sqerr_mv_D, the same as a Vgs error in mV; vt_fit_D, the
* line's zero (V).

Vdd vdd 0 {vdd}
Vg g 0 0.6
Vmu g gu 0
XU gu gu 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38
Vmm g gm 0
XM gm gm 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
Vms1 g gs1 0
XS1 gs1 gs1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Vms05 g gs05 0
XS05 gs05 gs05 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
dc Vg 0.2 1.7 0.001
let x = v(g)
foreach k 1 2 3 4
  if $k = 1
    set d = u
    let id = i(vmu)
    let dens = 1
  end
  if $k = 2
    set d = m
    let id = i(vmm)
    let dens = (0.42/2.75)/(2.9/19)
  end
  if $k = 3
    set d = s1
    let id = i(vms1)
    let dens = (0.42/1)/(2.9/19)
  end
  if $k = 4
    set d = s05
    let id = i(vms05)
    let dens = (0.42/0.5)/(2.9/19)
  end
  let imin = 0.83e-6*dens
  let imax = 8.4e-6*dens
  let msk = (id ge imin)*(id le imax)
  let nm = mean(msk)
* at least 20 points inside the span, and the sweep reaching past both ends
  if nm*length(x) > 20
    if vecmax(id) > imax
      let y = sqrt(abs(id))
      let xm = mean(msk*x)/nm
      let ym = mean(msk*y)/nm
      let b = mean(msk*(x-xm)*(y-ym))/mean(msk*(x-xm)*(x-xm))
      let a = ym - b*xm
      let res = msk*abs(y - a - b*x)
      let e = 100*vecmax(res/(y + (1-msk)))
      let emv = 1000*vecmax(res)/b
      let vt = -a/b
      echo "sqerr_pct_$d = $&e"
      echo "sqerr_mv_$d = $&emv"
      echo "vt_fit_$d = $&vt"
    end
  end
end
.endc
.end
