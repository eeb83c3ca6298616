divider check, prescaler, counters and retimer from a driven 8 GHz clock
* ----------------------------------------------------------------------------
* divider.sp   Whole-divider count check at 8.0 GHz
* ----------------------------------------------------------------------------

.param fvco=8.0e9 tedge=20p
.param stepping=0 hold26=0
.option method=trap

* ============================================================================
* Supply and VCO stand-in
* ============================================================================
Vdd    vdd   0     {vdd}
Vsrc   src   0     pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
Rsrc   src   drive {200*rfac}
Xring  0 vdd drive ring  INVx1_ASAP7_75t_R
Cring  ring  0     {1f*cfac}

* ============================================================================
* Divider
* ============================================================================
Xbuf   ring clk_div clk_rt clk_oc vdd 0  vcobuf
Xpre   clk_div mc pre_out vdd 0  prescaler
Xpcnt  pre_out p0 p1 p2 p3 div vdd 0  pcounter
Xscnt  pre_out div s0 s1 mc vdd 0  scounter
Xrt    div clk_rt div_clk vdd 0  retime

* loads of the next stages
Xdtc   div_clk 0 0 0 0 0 0 0 fb vdd 0  dtc
Cfb    fb     0    {2f*cfac}
Coc    clk_oc 0    {3f*cfac}

* ============================================================================
* Ratio words
* ============================================================================
* N = 25 + k with P = 8, so s0 = !k and s1 = k. The kit flip-flop writes k on
* the falling edge of div_clk, as the logic does, and toggles it every
* division when stepping is set. hold26 holds k = 1 (N = 26).
Vstep  step_en 0   {stepping*vdd}
Vhold  hold_en 0   {hold26*vdd}
Xwinv  0 vdd div_clk div_clkb  INVx1_ASAP7_75t_R
Xtog   0 vdd div_clkb toggle toggle  DFFHQNx1_ASAP7_75t_R
Xsel   0 vdd toggle step_en hold_en k  AO21x1_ASAP7_75t_R
Xs0    0 vdd k s0  INVx1_ASAP7_75t_R
Xs1    0 vdd s0 s1  INVx1_ASAP7_75t_R
Vp0    p0    0     0
Vp1    p1    0     0
Vp2    p2    0     0
Vp3    p3    0     {vdd}

* ============================================================================
* Runs and counts
* ============================================================================
* Every run starts from uic because the dynamic TSPC nodes have no operating
* point. The clock is ideal, so an interval between two div edges is a whole
* number of VCO periods, and the count is the interval times fvco. The
* expected N of an interval is 25 + k read at its first edge, because P and S
* are loaded on the count that ends that div pulse.
.control
set wr_singlescale wr_vecnames
let fclock = 8.0e9
let tstop = 40e-9
let skip = 2
let checked = 8

foreach run 1 2 3
  if $run = 1
    set name = 25
    alterparam stepping=0
    alterparam hold26=0
  end
  if $run = 2
    set name = 26
    alterparam stepping=0
    alterparam hold26=1
  end
  if $run = 3
    set name = step
    alterparam stepping=1
    alterparam hold26=0
  end
  reset
  tran 2p 40n uic

  let tend = time[length(time) - 1]
  let half = 0.5 * v(vdd)[length(time) - 1]
  if tend < tstop * 0.999999
    echo "Error: run $name ended at $&tend s"
  else
    let missed = 0
    let missed_rt = 0
    let lowest = 100
    let highest = 0
    let setup_min = 1
    let hold_min = 1
    let edge = skip + 1
    while edge <= skip + checked

      * counts between div edges and between div_clk edges
      * A failed meas keeps its old value, so each result is cleared first and
      * a failure shows as a miss.
      let ta = 0
      let tb = 0
      let ra = 0
      let rb = 0
      let kval = -1
      let lead = 1
      let next = edge + 1
      meas tran ta when v(div)=$&half rise=$&edge
      meas tran tb when v(div)=$&half rise=$&next
      meas tran ra when v(div_clk)=$&half rise=1 td=$&ta
      meas tran rb when v(div_clk)=$&half rise=1 td=$&tb
      meas tran kval find v(k) at=$&ta
      let expected = (25 + (kval gt half)) * (kval ge 0)
      let count = floor((tb - ta) * fclock + 0.5)
      let count_rt = floor((rb - ra) * fclock + 0.5)
      if count <> expected
        let missed = missed + 1
      end
      if count_rt <> expected
        let missed_rt = missed_rt + 1
      end
      if count < lowest
        let lowest = count
      end
      if count > highest
        let highest = count
      end
      echo "interval $&edge: expected $&expected, div $&count, div_clk $&count_rt"

      * room between each div edge and the clk_rt edges around it
      meas tran lead trig v(div) val=$&half rise=$&edge targ v(clk_rt) val=$&half rise=1 td=$&ta
      let tf = 0
      let lead_fall = 1
      meas tran tf when v(div)=$&half fall=1 td=$&ta
      meas tran lead_fall trig v(div) val=$&half fall=1 td=$&ta targ v(clk_rt) val=$&half rise=1 td=$&tf
      let lead_min = min(lead, lead_fall)
      let lead_max = max(lead, lead_fall)
      if lead_min < setup_min
        let setup_min = lead_min
      end
      if 1 / fclock - lead_max < hold_min
        let hold_min = 1 / fclock - lead_max
      end
      let edge = edge + 1
    end

    let setup_ps = setup_min * 1e12
    let hold_ps = hold_min * 1e12
    echo "count_min_$name = $&lowest"
    echo "count_max_$name = $&highest"
    echo "misses_$name = $&missed"
    echo "misses_rt_$name = $&missed_rt"
    echo "setup_room_ps_$name = $&setup_ps"
    echo "hold_room_ps_$name = $&hold_ps"
  end
end
.endc

.end
