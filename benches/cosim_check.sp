Doura loop_ctrl co-simulation check
* ----------------------------------------------------------------------------
* cosim_check.sp   d_cosim wrapper check at ratio 25.6
* ----------------------------------------------------------------------------

* Run from the project root, where build/rtl/loop_ctrl.vvp is compiled below.

.param vdd=0.7

* ----------------------------------------------------------------------------
* Clocks and static inputs
* ----------------------------------------------------------------------------

* div_clk falls 1.6 ns after its rise, ahead of the next rise as in the loop
vref   ref_clk   0  pulse(0 {vdd} 0.8n 20p 20p 1.58n 3.2n)
vdiv   div_clk   0  pulse(0 {vdd} 2.0n 20p 20p 1.58n 3.2n)
vrst   rst_n     0  pulse(0 {vdd} 5n   20p 20p 1    2)
* early alternates, placed between the div_clk edges, so centring converges
vearly early     0  pulse(0 {vdd} 2.4n 20p 20p 3.18n 6.4n)
vdccq  dcc_q     0  0
vlow   vwin_low  0  0
vhigh  vwin_high 0  0

* ----------------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------------

ain [ref_clk div_clk rst_n early dcc_q vwin_low vwin_high]
+ [d_ref d_div d_rst d_early d_dccq d_low d_high] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

actrl [d_ref d_div d_rst d_early d_dccq d_low d_high]
+ [band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 s1 s0
+  c6 c5 c4 c3 c2 c1 c0 icp3 icp2 icp1 icp0 t5 t4 t3 t2 t1 t0
+  trim5 trim4 trim3 trim2 trim1 trim0 o4 o3 o2 o1 o0 hold1 hold0
+  dcc_az dcc_clk locked lol cal_fail search_fail slow_hold] loop_logic
.model loop_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/rtl/loop_ctrl.vvp" "+nint=25" "+k=3" "+m=5" "+band=37"
+ "+icp=3" "+g=19456" "+bbtrim=32"]

aout [band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 s1 s0
+  c6 c5 c4 c3 c2 c1 c0 hold1 hold0 locked lol slow_hold]
+ [a_band5 a_band4 a_band3 a_band2 a_band1 a_band0 a_p3 a_p2 a_p1 a_p0 a_s1 a_s0
+  a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_hold1 a_hold0 a_locked a_lol a_slow] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p

.option method=trap

* ----------------------------------------------------------------------------
* Run and print
* ----------------------------------------------------------------------------

.control
shell rm -f build/rtl/loop_ctrl.vvp
shell mkdir -p build/rtl
shell iverilog -g2012 -o build/rtl/loop_ctrl.vvp benches/loop_ctrl.sv rtl/doura_ctrl.sv rtl/doura_dcc.sv

tran 10p 320n

* Words from bridge outputs
let half   = 0.35
let p_word = 8*(v(a_p3) gt half) + 4*(v(a_p2) gt half) + 2*(v(a_p1) gt half) + (v(a_p0) gt half)
let s_word = 2*(v(a_s1) gt half) + (v(a_s0) gt half)
let c_word = 64*(v(a_c6) gt half) + 32*(v(a_c5) gt half) + 16*(v(a_c4) gt half) + 8*(v(a_c3) gt half) + 4*(v(a_c2) gt half) + 2*(v(a_c1) gt half) + (v(a_c0) gt half)
let b_word = 32*(v(a_band5) gt half) + 16*(v(a_band4) gt half) + 8*(v(a_band3) gt half) + 4*(v(a_band2) gt half) + 2*(v(a_band1) gt half) + (v(a_band0) gt half)
let h_word = 2*(v(a_hold1) gt half) + (v(a_hold0) gt half)

* Words just before each div_clk rise
let edge = 0
while edge < 15
  let at = 1.9e-9 + 3.2e-9 * (60 + edge)
  meas tran p_now find p_word at=$&at
  meas tran s_now find s_word at=$&at
  meas tran c_now find c_word at=$&at
  let n_now = 3 * p_now + s_now
  echo "n_$&edge = $&n_now"
  echo "p_$&edge = $&p_now"
  echo "s_$&edge = $&s_now"
  echo "code_$&edge = $&c_now"
  let edge = edge + 1
end

* Static words and status at the end
meas tran band_end   find b_word     at=319n
meas tran hold_end   find h_word     at=319n
meas tran locked_end find v(a_locked) at=319n
meas tran lol_end    find v(a_lol)    at=319n
meas tran slow_end   find v(a_slow)   at=319n
let locked_bit = locked_end gt half
let lol_bit    = lol_end gt half
let slow_bit   = slow_end gt half
let end_ns     = time[length(time) - 1] * 1e9
echo "band = $&band_end"
echo "hold = $&hold_end"
echo "locked = $&locked_bit"
echo "lol = $&lol_bit"
echo "slow_hold = $&slow_bit"
echo "end_ns = $&end_ns"
.endc

.end
