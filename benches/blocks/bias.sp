RAMPEX block bench: bias
* iref 5 uA from a bench source with 10 MOhm in parallel; each output into the input diode of the
* block it feeds (stand-in: nfet_01v8_lvt W=8 L=2, the size of a receiving input diode, with 20 fF).
* Prints each copy's error against iref and the room of the output devices.
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Rref vdd iref 10meg
X1 iref o1 o2 o3 o4 o5 vdd 0 bias
* 0 V sensing sources in series with each load diode
V1 o1 l1 0
V2 o2 l2 0
V3 o3 l3 0
V4 o4 l4 0
V5 o5 l5 0
XL1 l1 l1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 l2 l2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 l3 l3 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 l4 l4 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL5 l5 l5 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cl1 l1 0 20f
.control
set num_threads=1
op
* current into the cell's iref port: the bench source plus what its 10 MOhm adds
let iin = 5e-6 + (v(vdd) - v(iref))/10e6
let e1 = 100*(i(V1)/iin - 1)
let e2 = 100*(i(V2)/iin - 1)
let e3 = 100*(i(V3)/iin - 1)
let e4 = 100*(i(V4)/iin - 1)
let e5 = 100*(i(V5)/iin - 1)
let emax = max(abs(e1), max(abs(e2), max(abs(e3), max(abs(e4), abs(e5)))))
* room: mirror device (source to drain less vdsat) and cascode of output 1
let mroom = (v(vdd) - v(x1.pm1)) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let croom = (v(x1.pm1) - v(o1)) - abs(@m.x1.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ivdd = -i(Vdd)*1e6
echo "copy_err_pct = $&emax"
echo "iref_v = $&v(iref)"
echo "out_v = $&v(o1)"
echo "mirror_room_v = $&mroom"
echo "cascode_room_v = $&croom"
echo "ivdd_ua = $&ivdd"
* least room: Vds - Vdsat of every MOS in the cell (at the operating point); the device is named
set nm = sky130_fd_pr__nfet_01v8_lvt
set pm = sky130_fd_pr__pfet_01v8_lvt
set nlist = ( xmn0 xmnc0 xmn1 xmnc1 xmn2 )
set plist = ( xmpb xmp0 xmpc0 xmp1 xmpc1 xmp2 xmpc2 xmp3 xmpc3 xmp4 xmpc4 xmp5 xmpc5 )
let worst = 10
set wdev = none
foreach d $nlist
  let rv = @m.x1.{$d}.m{$nm}[vds] - @m.x1.{$d}.m{$nm}[vdsat]
  let rvm = vecmin(rv)
  if rvm < worst
    let worst = rvm
    set wdev = $d
  end
end
foreach d $plist
  let rv = abs(@m.x1.{$d}.m{$pm}[vds]) - abs(@m.x1.{$d}.m{$pm}[vdsat])
  let rvm = vecmin(rv)
  if rvm < worst
    let worst = rvm
    set wdev = $d
  end
end
echo "least room on $wdev"
echo "least_room_v = $&worst"
.endc
.end
