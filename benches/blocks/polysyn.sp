RAMPEX block bench: polysyn
* Steps x over -2.6..2.6 (ixp = Iref(1.5 + x/2), ixn = Iref(1.5 - x/2), Iref = 5 uA) with an op point a
* step, and prints: each polynomial's largest error over |x| <= 2 as a share of Iref (err_n1, err_d1,
* err_n2, err_d2), the four outputs at x = -2, 0, +2 in units of Iref, the squarer's four loop devices'
* overdrive Vgs - Vth at x = -2, 0, +2 (V), the least Vds - Vdsat over the loop, mirror, cascode and
* follower devices at x = -2, +2 (minvdsat_xm2, minvdsat_xp2) and at x = -2.3, +2.3, the least of them
* over every step of abs(x) <= 2.3 (least_room_v, with an echo naming the device), and the cell's vdd
* current at x = 0 and +2 (uA). x is taken from the currents delivered into the cell.
* Stability of the squarer's two follower loops (f: vf -> vs, 3: v3 -> vt): at x = -2.6, -2, 0, +2, +2.6
* a transient from the operating point with a step of x by +0.02 (50 nA more into ixp, 50 nA less into
* ixn) at 200 ns, 4 us long; each loop's follower output (vs, vt) is read for its overshoot beyond its
* final value, in percent of its step (overshoot_<loop>_<point>_pct, 0 for a monotonic response), and
* for the time after the step at which it last leaves a 5% band about its final value
* (settle_<loop>_<point>_us). Points: xm26, xm2, x0, xp2, xp26.
* Every figure comes from an op point that is solved afresh (all plots destroyed first), so a failed
* solution stops the deck with an error instead of printing an old value. No meas is used.
* ---- supplies: the cell's own vdd (its current is the block's), a separate one for the bench sources
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}
* ---- inputs: bench current sources, each with 10 MOhm in parallel, through 0 V sensing sources.
* The v2i sources ixp and ixn with ixp + ixn = 3 Iref; the deck trims each source for its 10 MOhm.
Ixp vsrc sxp 7.5u
Rxp vsrc sxp 10meg
Vsxp sxp ixp 0
Ixn vsrc sxn 7.5u
Rxn vsrc sxn 10meg
Vsxn sxn ixn 0
* small-step sources for the follower loops' step response (0 at DC): x steps by +0.02 at 200 ns
Istp vsrc sxp dc 0 pulse(0 50n 200n 5n 5n 20u 40u)
Istn sxn vsrc dc 0 pulse(0 50n 200n 5n 5n 20u 40u)
Iib vsrc sib 5u
Rib vsrc sib 10meg
Vsib sib ib 0
X1 ixp ixn ib n1 d1 n2 d2 vdd 0 polysyn
* ---- loads: until expcore joins, each output goes into the stand-in of its input diode, an
* nfet_01v8_lvt W=8 L=2 to vss with a 20 fF wire load, through a 0 V sensing source
Vn1 n1 ln1 0
XLn1 ln1 ln1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwn1 ln1 0 20f
Vd1 d1 ld1 0
XLd1 ld1 ld1 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwd1 ld1 0 20f
Vn2 n2 ln2 0
XLn2 ln2 ln2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwn2 ln2 0 20f
Vd2 d2 ld2 0
XLd2 ld2 ld2 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwd2 ld2 0 20f
.control
set num_threads=1
let iref = 5e-6
set nm = sky130_fd_pr__nfet_01v8_lvt
set pm = sky130_fd_pr__pfet_01v8
* loop, mirror and cascode devices whose room is checked (the diodes need none)
set nlist = ( xml1 xml2 xml3 xml4 xmrs1 xmsf xmsbf1 xmb1 xmb5 xnjp1 xnjq1 xnjy1 xncj xnbp1 xnbq1 xncb xnqq1 xnqp1 xnqy1 xncq xmsf3 xmsb3 xmt xmxpc xmxnc xnn1p1 xncn1 xnd2p1 xncd2 xnn2p1 xnn2y1 xncn2 xnd1p1 xnd1y1 xncd1 )
set plist = ( xmb3 xprs xpq1 xpcq xpqb1 xpcqb xpj1 xpcj xpja1 xpcja xpb1 xpcb xpbf1 xpcbf xpb41 xpcb4 xpn11 xpcn1 xpn1o1 xpcn1o xpn1h1 xpcn1h xpd21 xpcd2 xpd2o1 xpcd2o xpd2h1 xpcd2h xpn21 xpcn2 xpn2o1 xpcn2o xpd11 xpcd1 xpd1o1 xpcd1o )
set en1 = 0
set ed1 = 0
set en2 = 0
set ed2 = 0
set nbad = 0
set groom = 10
set gdev = none
set gx = none
foreach xv -2.6 -2.5 -2.4 -2.3 -2.2 -2.1 -2.0 -1.9 -1.8 -1.7 -1.6 -1.5 -1.4 -1.3 -1.2 -1.1 -1.0 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6
  let ipw = iref*(1.5 + $xv/2)
  let inw = iref*(1.5 - $xv/2)
  alter Ixp dc = $&ipw
  alter Ixn dc = $&inw
  alter Iib dc = 5u
  op
  * trim each source by what its 10 MOhm adds, then solve again
  let ipc = ipw - (v(vsrc) - v(sxp))/10e6
  let inc = inw - (v(vsrc) - v(sxn))/10e6
  let ibc = iref - (v(vsrc) - v(sib))/10e6
  alter Ixp dc = $&ipc
  alter Ixn dc = $&inc
  alter Iib dc = $&ibc
  destroy all
  op
  * x from the currents delivered into the cell
  let x = (i(Vsxp) - i(Vsxn))/iref
  let on1 = i(Vn1)/iref
  let od1 = i(Vd1)/iref
  let on2 = i(Vn2)/iref
  let od2 = i(Vd2)/iref
  let e1 = abs(on1 - (1 + x/3))
  let e2 = abs(od1 - (1 - 2*x/3 + x*x/6))
  let e3 = abs(on2 - (1 + 2*x/3 + x*x/6))
  let e4 = abs(od2 - (1 - x/3))
  echo "x $xv: n1 $&on1 d1 $&od1 n2 $&on2 d2 $&od2"
  if abs(x) < 2.001
    if e1 > $en1
      set en1 = "$&e1"
    end
    if e2 > $ed1
      set ed1 = "$&e2"
    end
    if e3 > $en2
      set en2 = "$&e3"
    end
    if e4 > $ed2
      set ed2 = "$&e4"
    end
  end
  * least room over abs(x) <= 2.3, every step
  if abs($xv) < 2.301
    foreach d $nlist
      let vv = @m.x1.{$d}.m{$nm}[vds] - @m.x1.{$d}.m{$nm}[vdsat]
      if vv < $groom
        set groom = "$&vv"
        set gdev = $d
        set gx = $xv
      end
    end
    foreach d $plist
      let vv = abs(@m.x1.{$d}.m{$pm}[vds]) - abs(@m.x1.{$d}.m{$pm}[vdsat])
      if vv < $groom
        set groom = "$&vv"
        set gdev = $d
        set gx = $xv
      end
    end
  end
  * named points: outputs, loop overdrive, room, supply current
  set tag = none
  let named = 0
  if abs($xv + 2.0) < 0.001
    set tag = xm2
    let named = 1
  end
  if abs($xv) < 0.001
    set tag = x0
    let named = 1
  end
  if abs($xv - 2.0) < 0.001
    set tag = xp2
    let named = 1
  end
  if abs($xv + 2.3) < 0.001
    set tag = xm23
    let named = 2
  end
  if abs($xv - 2.3) < 0.001
    set tag = xp23
    let named = 2
  end
  if named > 0
    let ivdd = -i(Vdd)*1e6
    set worst = 10
    set wdev = none
    foreach d $nlist
      let vv = @m.x1.{$d}.m{$nm}[vds] - @m.x1.{$d}.m{$nm}[vdsat]
      if vv < 0.08
        echo "tight $tag $d $&vv"
      end
      if vv < $worst
        set worst = "$&vv"
        set wdev = $d
      end
    end
    foreach d $plist
      let vv = abs(@m.x1.{$d}.m{$pm}[vds]) - abs(@m.x1.{$d}.m{$pm}[vdsat])
      if vv < 0.08
        echo "tight $tag $d $&vv"
      end
      if vv < $worst
        set worst = "$&vv"
        set wdev = $d
      end
    end
    echo "room at $tag: least Vds - Vdsat on $wdev"
    if named = 1
      if 1
        echo "n1_$tag = $&on1"
        echo "d1_$tag = $&od1"
        echo "n2_$tag = $&on2"
        echo "d2_$tag = $&od2"
        foreach d xml1 xml2 xml3 xml4
          let ov = @m.x1.{$d}.m{$nm}[vgs] - @m.x1.{$d}.m{$nm}[vth]
          echo "ov_{$d}_$tag = $&ov"
        end
        echo "ivdd_{$tag}_ua = $&ivdd"
      end
    end
    if abs($xv) > 0.001
      echo "minvdsat_$tag = $worst"
    end
    foreach d xml1 xml2 xml3 xml4 xnjy1
      let idd = @m.x1.{$d}.m{$nm}[id]/iref
      echo "id_$d $&idd"
    end
    echo "v_r_$tag $&v(x1.r) v_p_$tag $&v(x1.p) v_ga_$tag $&v(x1.ga) v_gbl $&v(x1.gbl) v_vf $&v(x1.vf) v_v3 $&v(x1.v3) v_vt $&v(x1.vt) v_vs $&v(x1.vs) vcn $&v(x1.vcn) vcp $&v(x1.vcp) nmj $&v(x1.nm_j) pmja $&v(x1.pm_ja) ixp $&v(ixp) ixn $&v(ixn)"
  end
end
echo "least room over abs(x) <= 2.3 on $gdev at x = $gx"
echo "least_room_v = $groom"
* ---- follower loops: small-step transients
foreach xs -2.6 -2.0 0 2.0 2.6
  set pt = x0
  if abs($xs + 2.6) < 0.001
    set pt = xm26
  end
  if abs($xs + 2.0) < 0.001
    set pt = xm2
  end
  if abs($xs - 2.0) < 0.001
    set pt = xp2
  end
  if abs($xs - 2.6) < 0.001
    set pt = xp26
  end
  destroy all
  let ipw = 5e-6*(1.5 + $xs/2)
  let inw = 5e-6*(1.5 - $xs/2)
  alter Ixp dc = $&ipw
  alter Ixn dc = $&inw
  alter Iib dc = 5u
  tran 2n 4u
  let tt = time
  let nt = length(tt)
  if tt[nt - 1] < 3.99e-6
    echo "transient at $pt stopped early: no figure"
    quit 1
  end
  let post = tt gt 200n
  * loop f read at vs, loop 3 at vt
  foreach li 1 2
    set lname = f
    let w = v(x1.vs)
    if $li = 2
      set lname = 3
      let w = v(x1.vt)
    end
    let w0 = w[0]
    let wf = w[nt - 1]
    let dw = wf - w0
    if abs(dw) < 1e-6
      echo "no step seen in loop $lname at $pt: no figure"
      quit 1
    end
    let ov = abs(vecmax(post*(w - wf)*dw/abs(dw))/abs(dw)*100)
    let outb = post*(abs(w - wf) gt 0.05*abs(dw))
    let ts = (vecmax(outb*tt) - 200n)*1e6
    if ts < 0
      let ts = 0
    end
    echo "overshoot_{$lname}_{$pt}_pct = $&ov"
    echo "settle_{$lname}_{$pt}_us = $&ts"
  end
end
echo "err_n1 = $en1"
echo "err_d1 = $ed1"
echo "err_n2 = $en2"
echo "err_d2 = $ed2"
.endc
.end
