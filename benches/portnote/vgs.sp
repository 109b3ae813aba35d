pn_vgs: Vgs of the loop unit at the loop's currents, nfet_01v8_lvt against nfet_01v8
* Run: signoff sim records/portnote.toml pn_vgs --corner ss_hot (signoff supplies models, temp, {vdd}).
* One diode-connected device of each kind at the core's loop-unit size (expcore_tl, W/L = 2.9/19), source
* and body at vss, fed by a bench current source. Points: 0.83 uA (the least loop-unit current, ff_hot),
* 2.5 uA (Iref/2, a half-scale loop at x = 0), 5 uA and 8.4 uA (Iexp/4 in the divider's output unit at
* x = +2, the densest). In the core the grounded devices sit 0.2-0.3 V higher, on the rail r (pn_stack).
* Printed: vgs_lvt_T, vgs_std_T (V) and dvgs_T = vgs_std_T - vgs_lvt_T, T = i0u83 i2u5 i5u i8u4 (the
* current); vth_lvt, vth_std at 2.5 uA (the model's threshold at that bias).

Vdd vdd 0 {vdd}
Il 0 dl dc 2.5u
XL dl dl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38
Is 0 ds dc 2.5u
XS ds ds 0 0 sky130_fd_pr__nfet_01v8 w=2.9 l=19 ad=0.841 as=0.841 pd=6.38 ps=6.38

.control
set num_threads=1
foreach k 1 2 3 4
  if $k = 1
    set t = i0u83
    let ii = 0.83e-6
  end
  if $k = 2
    set t = i2u5
    let ii = 2.5e-6
  end
  if $k = 3
    set t = i5u
    let ii = 5e-6
  end
  if $k = 4
    set t = i8u4
    let ii = 8.4e-6
  end
  alter Il dc = $&ii
  alter Is dc = $&ii
  op
  let vl = v(dl)
  let vsd = v(ds)
* a failed operating point leaves the diodes at no sensible voltage: print nothing then
  if vl > 0.05
    if vsd > 0.05
      if vl < 1.7
        if vsd < 1.7
          let dv = vsd - vl
          echo "vgs_lvt_$t = $&vl"
          echo "vgs_std_$t = $&vsd"
          echo "dvgs_$t = $&dv"
          if $k = 2
            echo "vth_lvt = $&@m.xl.msky130_fd_pr__nfet_01v8_lvt[vth]"
            echo "vth_std = $&@m.xs.msky130_fd_pr__nfet_01v8[vth]"
          end
        end
      end
    end
  end
end
.endc
.end
