divider bench, every count from 19 to 26 at three VCO rates
* ----------------------------------------------------------------------------
* divider.sp   Whole divider count sweep with DTC codes
* ----------------------------------------------------------------------------

.param f1=6.25e9 f2=8.0e9 ffast=8.0e9 tedge=20p
.param first=720 window=640
.param t1={first/f1} t2={t1 + window/f2}
.csparam supply={vdd} rspread={rfac} cspread={cfac}
.csparam rate1={f1} rate2={f2} first_periods={first} window_periods={window}
.option method=trap

* ============================================================================
* Supply and VCO stand-in
* ============================================================================
* Three pulse trains in series give 6.25 GHz, 8.0 GHz and the fastest
* search band one after the other, each ending on a whole period. A kit
* inverter gives the buffer input a ring-like edge behind 200 ohm.
Vdd    vdd   0     {vdd}
Vsrc1  src   mid1  pulse(0 {vdd} 0    {tedge} {tedge} {0.5/f1-tedge}    {1/f1}    {first})
Vsrc2  mid1  mid2  pulse(0 {vdd} {t1} {tedge} {tedge} {0.5/f2-tedge}    {1/f2}    {window})
Vsrc3  mid2  0     pulse(0 {vdd} {t2} {tedge} {tedge} {0.5/ffast-tedge} {1/ffast} {window})
Rsrc   src   drive {200*rfac}
Xring  0 vdd drive ring  INVx1_ASAP7_75t_R
Cring  ring  0     {1f*cfac}

* ============================================================================
* Divider and its loads
* ============================================================================
Xbuf   ring clk_div clk_rt clk_oc vdd 0  vcobuf
Xpre   clk_div mc pre_out vdd 0  prescaler
Xpcnt  pre_out p0 p1 p2 p3 div vdd 0  pcounter
Xscnt  pre_out div s0 s1 mc vdd 0  scounter
Xrt    div clk_rt div_clk vdd 0  retime
Xdtc   div_clk c0 c1 c2 c3 c4 c5 c6 fb vdd 0  dtc

* The ref inputs stay low, so each fb edge meets a PFD and a sampler as in
* lock. The sampler trim sits at mid code, and a kit inverter is the clock
* pin of the logic on div_clk.
Xpfd   0 fb up upb dn dnb vdd 0  pfd
Xbbpd  0 fb 0 0 0 0 0 vdd early vdd 0  bbpd
Xlogck 0 vdd div_clk div_clkb  INVx1_ASAP7_75t_R
Coc    clk_oc 0    {3f*cfac}

Cwring  ring     0  {cwire}
Cwdiv   clk_div  0  {cwire}
Cwrt    clk_rt   0  {cwire}
Cwoc    clk_oc   0  {cwire}
Cwmc    mc       0  {cwire}
Cwpre   pre_out  0  {cwire}
Cwdv    div      0  {cwire}
Cwdc    div_clk  0  {cwire}
Cwdcb   div_clkb 0  {cwire}
Cwfb    fb       0  {cwire}
Cwup    up       0  {cwire}
Cwupb   upb      0  {cwire}
Cwdn    dn       0  {cwire}
Cwdnb   dnb      0  {cwire}
Cwearly early    0  {cwire}

* ============================================================================
* Ratio and code words
* ============================================================================
* The sequencer runs in Icarus and writes P, S and the code on the falling
* edge of div_clk, as the logic does, through the 1 kOhm of the logic's
* drivers. Its 10 ps output delay stands in for the clock to Q of the
* logic's flops. A longer one gives both races of the words (the counter
* reload and the DTC edge in flight) more room.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p)
.model sequencer d_cosim simulation="ivlng" delay=10p sim_args=["divider_seq.vvp"]
Adiv   [div_clk] [d_div] to_logic
Aseq   [d_div] [d_p3 d_p2 d_p1 d_p0 d_s1 d_s0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] sequencer
Aout   [d_p3 d_p2 d_p1 d_p0 d_s1 d_s0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+      [a_p3 a_p2 a_p1 a_p0 a_s1 a_s0 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0] from_logic

Rp0    a_p0  p0    {1k*rfac}
Rp1    a_p1  p1    {1k*rfac}
Rp2    a_p2  p2    {1k*rfac}
Rp3    a_p3  p3    {1k*rfac}
Rs0    a_s0  s0    {1k*rfac}
Rs1    a_s1  s1    {1k*rfac}
Rc0    a_c0  c0    {1k*rfac}
Rc1    a_c1  c1    {1k*rfac}
Rc2    a_c2  c2    {1k*rfac}
Rc3    a_c3  c3    {1k*rfac}
Rc4    a_c4  c4    {1k*rfac}
Rc5    a_c5  c5    {1k*rfac}
Rc6    a_c6  c6    {1k*rfac}
Cwp0   p0    0     {cwire}
Cwp1   p1    0     {cwire}
Cwp2   p2    0     {cwire}
Cwp3   p3    0     {cwire}
Cws0   s0    0     {cwire}
Cws1   s1    0     {cwire}
Cwc0   c0    0     {cwire}
Cwc1   c1    0     {cwire}
Cwc2   c2    0     {cwire}
Cwc3   c3    0     {cwire}
Cwc4   c4    0     {cwire}
Cwc5   c5    0     {cwire}
Cwc6   c6    0     {cwire}

* ============================================================================
* Run
* ============================================================================
* The run starts from uic because the dynamic TSPC nodes have no operating
* point. The first window holds two start-up intervals and at least 27 more,
* and each later one at least 28, so every window sees all 26 steps of the
* sequencer's cycle. The fastest rate is that of the fastest band that band
* search visits at this corner, read from the model's corner file, and the
* codes reach the largest that the logic writes there (G0 in search, about a
* VCO period over the LSB in lock, with a tenth to spare). The whole
* sweep is one transient because the sequencer's Icarus run cannot be
* restarted after a reset. The largest step is a fiftieth of the fastest
* period.
.control
set wr_singlescale wr_vecnames
shell rm -f divider_seq.vvp fastest.cir divider_windows.txt divider.dat
shell OPENBLAS_NUM_THREADS=1 $ROOT/build/venv/bin/python $ROOT/benches/divider_search.py --vdd $&supply --rfac $&rspread --cfac $&cspread --out fastest.cir
* source loads the file as a second, empty circuit and selects it, and
* setcirc 2 selects the bench again
source fastest.cir
setcirc 2
echo "code_top = $&code_top"
shell iverilog -g2012 -Pdivider_seq.CODE_TOP=$&code_top -o divider_seq.vvp $ROOT/benches/divider_seq.sv
let fastest_ghz = fastest / 1e9
echo "fastest_ghz = $&fastest_ghz"
echo "fastest_band = $&fastest_band"

alterparam ffast=$&fastest
reset
let start2 = first_periods / rate1
let start3 = start2 + window_periods / rate2
let tstop = start3 + window_periods / fastest
let top = max(fastest, rate2)
let tmax = 0.02 / top
echo "name start stop rate" > divider_windows.txt
echo "6g25 0 $&start2 $&rate1" >> divider_windows.txt
echo "8g0 $&start2 $&start3 $&rate2" >> divider_windows.txt
echo "fast $&start3 $&tstop $&fastest" >> divider_windows.txt

save v(clk_rt) v(div) v(div_clk) v(fb) v(p0) v(p1) v(p2) v(p3) v(s0) v(s1) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
tran $&tmax $&tstop 0 $&tmax uic
wrdata divider.dat v(clk_rt) v(div) v(div_clk) v(fb) v(p0) v(p1) v(p2) v(p3) v(s0) v(s1) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
.endc

.end
