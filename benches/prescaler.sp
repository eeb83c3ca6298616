prescaler bench, divide by 3 and 4 alternating from the VCO buffer
* ----------------------------------------------------------------------------
* prescaler.sp   Alternating-modulus check at three VCO rates
* ----------------------------------------------------------------------------

.param fvco=8.0e9 tedge=20p
.option method=trap

* ============================================================================
* Supply and VCO stand-in
* ============================================================================
* A kit inverter gives the buffer input a ring-like edge behind 200 ohm.
Vdd    vdd   0     {vdd}
Vsrc   src   0     pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
Rsrc   src   drive {200*rfac}
Xring  0 vdd drive ring  INVx1_ASAP7_75t_R
Cring  ring  0     {1f*cfac}

* ============================================================================
* Buffer and prescaler under test
* ============================================================================
Xbuf   ring clk_div clk_rt clk_oc vdd 0  vcobuf
Xdut   clk_div mc out vdd 0  prescaler

* retimer and output buffer loads
Xrt    div_hold clk_rt retimed vdd 0  retime
Vhold  div_hold 0  0
Coc    clk_oc 0    {3f*cfac}

* wire loads, as on the top's nets; drive carries one too, because a
* resistor into a gate alone made a node that stopped trap at ff and 0 C
Cwdrv  drive   0  {cwire}
Cwring ring    0  {cwire}
Cwdiv  clk_div 0  {cwire}
Cwrt   clk_rt  0  {cwire}
Cwoc   clk_oc  0  {cwire}
Cwmc   mc      0  {cwire}
Cwout  out     0  {cwire}

* ============================================================================
* Modulus toggle
* ============================================================================
* The kit flip-flop counts on the falling edge of out, as the swallow counter
* does, so mc flips every output cycle with a counter's delay. The second
* inverter stands in for the other counter's clock input.
Xckinv 0 vdd out outb  INVx1_ASAP7_75t_R
Xload  0 vdd out spare INVx1_ASAP7_75t_R
Xtog   0 vdd outb mc mc  DFFHQNx1_ASAP7_75t_R

* ============================================================================
* Runs
* ============================================================================
* Every run starts from uic because the dynamic TSPC nodes have no operating
* point. Each stop time covers 48 output cycles, of which the first four are
* start-up and are not judged.
.control
set wr_singlescale wr_vecnames
alterparam fvco=6.25e9
reset
tran 2p 26.9n uic
wrdata prescaler_6g25.dat v(clk_div) v(out) v(mc)
alterparam fvco=7.1e9
reset
tran 2p 23.7n uic
wrdata prescaler_7g1.dat v(clk_div) v(out) v(mc)
alterparam fvco=8.0e9
reset
tran 2p 21.0n uic
wrdata prescaler_8g0.dat v(clk_div) v(out) v(mc)
.endc

.end
