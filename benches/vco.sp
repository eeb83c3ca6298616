vco bench: band coverage, overlap, K_vco and power at 8 GHz
* ----------------------------------------------------------------------------
* vco.sp   Band sweep of the ring and its buffer
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- defaults
* signoff appends the corner's own values
.param vdd=0.7 rfac=1 cfac=1 cwire=0.15f
.csparam supply={vdd}

* ---------------------------------------------------------------- supplies
Vvco   vdd_vco   0  {vdd}
Vbuf   vdd_buf   0  {vdd}
Vload  vdd_load  0  {vdd}

* ---------------------------------------------------------------- controls
* vctrl is held by the source itself. Fed through the filter's R1 into C2,
* the node stopped ngspice with "timestep too small" at the ss corner in
* about one run of 130.
Vctl   vctrl  0  {vdd/2}

* static logic levels through a cell's output resistance
Vband0  band0_src  0  0
Vband1  band1_src  0  0
Vband2  band2_src  0  0
Vband3  band3_src  0  0
Vband4  band4_src  0  0
Vband5  band5_src  0  0
Ven     en_src     0  {vdd}
Rband0  band0_src  band0  {2k*rfac}
Rband1  band1_src  band1  {2k*rfac}
Rband2  band2_src  band2  {2k*rfac}
Rband3  band3_src  band3  {2k*rfac}
Rband4  band4_src  band4  {2k*rfac}
Rband5  band5_src  band5  {2k*rfac}
Ren     en_src     en     {2k*rfac}

* ---------------------------------------------------------------- ring and buffer
Xvco  vctrl band0 band1 band2 band3 band4 band5 en p0 p1 p2 vdd_vco 0  vco
Xbuf  p0 out_div out_rt out_clk vdd_buf 0  vcobuf

Cwp0   p0       0  {cwire}
Cwp1   p1       0  {cwire}
Cwp2   p2       0  {cwire}
Cwdiv  out_div  0  {cwire}
Cwrt   out_rt   0  {cwire}
Cwclk  out_clk  0  {cwire}

* ---------------------------------------------------------------- loads
* Kit inverters stand in for the prescaler, retimer and output buffer
* inputs until those cells exist.
Xdiv  0 vdd_load out_div  div_load  INVx2_ASAP7_75t_R
Xrt   0 vdd_load out_rt   rt_load   INVx2_ASAP7_75t_R
Xclk  0 vdd_load out_clk  clk_load  INVx2_ASAP7_75t_R
Cdiv  div_load  0  {1f*cfac}
Crt   rt_load   0  {1f*cfac}
Cclk  clk_load  0  {1f*cfac}

* a low p0 at the start kicks the ring out of its balance point
.ic v(p0)=0

.option method=trap

* ---------------------------------------------------------------- sweep
* Every band runs at both ends of the vctrl window, from band 0 up. Each run
* is sized from the period of the run before it, so about 16 cycles are
* simulated and cycles 3 to 13 of out_clk are timed at 50 steps a cycle.
* The band whose straight-line 8.0 GHz point lies nearest vdd/2 is then
* refined by three secant steps, and the last of them gives the power.
* The deck's own measures only steer the runs. vco_post.py takes every
* figure from the waveforms that each run writes.
.control
set wr_singlescale
set wr_vecnames
set vdd_v = "$&supply"
echo vco_supply $vdd_v
let value = 0.15
set v_low = "$&value"
let value = $vdd_v - 0.15
set v_high = "$&value"
let value = $vdd_v/2
set v_mid = "$&value"

set period = 1.5e-10
set best_band = -1
set best_distance = 1
set best_vctrl = 0
set best_kvco = 1e9
set previous_vctrl = 0
set previous_f = 0
set f_low = 0

set sweep_runs = 128
set refine_runs = 3
let value = $sweep_runs + $refine_runs
set all_runs = "$&value"

* run -1 only finds the first period
set run = -1
while $run < $all_runs

  * band and vctrl of this run
  if $run < 0
    set band = 0
    set vctrl = $v_high
  end
  if $run >= 0 and $run < $sweep_runs
    let value = floor($run/2)
    set band = "$&value"
    let value = $run - 2*floor($run/2)
    set end_index = "$&value"
    set vctrl = $v_low
    if $end_index = 1
      set vctrl = $v_high
    end
  end
  if $run = $sweep_runs
    if $best_band < 0
      echo Error: no band holds 8.0 GHz inside the vctrl window
      quit 1
    end
    set period = 1.25e-10
  end
  if $run >= $sweep_runs
    set band = $best_band
    set vctrl = $best_vctrl
  end

  * band bits and vctrl
  * reset drops the last solution, so no run depends on the one before it
  reset
  save out_clk vvco#branch vbuf#branch
  let k = 0
  while k < 6
    let bit = floor($band/2^k) - 2*floor($band/2^(k+1))
    let level = bit*$vdd_v
    alter vband$&k dc = $&level
    let k = k + 1
  end
  alter vctl dc = $vctrl

  * transient
  let value = $period/50
  set step = "$&value"
  let value = $period*16
  set stop = "$&value"
  tran $step $stop 0 $step
  let reached = time[length(time)-1]
  if reached < $stop*0.999
    echo Error: transient stopped at $&reached s of $stop s
    quit 1
  end

  wrdata vco_wave_$run v(out_clk) i(vvco) i(vbuf)

  * period over ten cycles, to size the next run
  meas tran t_start when v(out_clk)=$v_mid rise=3
  meas tran t_end when v(out_clk)=$v_mid rise=13
  let value = (t_end - t_start)/10
  set period = "$&value"
  let value = 1/$period
  set f = "$&value"
  destroy all

  * record and track the band nearest vdd/2 at 8.0 GHz
  if $run >= 0 and $run < $sweep_runs
    echo vco_sweep $run $band $vctrl $stop
    if $end_index = 0
      set f_low = $f
    end
    if $end_index = 1
      let kvco = ($f - $f_low)/($v_high - $v_low)
      let crossing = $v_low + (8e9 - $f_low)/kvco
      let distance = abs(crossing - $v_mid)
      if $f_low <= 8e9 and $f >= 8e9 and distance < $best_distance
        set best_band = $band
        set best_vctrl = "$&crossing"
        set best_distance = "$&distance"
        set best_kvco = "$&kvco"
      end
    end
  end

  * secant steps towards 8.0 GHz, held inside the window
  if $run >= $sweep_runs
    echo vco_refine $run $band $vctrl $stop
    let value = abs($vctrl - $previous_vctrl)
    if $run > $sweep_runs and value > 1e-4
      let value = ($f - $previous_f)/($vctrl - $previous_vctrl)
      set best_kvco = "$&value"
    end
    set previous_f = $f
    set previous_vctrl = $vctrl
    let value = $vctrl + (8e9 - $f)/$best_kvco
    if value > $v_high
      let value = $v_high
    end
    if value < $v_low
      let value = $v_low
    end
    set best_vctrl = "$&value"
  end

  let value = $run + 1
  set run = "$&value"
end
echo vco_done
.endc
.end
