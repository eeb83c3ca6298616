retimer setup and hold from clock-to-Q push-out
* ----------------------------------------------------------------------------
* divider_flop.sp   Retimer flop setup and hold times
* ----------------------------------------------------------------------------

.param skew=50p drise=1 tedge=20p
.param tclk1=0.3n tclk2=0.6n
.option method=trap

* ============================================================================
* Clock through the VCO buffer
* ============================================================================
Vdd    vdd    0      {vdd}
Vck    cksrc  0      pulse(0 {vdd} {tclk1} {tedge} {tedge} 130p 300p 2)
Rck    cksrc  drive  {200*rfac}
Xring  0 vdd drive ring  INVx1_ASAP7_75t_R
Cring  ring   0      {1f*cfac}
Xbuf   ring clk_div clk_rt clk_oc vdd 0  vcobuf
Cdiv   clk_div 0     {3f*cfac}
Coc    clk_oc  0     {3f*cfac}

* ============================================================================
* D with a counter-like edge, and the flop into the DTC input stage
* ============================================================================
* D moves once, skew before (setup) or after (hold) the second clock edge at
* the buffer input. drise = 1 makes it rise and 0 makes it fall.
Vd     dsrc   0      pwl(0 {vdd*(1-drise)} {tclk2-skew} {vdd*(1-drise)} {tclk2-skew+tedge} {vdd*drise})
Rd     dsrc   dr     {1k*rfac}
Npd1   db     dr     vdd   vdd   pmos_lvt l=20n nfin=2
Nnd1   db     dr     0     0     nmos_lvt l=20n nfin=2
Npd2   d      db     vdd   vdd   pmos_lvt l=20n nfin=3
Nnd2   d      db     0     0     nmos_lvt l=20n nfin=2
Xrt    d clk_rt q vdd 0  retime
Npin   qb     q      vdd   vdd   pmos_lvt l=20n nfin=2    ; as the DTC input
Nnin   qb     q      0     0     nmos_lvt l=20n nfin=2    ; as the DTC input

Cwring ring   0  {cwire}
Cwdr   dr     0  {cwire}
Cwdb   db     0  {cwire}
Cwd    d      0  {cwire}
Cwq    q      0  {cwire}
Cwqb   qb     0  {cwire}
Cwck   clk_rt 0  {cwire}

* ============================================================================
* Sweeps
* ============================================================================
* Each run starts from uic with D at its old level, so the first clock edge
* stores it and the second one meets the move. skew is the time from D's
* crossing to the clock's crossing at the flop (positive: D first). Setup
* is the least skew whose clock-to-Q delay stays within 10 % of that at a
* long skew. Hold is the least time from the clock to D's move that leaves
* Q at its old level, so it is taken as the most negative passing skew,
* with its sign turned.
.control
* Each transient makes a new plot and hides the vectors of the last one, so
* results that outlive a run are kept in variables.
set worst_setup = -1
set worst_hold = -1
foreach edge 1 0
  alterparam drise=$edge

  * clock-to-Q with D far ahead
  alterparam skew=150p
  reset
  tran 1p 0.88n 0 1p uic
  let half = 0.5 * v(vdd)[length(time) - 1]
  meas tran tck when v(clk_rt)=$&half rise=1 td=0.5n
  if $edge = 1
    meas tran tq when v(q)=$&half rise=1 td=$&tck
  else
    meas tran tq when v(q)=$&half fall=1 td=$&tck
  end
  let nominal = tq - tck
  set nominal = $&nominal
  echo "edge $edge: clock to Q $nominal s"

  * setup: skew falls until Q is late or wrong
  set setup = 1
  set failed = 0
  foreach trial 50p 46p 42p 38p 34p 30p 28p 26p 24p 22p 20p 18p 16p 14p 12p 10p 8p 6p 4p 2p 0p -2p -4p -6p -8p -10p
    alterparam skew=$trial
    reset
    tran 1p 0.88n 0 1p uic
    let half = 0.5 * v(vdd)[length(time) - 1]
    let tck = 0
    let td = 0
    let tq = 0
    meas tran tck when v(clk_rt)=$&half rise=1 td=0.5n
    meas tran td when v(d)=$&half cross=1 td=0.3n
    let vq = v(q)[length(time) - 1]
    let moved = (vq gt half) eq $edge
    if moved
      if $edge = 1
        meas tran tq when v(q)=$&half rise=1 td=$&tck
      else
        meas tran tq when v(q)=$&half fall=1 td=$&tck
      end
    end
    let late = (tq - tck) gt (1.1 * $nominal)
    let good = moved and not late and not $failed
    if good
      let room = tck - td
      set setup = $&room
    else
      set failed = 1
    end
  end
  echo "edge $edge: setup $setup s"
  let larger = $setup gt $worst_setup
  if larger
    set worst_setup = $setup
  end

  * hold: D moves after the clock, sooner and sooner, until Q loses its level
  set hold = 1
  set failed = 0
  foreach trial -50p -46p -42p -38p -34p -30p -28p -26p -24p -22p -20p -18p -16p -14p -12p -10p -8p -6p -4p -2p 0p 2p 4p 6p 8p 10p
    alterparam skew=$trial
    reset
    tran 1p 0.88n 0 1p uic
    let half = 0.5 * v(vdd)[length(time) - 1]
    let tck = 0
    let td = 0
    meas tran tck when v(clk_rt)=$&half rise=1 td=0.5n
    meas tran td when v(d)=$&half cross=1 td=0.3n
    let vmax = 0
    let vmin = 1
    meas tran vmax max v(q) from=$&tck to=0.88n
    meas tran vmin min v(q) from=$&tck to=0.88n
    if $edge = 1
      let kept = vmax lt half
    else
      let kept = vmin gt half
    end
    let good = kept and not $failed
    if good
      let room = td - tck
      set hold = $&room
    else
      set failed = 1
    end
  end
  echo "edge $edge: hold $hold s"
  let larger = $hold gt $worst_hold
  if larger
    set worst_hold = $hold
  end
end
let setup_ps = $worst_setup * 1e12
let hold_ps = $worst_hold * 1e12
echo "flop_setup_ps = $&setup_ps"
echo "flop_hold_ps = $&hold_ps"
.endc

.end
