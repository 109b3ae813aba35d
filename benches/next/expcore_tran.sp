RAMPEX block bench: expcore in transient, start-up from a supply ramp and the control steps
* Run: signoff sim signoff/rampex.toml blk_expcore_tran --corner ss_cold (also tt, ss_hot, ff_hot).
* signoff supplies models, temperature, {vdd} and the cell expcore.
*
* Sources as in benches/blocks/expcore.sp (Norton, 10 MOhm, ammeter, 20 fF wire) and the same
* stand-in load on ih (a cascoded nfet_01v8_lvt diode, until the new gain cell exists). Each input
* follows x through a PWL that stands for polysyn's outputs, with 100 ns edges (the control
* source's RC is 100 ns):
*   n1 = Iref(1 + x/3), d1 = Iref(1 - 2x/3 + x^2/6), n2 = Iref(1 + 2x/3 + x^2/6), d2 = Iref(1 - x/3)
*
* Runs:
*   start-up   vdd and every input current ramp from 0 together over 1 us, x = 0, 30 us
*   step       the whole amplifier's 20 dB control step: x from -1.15 to +1.15 at 1 us and back to
*              -1.15 at 7 us (100 ns edges), from the operating point at -1.15, 13 us
*   full step  x from +2.6 to -2.6 at 1 us (100 ns edge), from the operating point, 16 us
* The reference for each run is the operating point at its final x (op, full supply).
* Printed (name = number); nothing is printed when a run or a measurement fails:
*   startup_us          time from the start of the ramp until H stays within 1 % of its reference
*                       (30 means it never did within the run)
*   startup_h_final_err_pct   |H at the end (mean of the last 0.5 us) / reference - 1|, %
*   step_up_settle_us   time from the up step's start until H stays within 1 % of H(+1.15)
*   step_down_settle_us time from the down step's start until H stays within 1 % of H(-1.15)
*   step_up_wrong_pct   how far H falls below H(-1.15) after the up step (wrong way), % (0 if never)
*   step_down_wrong_pct how far H rises above H(+1.15) after the down step (wrong way), % (0 if never)
*   step_settle_us      full step: time from the step's start until H stays within 1 % of H(-2.6)
*   h_final_err_pct     the full step run's |H at the end / reference - 1|, %
.param xa=0 xb=0 k0=0 tr=1u ts=100u ts2=200u kv=0
Vdd vdd 0 pwl(0 {kv*vdd} {tr} {vdd})
Vss vss 0 0

* Norton sources (current from the source into the port), 10 MOhm, ammeter, wire
Iin1 0 an1 pwl(0 {k0*5u*(1+xa/3)} {tr} {5u*(1+xa/3)} {ts} {5u*(1+xa/3)} {ts+100n} {5u*(1+xb/3)} {ts2} {5u*(1+xb/3)} {ts2+100n} {5u*(1+xa/3)})
Rn1 an1 0 10meg
Vmn1 an1 n1 0
Cw_n1 n1 0 20f
Iid1 0 ad1 pwl(0 {k0*5u*(1-2*xa/3+xa*xa/6)} {tr} {5u*(1-2*xa/3+xa*xa/6)} {ts} {5u*(1-2*xa/3+xa*xa/6)} {ts+100n} {5u*(1-2*xb/3+xb*xb/6)} {ts2} {5u*(1-2*xb/3+xb*xb/6)} {ts2+100n} {5u*(1-2*xa/3+xa*xa/6)})
Rd1 ad1 0 10meg
Vmd1 ad1 d1 0
Cw_d1 d1 0 20f
Iin2 0 an2 pwl(0 {k0*5u*(1+2*xa/3+xa*xa/6)} {tr} {5u*(1+2*xa/3+xa*xa/6)} {ts} {5u*(1+2*xa/3+xa*xa/6)} {ts+100n} {5u*(1+2*xb/3+xb*xb/6)} {ts2} {5u*(1+2*xb/3+xb*xb/6)} {ts2+100n} {5u*(1+2*xa/3+xa*xa/6)})
Rn2 an2 0 10meg
Vmn2 an2 n2 0
Cw_n2 n2 0 20f
Iid2 0 ad2 pwl(0 {k0*5u*(1-xa/3)} {tr} {5u*(1-xa/3)} {ts} {5u*(1-xa/3)} {ts+100n} {5u*(1-xb/3)} {ts2} {5u*(1-xb/3)} {ts2+100n} {5u*(1-xa/3)})
Rd2 ad2 0 10meg
Vmd2 ad2 d2 0
Cw_d2 d2 0 20f
Iiib 0 aib pwl(0 {k0*5u} {tr} 5u)
Rib aib 0 10meg
Vmib aib ib 0
Cw_ib ib 0 20f

XDUT n1 d1 n2 d2 ib ih vdd vss expcore

* stand-in for the gain cell's H input: cascoded nfet diode
Vmo ih io 0
XLT io io lm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLB lm io 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_ih ih 0 20f

.control
set num_threads=1
option gmin=1e-15
* Gear integration and a 0.5 ns step limit in the start-up run: with 10 ns steps the start-up run at
* ss_cold settled and then alternated 1.6 % (trapezoidal) or 10 % (Gear) from one time point to the
* next for the whole record; 2 ns and 1 ns limits left a slow 2 % tail that decayed to 1 % only at
* 8.9 and 8.1 us; with 0.5 ns H settles at 5.62 us and stays within 0.01 % (ss_cold). An operating
* point followed by a 0.2 ns run at ss_cold, x = 0, is flat: the alternation and the tail are the
* integration's, not the circuit's.
option method=gear
set ok = 1
set t_su = -1
set e_su = -1
set t_st = -1
set t_up = -1
set t_dn = -1
set w_up = -1
set w_dn = -1
set e_st = -1

* ---- start-up: reference at x = 0 -------------------------------------------------------
alterparam xa=0
alterparam xb=0
alterparam k0=1
alterparam kv=1
alterparam tr=1n
reset
op
let href = i(vmo)
set hr_su = "$&href"
destroy all
alterparam k0=0
alterparam kv=0
alterparam tr=1u
reset
save i(vmo)
tran 10n 30u 0 0.5n
let esu = abs(i(vmo)/$hr_su - 1)
let bad = esu gt 0.01
let tb = time*bad
let tl = vecmax(tb)*1e6
meas tran hend avg i(vmo) from=29.5u to=30u
let ef = 100*abs(hend/$hr_su - 1)
set t_su = "$&tl"
set e_su = "$&ef"
destroy all

* ---- control step: x from -1.15 to +1.15 at 1 us, back at 7 us ---------------------------
alterparam xa=1.15
alterparam xb=1.15
alterparam k0=1
alterparam kv=1
alterparam tr=1n
alterparam ts=100u
alterparam ts2=200u
reset
op
let href = i(vmo)
set hr_hi = "$&href"
destroy all
alterparam xa=-1.15
alterparam xb=-1.15
reset
op
let href = i(vmo)
set hr_lo = "$&href"
destroy all
alterparam xa=-1.15
alterparam xb=1.15
alterparam ts=1u
alterparam ts2=7u
reset
save i(vmo)
tran 5n 13u
let hh = i(vmo)
let up = (time ge 1u)*(time lt 7u)
let dn = time ge 7u
let bad = (abs(hh/$hr_hi - 1) gt 0.01)*up
let tb = time*bad
let tu = vecmax(tb)*1e6 - 1
let bad = (abs(hh/$hr_lo - 1) gt 0.01)*dn
let tb = time*bad
let td = vecmax(tb)*1e6 - 7
* wrong way: below H(-1.15) after the up step, above H(+1.15) after the down step
let wu = vecmax(up*(1 - hh/$hr_lo))*100
let wd = vecmax(dn*(hh/$hr_hi - 1))*100
if wu < 0
  let wu = 0
end
if wd < 0
  let wd = 0
end
meas tran hlo7 avg i(vmo) from=6.5u to=7u
meas tran hlo13 avg i(vmo) from=12.5u to=13u
let eu = 100*abs(hlo7/$hr_hi - 1)
let ed = 100*abs(hlo13/$hr_lo - 1)
if eu > 1
  let tu = 6
end
if ed > 1
  let td = 6
end
set t_up = "$&tu"
set t_dn = "$&td"
set w_up = "$&wu"
set w_dn = "$&wd"
destroy all

* ---- full-range step: x from +2.6 to -2.6 at 1 us ---------------------------------------
alterparam xa=-2.6
alterparam xb=-2.6
alterparam k0=1
alterparam kv=1
alterparam tr=1n
alterparam ts=100u
alterparam ts2=200u
reset
op
let href = i(vmo)
set hr_st = "$&href"
destroy all
alterparam xa=2.6
alterparam xb=-2.6
alterparam ts=1u
alterparam ts2=100u
reset
save i(vmo)
tran 10n 16u
let est = abs(i(vmo)/$hr_st - 1)
let bad = est gt 0.01
let tb = time*bad
let tl = vecmax(tb)*1e6 - 1
meas tran hend avg i(vmo) from=15.5u to=16u
let ef = 100*abs(hend/$hr_st - 1)
set t_st = "$&tl"
set e_st = "$&ef"
destroy all

if $t_su < 0
  set ok = 0
end
if $e_su < 0
  set ok = 0
end
if $t_st < 0
  set ok = 0
end
if $e_st < 0
  set ok = 0
end
if $t_up < 0
  set ok = 0
end
if $t_dn < 0
  set ok = 0
end
if $w_up < 0
  set ok = 0
end
if $w_dn < 0
  set ok = 0
end
if $ok = 1
  echo "startup_us = $t_su"
  echo "startup_h_final_err_pct = $e_su"
  echo "step_up_settle_us = $t_up"
  echo "step_down_settle_us = $t_dn"
  echo "step_up_wrong_pct = $w_up"
  echo "step_down_wrong_pct = $w_dn"
  echo "step_settle_us = $t_st"
  echo "h_final_err_pct = $e_st"
else
  echo "expcore_tran bench: figures withheld, a run or a measurement failed"
end
.endc
.end
