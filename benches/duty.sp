duty cycle correction check, vcobuf to outbuf to dccdet to dcccmp at 8 GHz
* ----------------------------------------------------------------------------
* duty.sp   Duty trim search and detector check at 8 GHz
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- defaults for hand runs
.param vdd=0.7 rfac=1 cfac=1 cwire=0.15f
* Pulse high time of 47 %, a stand-in for ring duty error so that the trim has
* work to do
.param ring_duty=0.47

* ---------------------------------------------------------------- supplies
Vdd   vdd   0 {vdd}
Vddo  vddo  0 {vdd}
Vss   vss   0 0

* ---------------------------------------------------------------- 8 GHz clock
* The inverter is the source impedance. A resistor into its gate alone made a
* node so stiff that trap integration stopped on it.
Vsrc  src   0 pulse(0 {vdd} 0 15p 15p {125p*ring_duty-15p} 125p)
Nsp   ring  src  vdd vdd pmos_lvt l=20n nfin=4
Nsn   ring  src  vss vss nmos_lvt l=20n nfin=4

* ---------------------------------------------------------------- chain
xbuf  ring clk_div clk_rt clk_oc vdd vss vcobuf
xout  clk_oc t0 t1 t2 t3 t4 t5 clk_out vddo vss outbuf
Cload clk_out vss 100f
xdet  clk_out az avg ref vdd vss dccdet
xcmp  dcc_clk avg ref o0 o1 o2 o3 o4 q vdd vss dcccmp
Cq    q vss 1f

* Prescaler and retimer clock loads. Inverters with open outputs stopped trap
* integration at ff, so plain gate capacitance stands in.
Cdiv  clk_div vss 2f
Crt   clk_rt  vss 2f

* ---------------------------------------------------------------- controls
* Trim and offset codes are set from .control with alter.
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 0
Vt3   t3 0 0
Vt4   t4 0 0
Vt5   t5 0 {vdd}
Vo0   o0 0 0
Vo1   o1 0 0
Vo2   o2 0 0
Vo3   o3 0 0
Vo4   o4 0 {vdd}

* Auto-zero until 25 ns, then the detector settles for three time constants at ss
Vaz   az 0 pwl(0 {vdd} 25n {vdd} 25.02n 0)

* Comparator clock: five auto-zero decisions, then one on the settled detector.
* Both comparator clocks carry 2 fF of wire to keep the 1k source from forming
* a stiff node.
Vck   ck0 0 pwl(0 0
+ 20.50n 0 20.52n {vdd} 20.90n {vdd} 20.92n 0
+ 21.50n 0 21.52n {vdd} 21.90n {vdd} 21.92n 0
+ 22.50n 0 22.52n {vdd} 22.90n {vdd} 22.92n 0
+ 23.50n 0 23.52n {vdd} 23.90n {vdd} 23.92n 0
+ 24.50n 0 24.52n {vdd} 24.90n {vdd} 24.92n 0
+ 110.50n 0 110.52n {vdd} 110.90n {vdd} 110.92n 0)
Rck   ck0 dcc_clk 1k
Cck   dcc_clk vss 2f

* ---------------------------------------------------------------- offset test
* A second comparator at code 16 sees a ramp of 1 mV per decision.
xos   os_clk os_p os_n os16 os16 os16 os16 vdd os_q vdd vss dcccmp
Vos16 os16 0 0
Vosc  os_ck0 0 pulse(0 {vdd} 0.5n 20p 20p 0.46n 1n)
Rosc  os_ck0 os_clk 1k
Cosck os_clk vss 2f
Vosp  os_p0 0 pwl(0 {vdd/2-40m} 80n {vdd/2+40m})
Rosp  os_p0 os_p 10k
Vosn  os_n0 0 {vdd/2}
Rosn  os_n0 os_n 10k
Cosq  os_q vss 1f

.option method=trap

.control
save clk_out avg ref q os_q vddo#branch
let vsup  = @vdd[dc]
let half  = vsup/2
let failed = 0

* ---------------------------------------------------------------- stops
* Trim windows of 2 ns, duty taken over the second half of each
let tstop = 2n
while tstop < 16.5n
  stop when time = $&tstop
  let tstop = tstop + 2n
end
stop when time = 20.9n
stop when time = 21.9n
stop when time = 22.9n
stop when time = 23.9n
stop when time = 24.9n

tran 2p 111n

* ---------------------------------------------------------------- before correction
let td = 1n
let tr1 = -1
let tf1 = -1
let tr7 = -1
meas tran tr1 when v(clk_out)=$&half rise=1 td=$&td
meas tran tf1 when v(clk_out)=$&half fall=1 td=$&tr1
meas tran tr7 when v(clk_out)=$&half rise=7 td=$&td
if tr1 < td
  let failed = 1
end
if tf1 < tr1
  let failed = 1
end
if tr7 < tf1
  let failed = 1
end
let period = (tr7 - tr1)/6
let duty_before_pct = 100*(tf1 - tr1)/period
let error_before_pct = abs(duty_before_pct - 50)
meas tran iddo avg vddo#branch from=$&tr1 to=$&tr7
let outbuf_mw = -1000*iddo*vsup

* ---------------------------------------------------------------- trim search
* Binary search on the mean level of clk_out, which is what the settled
* detector holds, then the better of the result and the next code. The duty
* is taken from the crossings. A higher code raises both.
let code  = 0
let step  = 32
let trial = 0
let pass  = 0
let code_mean = 1000
let code_duty = 0
let next_mean = 1000
let next_duty = 0
while pass < 7
  if pass < 6
    let trial = code + step
  else
    let trial = code + 1
  end
  if trial > 63
    let trial = 63
  end
  let k = 0
  while k < 6
    let bit = floor(trial/2^k) - 2*floor(trial/2^(k+1))
    let level = bit*vsup
    alter vt$&k dc = $&level
    let k = k + 1
  end
  resume

  let td = 2n*(pass + 1) + 1n
  let tr1 = -1
  let tf1 = -1
  let tr7 = -1
  meas tran tr1 when v(clk_out)=$&half rise=1 td=$&td
  meas tran tf1 when v(clk_out)=$&half fall=1 td=$&tr1
  meas tran tr7 when v(clk_out)=$&half rise=7 td=$&td
  if tr1 < td
    let failed = 1
  end
  if tf1 < tr1
    let failed = 1
  end
  if tr7 < tf1
    let failed = 1
  end
  meas tran level_mean avg v(clk_out) from=$&tr1 to=$&tr7
  let mean = 100*level_mean/vsup
  let duty = 100*(tf1 - tr1)/period
  if pass < 6
    if mean < 50
      let code = trial
      let code_mean = mean
      let code_duty = duty
    end
    let step = step/2
  else
    let next_mean = mean
    let next_duty = duty
  end
  let pass = pass + 1
end

* With no trial below 50 % code 0 stays unmeasured, so code 1 is taken
let best_code = code
let mean_after_pct = code_mean
let duty_after_pct = code_duty
if abs(next_mean - 50) < abs(code_mean - 50)
  let best_code = code + 1
  let mean_after_pct = next_mean
  let duty_after_pct = next_duty
end
if best_code > 63
  let best_code = 63
end
let k = 0
while k < 6
  let bit = floor(best_code/2^k) - 2*floor(best_code/2^(k+1))
  let level = bit*vsup
  alter vt$&k dc = $&level
  let k = k + 1
end
let error_pct = abs(duty_after_pct - 50)

* ---------------------------------------------------------------- auto-zero
* q = 1 with shorted inputs means the code is too high.
let oscode = 0
let step = 16
let decision = 0
while decision < 5
  let trial = oscode + step
  let k = 0
  while k < 5
    let bit = floor(trial/2^k) - 2*floor(trial/2^(k+1))
    let level = bit*vsup
    alter vo$&k dc = $&level
    let k = k + 1
  end
  resume
  let qnow = q[length(q) - 1]
  if qnow < half
    let oscode = trial
  end
  let step = step/2
  let decision = decision + 1
end
let k = 0
while k < 5
  let bit = floor(oscode/2^k) - 2*floor(oscode/2^(k+1))
  let level = bit*vsup
  alter vo$&k dc = $&level
  let k = k + 1
end
resume

* ---------------------------------------------------------------- settled detector
let tend = time[length(time) - 1]
if tend < 110.99n
  let failed = 1
end
meas tran avg_mean avg v(avg) from=109n to=110n
meas tran ref_mean avg v(ref) from=109n to=110n
let detector_mv = 1000*(avg_mean - ref_mean)
let detector_pct = 100*(avg_mean - ref_mean)/vsup
let q_final = 0
if q[length(q) - 1] > half
  let q_final = 1
end

* ---------------------------------------------------------------- comparator offset
* The flip lies between the decision that set os_q and the one before it.
let tq = -1
meas tran tq when v(os_q)=$&half rise=1 td=1n
if tq < 1n
  let failed = 1
end
let tedge = floor((tq - 0.51n)/1n)*1n + 0.51n
let offset_mv = 1000*(-0.04 + 0.08*tedge/80n) - 0.5

* ---------------------------------------------------------------- figures
if failed
  echo duty: a measurement failed or the run stopped early
  quit 1
end
print duty_before_pct error_before_pct
print best_code duty_after_pct mean_after_pct error_pct
print oscode detector_mv detector_pct q_final
print offset_mv outbuf_mw
.endc
.end
