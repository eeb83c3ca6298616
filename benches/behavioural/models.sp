* ----------------------------------------------------------------------------
* models.sp   Behavioural stand-ins for the first loop closure
* ----------------------------------------------------------------------------
* Same names and ports as the transistor blocks, so the loop script can swap
* them one at a time. Never part of a sign-off run.

.model beh_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_out dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)

* ----------------------------------------------------------------- oscillator
.subckt vco vctrl band0 band1 band2 band3 band4 band5 en p0 p1 p2 vdd vss
* phase in cycles, scaled by 1e-4; 8.0 GHz at vdd/2 and 1 GHz/V
Bf   vss ph I = 1e-4*(8.0e9 + 1.0e9*(v(vctrl) - {vdd}/2))*(time > 0)*(v(en) > {vdd}/2)
Cph  ph vss 1
Rph  ph vss 1e15
Bp0  p0 vss V = {vdd}/2*(1 + tanh(8*sin(2*pi*1e4*v(ph))))
Bp1  p1 vss V = {vdd}/2*(1 + tanh(8*sin(2*pi*(1e4*v(ph) - 1/3))))
Bp2  p2 vss V = {vdd}/2*(1 + tanh(8*sin(2*pi*(1e4*v(ph) - 2/3))))
.ends vco

.subckt vcobuf in out_div out_rt out_clk vdd vss
Bdiv out_div vss V = v(in)
Brt  out_rt  vss V = v(in)
Bclk out_clk vss V = v(in)
.ends vcobuf

* -------------------------------------------------------------------- divider
.model beh_prescaler d_cosim simulation="./prescaler_model.so" delay=1e-12 irreversible=11
.subckt prescaler clk mc out vdd vss
ain  [mc clk] [dmc dclk] beh_in
adut [dmc dclk] [dout] beh_prescaler
aout [dout] [out] beh_out
.ends prescaler

.model beh_pcounter d_cosim simulation="./pcounter_model.so" delay=1e-12 irreversible=12
.subckt pcounter clk p0 p1 p2 p3 div vdd vss
ain  [p3 p2 p1 p0 clk] [d3 d2 d1 d0 dclk] beh_in
adut [d3 d2 d1 d0 dclk] [ddiv] beh_pcounter
aout [ddiv] [div] beh_out
.ends pcounter

.model beh_scounter d_cosim simulation="./scounter_model.so" delay=1e-12 irreversible=13
.subckt scounter clk div s0 s1 mc vdd vss
ain  [s1 s0 div clk] [d1 d0 ddiv dclk] beh_in
adut [d1 d0 ddiv dclk] [dmc] beh_scounter
aout [dmc] [mc] beh_out
.ends scounter

.model beh_retime d_cosim simulation="./retime_model.so" delay=1e-12 irreversible=14
.subckt retime d clk q vdd vss
ain  [clk d] [dclk dd] beh_in
adut [dclk dd] [dq] beh_retime
aout [dq] [q] beh_out
.ends retime

* ------------------------------------------------------------ edge and phase
.model beh_dtc d_cosim simulation="./dtc_model.so" delay=1e-12 irreversible=15
.subckt dtc in c0 c1 c2 c3 c4 c5 c6 out vdd vss
ain  [c6 c5 c4 c3 c2 c1 c0 in] [d6 d5 d4 d3 d2 d1 d0 din] beh_in
adut [d6 d5 d4 d3 d2 d1 d0 din] [dout] beh_dtc
aout [dout] [out] beh_out
.ends dtc

.model beh_pfd d_cosim simulation="./pfd_model.so" delay=1e-12 irreversible=16
.subckt pfd ref fb up upb dn dnb vdd vss
ain  [fb ref] [dfb dref] beh_in
adut [dfb dref] [ddnb ddn dupb dup] beh_pfd
aout [ddnb ddn dupb dup] [dnb dn upb up] beh_out
.ends pfd

.model beh_bbpd d_cosim simulation="./bbpd_model.so" delay=1e-12 irreversible=17
.subckt bbpd ref fb t0 t1 t2 t3 t4 t5 early vdd vss
ain  [t5 t4 t3 t2 t1 t0 fb ref] [d5 d4 d3 d2 d1 d0 dfb dref] beh_in
adut [d5 d4 d3 d2 d1 d0 dfb dref] [dearly] beh_bbpd
aout [dearly] [early] beh_out
.ends bbpd

* ----------------------------------------------------------------------- pump
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vlo vmid vhi ibias out vdd vss
Bpump vss out I = 19u*(u(v(up) - {vdd}/2) - u(v(dn) - {vdd}/2))
Rbias ibias vdd 20k
.ends cp

.subckt bias en ibcp ibdcc vlo vmid vhi vdd vss
Blo  vlo  vss V = 0.15
Bmid vmid vss V = {vdd}/2
Bhi  vhi  vss V = {vdd} - 0.15
Rcp  ibcp vss 20k
Rdcc ibdcc vss 100k
.ends bias

.subckt vwin vctrl vlo vhi low high vdd vss
Blow  low  vss V = {vdd}*u(v(vlo) - v(vctrl))
Bhigh high vss V = {vdd}*u(v(vctrl) - v(vhi))
.ends vwin

* ------------------------------------------------------------- output and DCC
.subckt outbuf in trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss
Bout out vss V = v(in)
Cload out vss 100f
.ends outbuf

.subckt dccdet in az avg ref vdd vss
Ravg in avg 200k
Cavg avg vss 100f
Rref ref vss 1meg
.ends dccdet

.subckt dcccmp clk inp inn o0 o1 o2 o3 o4 q vdd vss
Bq q vss V = {vdd}*u(v(inp) - v(inn))
.ends dcccmp
