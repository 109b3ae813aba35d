RAMPEX bench budget: each block's share of the gain law, from the currents each block really receives
* The law bench's sweep and two-copy gain, with the first copy wired through benches/probe.spice, whose
* 0 V ammeters read every current handed from block to block. benches/budget.py splits the law error at
* x = -2, -1, 0, +1, +2 into the v2i's, the polysyn's, the core's and the gain cell's shares (gmtx and
* the output loading counted with the gain cell); the shares add up to the law error.
Vdd vdd 0 {vdd}
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/probe.spice
Xdut vinp vinn vctlp vctln voutp voutn iref vdd 0 rampex_probe
Clp voutp 0 0.5p
Cln voutn 0 0.5p
.include $ROOT/benches/copyb.spice
.include $ROOT/cells/rampex.spice
Vd vd 0 dc 0
Vs vs 0 dc 0.01
.control
set num_threads=1
dc Vd -0.45 0.45 0.015
let irr = 5e-6 + (v(vddr) - v(irefr))/10e6
let x = (i(Vrxp) - i(Vrxn))/irr
* the sweep must reach |x| = 2 at both ends, or the run is void and no figure is printed
meas dc vd_xp2 when x=2 cross=1
meas dc vd_xm2 when x=-2 cross=1
echo "vd_xp2 = $&vd_xp2"
echo "vd_xm2 = $&vd_xm2"
let g = ((v(voutp) - v(voutn)) - (v(voutpb) - v(voutnb)))/0.02
let ixp = i(v.xdut.vm_ixp)
let ixn = i(v.xdut.vm_ixn)
let n1 = i(v.xdut.vm_n1)
let d1 = i(v.xdut.vm_d1)
let n2 = i(v.xdut.vm_n2)
let d2 = i(v.xdut.vm_d2)
let icore = i(v.xdut.vm_core)
let ibc = i(v.xdut.vm_ibc)
wrdata budget.txt x g ixp ixn n1 d1 n2 d2 icore ibc
.endc
.end
