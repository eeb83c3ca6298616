vco bench: band coverage, K_vco and power at 8 GHz
* ----------------------------------------------------------------------------
* vco.sp   Band sweep of the ring, its buffer and their loads
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- defaults
* signoff appends the corner's own values
.param vdd=0.7 rfac=1 cfac=1 cwire=0.15f

* band bits, vctrl levels l1 to l4 and the step times s1 to s3 of one run,
* set by alterparam before each reset
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param vfix_start=0.32
.param l1=0.15 l2=0.55 l3=0.55 l4=0.55
.param s1=1n s2=2n s3=3n ramp=20p
.csparam supply={vdd}
.csparam ramp_time={ramp}

* ---------------------------------------------------------------- supplies
Vvco   vdd_vco   0  {vdd}
Vslow  vdd_slow  0  {vdd}
Vbuf   vdd_buf   0  {vdd}
Vload  vdd_load  0  {vdd}

* ---------------------------------------------------------------- controls
* vctrl is held by the source itself. Fed through the filter's R1 into C2,
* the node stopped ngspice with "timestep too small" at the ss corner in
* about one run of 130.
Vctl  vctrl  0  pwl(0 {l1} {s1} {l1} {s1+ramp} {l2} {s2} {l2} {s2+ramp} {l3}
+                   {s3} {l3} {s3+ramp} {l4})

* static logic levels through a cell's output resistance
Vband0  band0_src  0  {b0*vdd}
Vband1  band1_src  0  {b1*vdd}
Vband2  band2_src  0  {b2*vdd}
Vband3  band3_src  0  {b3*vdd}
Vband4  band4_src  0  {b4*vdd}
Vband5  band5_src  0  {b5*vdd}
Vhigh   high       0  {vdd}
Vlow    low        0  0
Rband0  band0_src  band0  {2k*rfac}
Rband1  band1_src  band1  {2k*rfac}
Rband2  band2_src  band2  {2k*rfac}
Rband3  band3_src  band3  {2k*rfac}
Rband4  band4_src  band4  {2k*rfac}
Rband5  band5_src  band5  {2k*rfac}
Ren     high       en     {2k*rfac}
Rmc     low        mc     {2k*rfac}
Rdiv    low        div    {2k*rfac}
Rtrim0  low        trim0  {2k*rfac}
Rtrim1  low        trim1  {2k*rfac}
Rtrim2  low        trim2  {2k*rfac}
Rtrim3  low        trim3  {2k*rfac}
Rtrim4  low        trim4  {2k*rfac}
Rtrim5  high       trim5  {2k*rfac}

Cwband0  band0  0  {cwire}
Cwband1  band1  0  {cwire}
Cwband2  band2  0  {cwire}
Cwband3  band3  0  {cwire}
Cwband4  band4  0  {cwire}
Cwband5  band5  0  {cwire}
Cwen     en     0  {cwire}
Cwmc     mc     0  {cwire}
Cwdv     div    0  {cwire}
Cwtrim0  trim0  0  {cwire}
Cwtrim1  trim1  0  {cwire}
Cwtrim2  trim2  0  {cwire}
Cwtrim3  trim3  0  {cwire}
Cwtrim4  trim4  0  {cwire}
Cwtrim5  trim5  0  {cwire}

* ---------------------------------------------------------------- ring and buffer
Xvco  vctrl vfix band0 band1 band2 band3 band4 band5 en p0 p1 p2 vdd_vco 0  vco
Xbuf  p0 out_div out_rt out_clk vdd_buf 0  vcobuf

* ---------------------------------------------------------------- slow path
* Held at its preset, on its own supply so that the ring's power is read
* alone. Its 100 pF would take microseconds to reach the preset, so a copy of
* the preset cell on a bare node is read first and vfix starts there.
Vmid   vmid  0  {vdd/2}
Rhold  high  hold  {2k*rfac}
Xslow  vctrl vmid hold vfix vdd_slow 0  slow
Xref   hold  vfix_ref vdd_slow 0  slow_preset
Cwhold hold  0  {cwire}
Cwvfix vfix  0  {cwire}
Cwvref vfix_ref  0  {cwire}

Cwp0   p0       0  {cwire}
Cwp1   p1       0  {cwire}
Cwp2   p2       0  {cwire}
Cwdiv  out_div  0  {cwire}
Cwrt   out_rt   0  {cwire}
Cwclk  out_clk  0  {cwire}

* ---------------------------------------------------------------- loads
* The blocks that the top hangs on the buffer, on their own supply. The
* prescaler runs at divide by 3, the retimer samples a low div, and the
* output buffer sits at trim code 32 into its 100 fF.
Xpre  out_div mc pre_out vdd_load 0  prescaler
Xrt   div out_rt div_clk vdd_load 0  retime
Xout  out_clk trim0 trim1 trim2 trim3 trim4 trim5 clk_out vdd_load 0  outbuf
Cout  clk_out  0  {100f*cfac}

* The counters load pre_out with their clock inverters alone, sized as in
* pcounter and scounter. The whole counters doubled the CPU of every run.
Npcnt  ck_p  pre_out  vdd_load  vdd_load  pmos_lvt  l=20n  nfin=3
Nncnt  ck_p  pre_out  0         0         nmos_lvt  l=20n  nfin=2
Npscn  ck_s  pre_out  vdd_load  vdd_load  pmos_lvt  l=20n  nfin=2
Nnscn  ck_s  pre_out  0         0         nmos_lvt  l=20n  nfin=1

Cwpre  pre_out  0  {cwire}
Cwckp  ck_p     0  {cwire}
Cwcks  ck_s     0  {cwire}
Cwdck  div_clk  0  {cwire}

* ---------------------------------------------------------------- start
* Runs start from uic, since the TSPC loads have no clean operating point.
* The ring starts near its mid level and every bank node at the level that
* its bit holds, so the 1.5 ns bank time constant is not excited.
.ic v(p0)={vdd/2-0.05} v(p1)={vdd/2} v(p2)={vdd/2+0.05} v(en)={vdd}
+   v(vfix)={vfix_start} v(xslow.rep)={vfix_start} v(hold)={vdd}
+   v(band0)={b0*vdd} v(band1)={b1*vdd} v(band2)={b2*vdd}
+   v(band3)={b3*vdd} v(band4)={b4*vdd} v(band5)={b5*vdd}
+   v(xvco.xbank0.x0)={(1-b0)*vdd} v(xvco.xbank1.x0)={(1-b0)*vdd} v(xvco.xbank2.x0)={(1-b0)*vdd}
+   v(xvco.xbank0.x1)={(1-b1)*vdd} v(xvco.xbank1.x1)={(1-b1)*vdd} v(xvco.xbank2.x1)={(1-b1)*vdd}
+   v(xvco.xbank0.x2)={(1-b2)*vdd} v(xvco.xbank1.x2)={(1-b2)*vdd} v(xvco.xbank2.x2)={(1-b2)*vdd}
+   v(xvco.xbank0.x3)={(1-b3)*vdd} v(xvco.xbank1.x3)={(1-b3)*vdd} v(xvco.xbank2.x3)={(1-b3)*vdd}
+   v(xvco.xbank0.x4)={(1-b4)*vdd} v(xvco.xbank1.x4)={(1-b4)*vdd} v(xvco.xbank2.x4)={(1-b4)*vdd}
+   v(xvco.xbank0.x5)={(1-b5)*vdd} v(xvco.xbank1.x5)={(1-b5)*vdd} v(xvco.xbank2.x5)={(1-b5)*vdd}

.option method=trap

* ============================================================================
* Sweep
* ============================================================================
* One run a band, from band 0 up, with vctrl stepped inside the run. A far
* band, whose range lies more than 2 % outside 6.25 to 8.0 GHz as
* extrapolated from the two bands before it, runs at the window ends only.
* A near band also runs at vdd/2 -+ 50 mV for the local K_vco. Periods are
* timed on p0 from rise to rise or fall to fall, whichever comes first. Each
* segment begins one ramp time after its step, or after the start, where
* the uic solution jumps by up to 50 mV. It is sized to hold the crossings
* that vco_post.py skips and times (table below) plus 0.6 periods. The
* first segment of a near run skips three periods, since en takes about
* 0.5 ns to recover from the start. The step is 1/50 of the band before's
* shortest period. Band 0 is sized for 150 ps at a 0.8 ps step.
*
* With the loads in place, longer steps stop ngspice with "timestep too
* small" at the slow bands (at ff and 0 C in one run of 44 at 2.8 ps and in
* most at 3.5 ps, at tt and 0 C from 3.6 ps). The step is therefore also
* held to 1/25 of band 0's period, 1.9 ps at ff and 0 C and 2.8 ps at tt.
*
*   kind    segments (vctrl, crossings skipped, periods timed)
*   far     v_low 2 1, v_high 1 1
*   near    v_low 6 1, vmid-50m 1 2, vmid+50m 1 2, v_high 1 1
*   refine  one level 6 4
*
* The band whose 8.0 GHz point lies nearest vdd/2 by its local slope is then
* run at that point for the power, by secant steps until it is within 2 MHz
* and three times at most. The deck's own measures only steer the runs.
* vco_post.py takes every figure from the waveforms that each run writes.
.control
set wr_singlescale
set wr_vecnames
set vdd_v = "$&supply"
echo vco_supply $vdd_v
set ramp_s = "$&ramp_time"
let value = 0.15
set v_low = "$&value"
let value = $vdd_v - 0.15
set v_high = "$&value"
let value = $vdd_v/2
set v_mid = "$&value"
let value = $vdd_v/2 - 0.05
set v_minus = "$&value"
let value = $vdd_v/2 + 0.05
set v_plus = "$&value"

* periods at the window ends of the two bands before
set low_1 = 1.5e-10
set high_1 = 1.5e-10
set low_2 = 1.5e-10
set high_2 = 1.5e-10

* ---------------------------------------------------------------- preset
tran 2p 3n 0 2p uic
meas tran vfix_preset find v(vfix_ref) at=2.9n
if vfix_preset < 0.1
  echo Error: the slow path's preset did not settle
  quit 1
end
set vfix_v = "$&vfix_preset"
echo vco_vfix $vfix_v
alterparam vfix_start = $vfix_v
destroy all

set step_cap = 0.8e-12
set best_band = -1
set best_distance = 1
set best_vctrl = 0
set best_kvco = 0
set previous_f = 0
set previous_vctrl = 0

set run = 0
set band = 0
set refines = 0
set refine_limit = 3
set finished = 0
while $finished = 0

  * ------------------------------------------------------------ plan
  if $band < 64
    let value = 1
    if $band >= 2
      let value = $low_1/$low_2
    end
    if value < 1
      let value = 1
    end
    let low_pred = $low_1*value
    let value = 1
    if $band >= 2
      let value = $high_1/$high_2
    end
    if value < 1
      let value = 1
    end
    let high_pred = $high_1*value
    let value = $high_1*0.99/50
    if value > $step_cap
      let value = $step_cap
    end
    set step = "$&value"
    set bits = $band
    set mode = 0
    set kind = far
    if $band > 0
      if 1/high_pred >= 6.25e9*0.98 and 1/low_pred <= 8.0e9*1.02
        set mode = 1
        set kind = near
      end
    end
    set l1 = $v_low
    if $mode = 0
      let s1 = $ramp_s + 2.6*low_pred
      let stop = s1 + $ramp_s + 2.1*high_pred
      let s2 = stop + 1e-9
      let s3 = stop + 2e-9
      set l2 = $v_high
      set l3 = $v_high
      set l4 = $v_high
    else
      let s1 = $ramp_s + 4.6*low_pred
      let s2 = s1 + $ramp_s + 3.1*low_pred
      let s3 = s2 + $ramp_s + 3.1*low_pred
      let stop = s3 + $ramp_s + 2.1*high_pred
      set l2 = $v_minus
      set l3 = $v_plus
      set l4 = $v_high
    end
  else
    * refine at the 8.0 GHz point of the best band
    if $best_band < 0
      echo Error: no band holds 8.0 GHz inside the vctrl window
      quit 1
    end
    set bits = $best_band
    set mode = 2
    set kind = refine
    let value = 1/8e9*0.99/50
    if value > $step_cap
      let value = $step_cap
    end
    set step = "$&value"
    set l1 = $best_vctrl
    set l2 = $best_vctrl
    set l3 = $best_vctrl
    set l4 = $best_vctrl
    let stop = $ramp_s + 7.6/8e9*1.05
    let s1 = stop + 1e-9
    let s2 = stop + 2e-9
    let s3 = stop + 3e-9
  end
  set stop = "$&stop"
  set s1 = "$&s1"
  set s2 = "$&s2"
  set s3 = "$&s3"

  * ------------------------------------------------------------ run
  let k = 0
  while k < 6
    let bit = floor($bits/2^k) - 2*floor($bits/2^(k+1))
    set bit_k = "$&bit"
    set k_s = "$&k"
    alterparam b$k_s = $bit_k
    let k = k + 1
  end
  alterparam l1 = $l1
  alterparam l2 = $l2
  alterparam l3 = $l3
  alterparam l4 = $l4
  alterparam s1 = $s1
  alterparam s2 = $s2
  alterparam s3 = $s3
  reset
  save p0 out_clk vvco#branch vbuf#branch vfix
  tran $step $stop 0 $step uic
  let reached = time[length(time)-1]
  if reached < $stop*0.999
    echo Error: run $run stopped at $&reached s of $stop s
    quit 1
  end
  wrdata vco_wave_$run v(p0) v(out_clk) i(vvco) i(vbuf) v(vfix)

  echo vco_run $run $bits $kind $stop
  if $mode = 0
    echo vco_segment $run $l1 $ramp_s $s1
    let value = $s1 + $ramp_s
    set start = "$&value"
    echo vco_segment $run $l2 $start $stop
  end
  if $mode = 1
    echo vco_segment $run $l1 $ramp_s $s1
    let value = $s1 + $ramp_s
    set start = "$&value"
    echo vco_segment $run $l2 $start $s2
    let value = $s2 + $ramp_s
    set start = "$&value"
    echo vco_segment $run $l3 $start $s3
    let value = $s3 + $ramp_s
    set start = "$&value"
    echo vco_segment $run $l4 $start $stop
  end
  if $mode = 2
    echo vco_segment $run $l1 $ramp_s $stop
  end

  * ------------------------------------------------------------ steer
  * a failed measure leaves its -1, which stops the sweep below
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  let t_e = -1
  let t_f = -1
  let t_g = -1
  let t_h = -1
  if $mode = 0
    meas tran t_a when v(p0)=$v_mid cross=3 td=$ramp_s
    meas tran t_b when v(p0)=$v_mid cross=5 td=$ramp_s
    let value = $s1 + $ramp_s
    meas tran t_g when v(p0)=$v_mid cross=2 td=$&value
    meas tran t_h when v(p0)=$v_mid cross=4 td=$&value
    let period_low = t_b - t_a
    let period_high = t_h - t_g
  end
  if $mode = 1
    meas tran t_a when v(p0)=$v_mid cross=7 td=$ramp_s
    meas tran t_b when v(p0)=$v_mid cross=9 td=$ramp_s
    let value = $s1 + $ramp_s
    meas tran t_c when v(p0)=$v_mid cross=2 td=$&value
    meas tran t_d when v(p0)=$v_mid cross=6 td=$&value
    let value = $s2 + $ramp_s
    meas tran t_e when v(p0)=$v_mid cross=2 td=$&value
    meas tran t_f when v(p0)=$v_mid cross=6 td=$&value
    let value = $s3 + $ramp_s
    meas tran t_g when v(p0)=$v_mid cross=2 td=$&value
    meas tran t_h when v(p0)=$v_mid cross=4 td=$&value
    let period_low = t_b - t_a
    let period_high = t_h - t_g
    let f_minus = 2/(t_d - t_c)
    let f_plus = 2/(t_f - t_e)
  end
  if $mode = 2
    meas tran t_a when v(p0)=$v_mid cross=7 td=$ramp_s
    meas tran t_b when v(p0)=$v_mid cross=15 td=$ramp_s
    let f_run = 4/(t_b - t_a)
  end
  if t_a < 0 or t_b < 0
    echo Error: run $run holds too few edges to steer the next
    quit 1
  end
  if $mode = 1 and (t_c < 0 or t_d < 0 or t_e < 0 or t_f < 0)
    echo Error: run $run holds too few edges to steer the next
    quit 1
  end
  if $mode < 2 and (t_g < 0 or t_h < 0)
    echo Error: run $run holds too few edges to steer the next
    quit 1
  end

  * track the band whose 8.0 GHz point by the local slope lies nearest vdd/2
  if $mode = 1
    let kvco = (f_plus - f_minus)/($v_plus - $v_minus)
    let crossing = $v_mid + (8e9 - (f_plus + f_minus)/2)/kvco
    if crossing > $v_high
      let crossing = $v_high
    end
    if crossing < $v_low
      let crossing = $v_low
    end
    let distance = abs(crossing - $v_mid)
    if kvco > 0 and 1/period_low <= 8e9 and 1/period_high >= 8e9 and distance < $best_distance
      set best_band = $band
      set best_vctrl = "$&crossing"
      set best_distance = "$&distance"
      set best_kvco = "$&kvco"
    end
  end
  if $band = 0
    let value = period_high/25
    set step_cap = "$&value"
  end
  if $mode < 2
    set low_2 = $low_1
    set high_2 = $high_1
    set low_1 = "$&period_low"
    set high_1 = "$&period_high"
  end

  * secant steps towards 8.0 GHz, held inside the window
  if $mode = 2
    let value = $refines + 1
    set refines = "$&value"
    let value = abs($best_vctrl - $previous_vctrl)
    if $refines > 1 and value > 1e-4
      let value = (f_run - $previous_f)/($best_vctrl - $previous_vctrl)
      set best_kvco = "$&value"
    end
    set previous_f = "$&f_run"
    set previous_vctrl = $best_vctrl
    let value = abs(f_run - 8e9)
    if value < 2e6 or $refines >= $refine_limit
      set finished = 1
    end
    let value = $best_vctrl + (8e9 - f_run)/$best_kvco
    if value > $v_high
      let value = $v_high
    end
    if value < $v_low
      let value = $v_low
    end
    set best_vctrl = "$&value"
  end
  destroy all

  let value = $run + 1
  set run = "$&value"
  if $band < 64
    let value = $band + 1
    set band = "$&value"
  end
end
echo vco_done
.endc
.end
