duty bench: ring-shaped clock, vcobuf, outbuf, dccdet and dcccmp with the DCC logic in d_cosim
* ----------------------------------------------------------------------------
* duty.sp   Closed duty correction of an 8 GHz ring-shaped clock
* ----------------------------------------------------------------------------

* Run through signoff, which fills in $ROOT. The logic is compiled into the
* run folder before the transient, because d_cosim loads it at the first
* time point.

* ---------------------------------------------------------------- defaults
* signoff appends the corner's own values
.param vdd=0.7 rfac=1 cfac=1 cwire=0.15f

* ---------------------------------------------------------------- timing
* The ring's band search ends by 24 ns and its phase is measured up to 28 ns.
* The chain's clock starts at 29 ns. The logic leaves reset at 30 ns and trim
* sits at its mid code until start at 40 ns. Eleven decisions of 32
* reference cycles follow, and the run ends 17 ns after the last one.
.param t_rst=30n t_start=40n

* ---------------------------------------------------------------- supplies
Vdd   vdd   0 {vdd}
Vss   vss   0 0

* ---------------------------------------------------------------- ring
* The ring runs only until 28 ns, loaded by its own copy of vcobuf. Bands are
* set by the search in the control block and vctrl sits at vmid. Its phase
* at vcobuf's input sets the duty and edges of the chain's clock. Driving the
* chain from the ring for the whole run cost 17 to 19 CPU minutes a point.
* vfix sits at the slow path's preset, from a copy of its preset cell's feed
* and diode without the hold switches. The whole cell stopped the ff run at
* 0 C with "timestep too small" on its inverter.
Vctl  vctrl 0 {vdd/2}
Npf   feed 0    vdd vdd pmos_lvt l=40n nfin=4    ; as slow_preset
Rrep  feed vfix {11k*rfac}
Nrep  vfix vfix vss vss nmos_lvt l=40n nfin=10   ; as slow_preset
Ven   en_src 0 {vdd}
Ren   en_src en {1k*rfac}
Vb0   b0_src 0 0
Vb1   b1_src 0 0
Vb2   b2_src 0 0
Vb3   b3_src 0 0
Vb4   b4_src 0 0
Vb5   b5_src 0 0
Rb0   b0_src band0 {2k*rfac}
Rb1   b1_src band1 {2k*rfac}
Rb2   b2_src band2 {2k*rfac}
Rb3   b3_src band3 {2k*rfac}
Rb4   b4_src band4 {2k*rfac}
Rb5   b5_src band5 {2k*rfac}
xvco  vctrl vfix band0 band1 band2 band3 band4 band5 en p0 p1 p2 vdd vss vco
xbufr p0 rdiv rrt roc vdd vss vcobuf
Crdiv rdiv vss 2f
Crrt  rrt  vss 2f
Croc  roc  vss 2f

* ---------------------------------------------------------------- clock
* Two 8.0 GHz pulse sources in series, shaped in the control block after the
* ring's measurement. The 200 ohm stands for the ring's drive. The clock runs
* through the auto-zero. With clock_in_az = 0 the first source stops at 44 ns
* and the second starts at t_on, but at tt 25 C that moved the auto-zero
* result from dcc_os 16 to 14, most likely because the static output pulls avg
* off ref through the switch. That setting is kept for hand runs only.
Vcka  clk_src clk_mid pulse(0 0 29n 20p 20p 40p 125p 120)
Vckb  clk_mid 0       pulse(0 0 548.8n 20p 20p 40p 125p)
Rsrc  clk_src clk_in  {200*rfac}

* ---------------------------------------------------------------- chain
xbuf  clk_in clk_div clk_rt clk_oc vdd vss vcobuf
xout  clk_oc trim0 trim1 trim2 trim3 trim4 trim5 clk_out vdd vss outbuf
Cload clk_out vss {100f*cfac}
xdet  clk_out az avg ref vdd vss dccdet
xcmp  dcc_clk avg ref o0 o1 o2 o3 o4 q vdd vss dcccmp
Cq    q vss 1f

* Prescaler and retimer clock loads. Inverters with open outputs stopped trap
* integration at ff, so plain gate capacitance stands in.
Cdiv  clk_div vss 2f
Crt   clk_rt  vss 2f

* ---------------------------------------------------------------- logic
Vref  ref_clk 0 pulse(0 {vdd} 1.6n 20p 20p 1.58n 3.2n)
Vrst  rst_n   0 pwl(0 0 {t_rst} 0 {t_rst+20p} {vdd})
Vgo   start   0 pwl(0 0 {t_start} 0 {t_start+20p} {vdd})

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
.model dcc_logic d_cosim simulation="ivlng" delay=10p sim_args=["doura_dcc.vvp"]

ain   [ref_clk rst_n start q] [d_ref d_rst d_start d_q] to_logic
adcc  [d_ref d_rst d_start d_q]
+     [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_o4 d_o3 d_o2 d_o1 d_o0 d_az d_ck d_done] dcc_logic
aout  [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_o4 d_o3 d_o2 d_o1 d_o0 d_az d_ck d_done]
+     [a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_o4 a_o3 a_o2 a_o1 a_o0 a_az a_ck done] from_logic

* Logic drivers of 1k into each control line
Rt0   a_t0 trim0   {1k*rfac}
Rt1   a_t1 trim1   {1k*rfac}
Rt2   a_t2 trim2   {1k*rfac}
Rt3   a_t3 trim3   {1k*rfac}
Rt4   a_t4 trim4   {1k*rfac}
Rt5   a_t5 trim5   {1k*rfac}
Ro0   a_o0 o0      {1k*rfac}
Ro1   a_o1 o1      {1k*rfac}
Ro2   a_o2 o2      {1k*rfac}
Ro3   a_o3 o3      {1k*rfac}
Ro4   a_o4 o4      {1k*rfac}
Raz   a_az az      {1k*rfac}
Rck   a_ck dcc_clk {1k*rfac}
Rdone done 0 100k

* ---------------------------------------------------------------- wire loads
* The comparator clock carries 2 fF so that its 1k driver does not form a
* stiff node.
Cwp0   p0      vss {cwire}
Cwp1   p1      vss {cwire}
Cwp2   p2      vss {cwire}
Cwin   clk_in  vss {cwire}
Cwen   en      vss {cwire}
Cwfix  vfix    vss {cwire}
Cwb0   band0   vss {cwire}
Cwb1   band1   vss {cwire}
Cwb2   band2   vss {cwire}
Cwb3   band3   vss {cwire}
Cwb4   band4   vss {cwire}
Cwb5   band5   vss {cwire}
Cwoc   clk_oc  vss {cwire}
Cwavg  avg     vss {cwire}
Cwref  ref     vss {cwire}
Cwt0   trim0   vss {cwire}
Cwt1   trim1   vss {cwire}
Cwt2   trim2   vss {cwire}
Cwt3   trim3   vss {cwire}
Cwt4   trim4   vss {cwire}
Cwt5   trim5   vss {cwire}
Cwo0   o0      vss {cwire}
Cwo1   o1      vss {cwire}
Cwo2   o2      vss {cwire}
Cwo3   o3      vss {cwire}
Cwo4   o4      vss {cwire}
Cwaz   az      vss {cwire}
Cwck   dcc_clk vss 2f

* ---------------------------------------------------------------- start
* The operating point holds the ring's phases apart, so that it starts at
* once, and sets vfix, whose 10 ns settling would otherwise spoil the band
* search.
.ic v(p0)={vdd/2-0.05} v(p1)={vdd/2} v(p2)={vdd/2+0.05}

.option method=trap xtrtol=7

.control
shell rm -f doura_dcc.vvp
shell iverilog -g2012 -o doura_dcc.vvp $ROOT/rtl/doura_dcc.sv
save p0 clk_in clk_out q done a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_o4 a_o3 a_o2 a_o1 a_o0 a_az a_ck
let vsup = @vdd[dc]
* 4 ps is the largest step at which the ring ran. 5 to 8 ps stopped with
* "timestep too small", and gear at 4 ps slowed the ring by 0.3 % and moved
* the duty by 0.7 %, where trap at 4 ps reads within 0.05 % of 1 ps.
let t_stop = 1190n
let t_step = 4p
let half = vsup/2
let failed = 0
let ring_only = 0
let clock_in_az = 1
let t_ring = 28n
let t_on = 548.8n

* ---------------------------------------------------------------- band search
* Binary search for the slowest band still at or above 8.0 GHz, then the
* nearer of it and the next band. A step is 3 ns, the last 1.5 ns of which
* are measured, because a bank bit settles in about 1.5 ns. Two periods fit
* in that time down to 1.4 GHz, below the slowest band at ss.
let window = 3n
let tnext = 2n
stop when time = $&tnext
let k = 0
while k < 7
  let tnext = tnext + window
  stop when time = $&tnext
  let k = k + 1
end
stop when time = $&t_ring

tran 0.5p $&t_stop 0 $&t_step

let code = 0
let f_code = 0
let f_next = 0
let bit = 5
let pass = 0
while pass < 7
  if pass < 6
    let trial = code + 2^bit
  else
    let trial = code + 1
  end
  let k = 0
  while k < 6
    let level = vsup*(floor(trial/2^k) - 2*floor(trial/2^(k+1)))
    alter vb$&k dc = $&level
    let k = k + 1
  end
  resume

  let td = 2n + window*pass + 1.5n
  let tp1 = -1
  let tp3 = -1
  meas tran tp1 when v(p0)=$&half rise=1 td=$&td
  meas tran tp3 when v(p0)=$&half rise=3 td=$&td
  if tp1 < td
    let failed = 1
  end
  if tp3 <= tp1
    let failed = 1
  end
  let f_trial = 2/(tp3 - tp1)
  if pass < 6
    if f_trial >= 8e9
      let code = trial
      let f_code = f_trial
    end
    let bit = bit - 1
  else
    let f_next = f_trial
  end
  let pass = pass + 1
end

let band = code
let f_ring = f_code
if abs(f_next - 8e9) < abs(f_code - 8e9)
  let band = code + 1
  let f_ring = f_next
end
let k = 0
while k < 6
  let level = vsup*(floor(band/2^k) - 2*floor(band/2^(k+1)))
  alter vb$&k dc = $&level
  let k = k + 1
end
resume

* ---------------------------------------------------------------- ring phase
* Duty and 20-80 % edges over eight cycles from 24.5 ns
let td = 24.5n
let lo = 0.2*vsup
let hi = 0.8*vsup
let high_sum = 0
let rise_sum = 0
let fall_sum = 0
let t_first = -1
let t_last = -1
meas tran t_first when v(p0)=$&half rise=1 td=$&td
meas tran t_last when v(p0)=$&half rise=9 td=$&td
if t_first < td
  let failed = 1
end
if t_last <= t_first
  let failed = 1
end
let k = 1
while k < 9
  let t_up = -1
  let t_down = -1
  let t_rise = -1
  let t_fall = -1
  meas tran t_up when v(p0)=$&half rise=$&k td=$&td
  meas tran t_down when v(p0)=$&half fall=$&k td=$&t_first
  meas tran t_rise trig v(p0) val=$&lo rise=$&k td=$&td targ v(p0) val=$&hi rise=$&k td=$&td
  meas tran t_fall trig v(p0) val=$&hi fall=$&k td=$&t_first targ v(p0) val=$&lo fall=$&k td=$&t_first
  if t_down <= t_up
    let failed = 1
  end
  let high_sum = high_sum + t_down - t_up
  let rise_sum = rise_sum + t_rise
  let fall_sum = fall_sum + t_fall
  let k = k + 1
end
if failed
  echo Error: the ring's phase could not be measured
  quit 1
end
let ring_period = (t_last - t_first)/8
let ring_duty = high_sum/8/ring_period
let ring_rise = rise_sum/8
let ring_fall = fall_sum/8
let ring_duty_pct = 100*ring_duty
let ring_rise_ps = ring_rise*1e12
let ring_fall_ps = ring_fall*1e12
print ring_duty_pct ring_rise_ps ring_fall_ps
if ring_only
  let ring_ghz = f_ring/1e9
  print band ring_ghz
  quit 0
end

* ---------------------------------------------------------------- clock shape
* The pulse's edges run 0 to 100 %, so they are the 20-80 % times over 0.6.
* Its width puts the vdd/2 crossings at the ring's duty.
let per = 125p
let edge_r = ring_rise/0.6
let edge_f = ring_fall/0.6
let width = ring_duty*per - (edge_r + edge_f)/2
if width < 5p
  echo Error: the ring's phase gives no pulse width at 8.0 GHz
  quit 1
end
if clock_in_az
  alter @vcka[pulse] = [ 0 $&vsup 29n $&edge_r $&edge_f $&width $&per ]
  alter @vckb[pulse] = [ 0 0 $&t_on $&edge_r $&edge_f $&width $&per ]
else
  alter @vcka[pulse] = [ 0 $&vsup 29n $&edge_r $&edge_f $&width $&per 120 ]
  alter @vckb[pulse] = [ 0 $&vsup $&t_on $&edge_r $&edge_f $&width $&per ]
end
alter ven dc = 0
resume

* ---------------------------------------------------------------- checks
let tend = time[length(time) - 1]
if tend < t_stop*0.9999
  echo Error: the run stopped at $&tend s
  quit 1
end
if failed
  echo Error: the band search found no ring edges
  quit 1
end

* The clock must stop only after the last auto-zero strobe and run again well
* before dcc_az falls. Off before that strobe, it would change what the
* auto-zero sees.
let az_rise = -1
let az_fall = -1
let strobe5 = -1
meas tran az_rise when v(a_az)=$&half rise=1
meas tran az_fall when v(a_az)=$&half fall=1
meas tran strobe5 when v(a_ck)=$&half rise=5
if clock_in_az = 0
  if strobe5 < 44n or strobe5 > t_on or t_on > az_fall - 5n
    echo Error: the clock restart at $&t_on s lies outside the last auto-zero slot
    quit 1
  end
end

* Clock at vcobuf's input against the ring's phase, 32 to 40 ns
let clk_rise = -1
let clk_fall = -1
meas tran clk_rise trig v(clk_in) val=$&lo rise=1 td=32n targ v(clk_in) val=$&hi rise=1 td=32n
meas tran clk_fall trig v(clk_in) val=$&hi fall=1 td=32n targ v(clk_in) val=$&lo fall=1 td=32n
let clk_rise_ps = clk_rise*1e12
let clk_fall_ps = clk_fall*1e12
print clk_rise_ps clk_fall_ps
let trim_word = 32*(v(a_t5) gt half) + 16*(v(a_t4) gt half) + 8*(v(a_t3) gt half) + 4*(v(a_t2) gt half) + 2*(v(a_t1) gt half) + (v(a_t0) gt half)
let os_word = 16*(v(a_o4) gt half) + 8*(v(a_o3) gt half) + 4*(v(a_o2) gt half) + 2*(v(a_o1) gt half) + (v(a_o0) gt half)
let az_bit = v(a_az) gt half
let done_bit = v(done) gt half
set wr_singlescale
set wr_vecnames
wrdata duty_wave.txt v(clk_out) trim_word os_word az_bit done_bit
let ring_ghz = f_ring/1e9
print band ring_ghz
.endc
.end
