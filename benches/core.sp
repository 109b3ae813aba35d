RAMPEX bench core: the drawn exponential core's law from its ports
* For signoff/expcore.toml (the extracted core) and any netlist of the cell: only port currents are read.
* Inputs n1, d1, n2, d2 and ib from bench current sources with 10 MOhm in parallel (a Norton source
* standing for the polysyn's and the bias cell's cascoded outputs), each through a 0 V ammeter, 20 fF of
* wire between blocks; x from a fixed list, x = 0 first:
*   n1 = Iref(1 + x/3), d1 = Iref(1 - 2x/3 + x^2/6), n2 = Iref(1 + 2x/3 + x^2/6), d2 = Iref(1 - x/3)
* Load on the output: the gain cell's input as a stand-in, a cascoded nfet_01v8_lvt diode to vss.
* The core as built gives Iexp on its port iexp, so its exponential is k = Iexp/Ib (kpow = 1); a core that
* gives H = sqrt(Iexp Iref) has k = (H/Ib)^2 (kpow = 2).
* Printed: law_err_db = max |20 log10(k / sqrt(n1 n2/(d1 d2)))| over |x| <= 2, the value at x = 0
* removed, every current the one the port really carries; gain_x0_db = that ratio at x = 0. Nothing is
* printed when an operating point fails.
Vdd vdd 0 {vdd}
Iin1 0 an1 5u
Rn1 an1 0 10meg
Vmn1 an1 n1 0
Cw_n1 n1 0 20f
Iid1 0 ad1 5u
Rd1 ad1 0 10meg
Vmd1 ad1 d1 0
Cw_d1 d1 0 20f
Iin2 0 an2 5u
Rn2 an2 0 10meg
Vmn2 an2 n2 0
Cw_n2 n2 0 20f
Iid2 0 ad2 5u
Rd2 ad2 0 10meg
Vmd2 ad2 d2 0
Cw_d2 d2 0 20f
Iiib 0 aib 5u
Rib aib 0 10meg
Vmib aib ib 0
Cw_ib ib 0 20f
XDUT n1 d1 n2 d2 ib iexp vdd 0 expcore
Vmo iexp io 0
XLT io io lm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB lm io 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_iexp iexp 0 20f
.control
set num_threads=1
set kpow = 1
set ok = 1
set emax = 0
set e0 = 0
foreach xv 0 -2 -1.75 -1.5 -1.25 -1 -0.75 -0.5 -0.25 0.25 0.5 0.75 1 1.25 1.5 1.75 2
  let x = $xv
  let vn1 = 5e-6*(1 + x/3)
  let vd2 = 5e-6*(1 - x/3)
  let vn2 = 5e-6*(1 + 2*x/3 + x*x/6)
  let vd1 = 5e-6*(1 - 2*x/3 + x*x/6)
  alter Iin1 dc = $&vn1
  alter Iid2 dc = $&vd2
  alter Iin2 dc = $&vn2
  alter Iid1 dc = $&vd1
  op
  let h = i(vmo)
  let ibr = i(vmib)
  * a failed operating point leaves no sensible current: test before use
  if h lt 1e-8
    set ok = 0
  end
  if h gt 1e-3
    set ok = 0
  end
  let kr = sqrt(i(vmn1)*i(vmn2)/(i(vmd1)*i(vmd2)))
  let ec = 20*log10((h/ibr)^$kpow/kr)
  if $xv = 0
    set e0 = "$&ec"
  end
  let en = abs(ec - $e0)
  if en gt $emax
    set emax = "$&en"
  end
end
if $ok = 1
  echo "law_err_db = $emax"
  echo "gain_x0_db = $e0"
end
.endc
.end
