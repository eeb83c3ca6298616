* ----------------------------------------------------------------------------
* doura.sp   Doura analog top, every block as transistors
* ----------------------------------------------------------------------------

.subckt doura ref en
+ band0 band1 band2 band3 band4 band5
+ p0 p1 p2 p3 s0 s1
+ c0 c1 c2 c3 c4 c5 c6
+ icp0 icp1 icp2 icp3 hold0 hold1 slow_hold
+ t0 t1 t2 t3 t4 t5
+ trim0 trim1 trim2 trim3 trim4 trim5
+ az dcc_clk o0 o1 o2 o3 o4
+ div_clk fb early low high dcc_q vctrl clk_out
+ vdd vss

* references and vctrl presets
xbias   en ibcp ibdcc vlo vml vmid vmh vhi vdd vss  bias

* oscillator
xvco    vctrl vfix band0 band1 band2 band3 band4 band5 en ph0 ph1 ph2 vdd vss  vco
xvcobuf ph0 clk_div clk_rt clk_oc vdd vss  vcobuf

* divider
xpre    clk_div mc pre_out vdd vss  prescaler
xpcnt   pre_out p0 p1 p2 p3 div vdd vss  pcounter
xscnt   pre_out div s0 s1 mc vdd vss  scounter
xrt     div clk_rt div_clk vdd vss  retime

* residue cancellation
xdtc    div_clk c0 c1 c2 c3 c4 c5 c6 fb vdd vss  dtc

* phase detection and pump
xpfd    ref fb up upb dn dnb vdd vss  pfd
xcp     up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vml vmid vmh ibcp vctrl vdd vss  cp
xlpf    vctrl vss  lpf
xslow   vctrl vmid slow_hold vfix vdd vss  slow
xvwin   vctrl vlo vhi low high vdd vss  vwin
xbbpd   ref fb t0 t1 t2 t3 t4 t5 early vdd vss  bbpd

* output and duty-cycle correction
xout    clk_oc trim0 trim1 trim2 trim3 trim4 trim5 clk_out vdd vss  outbuf
xdet    clk_out az avg avg_ref vdd vss  dccdet
xcmp    dcc_clk avg avg_ref o0 o1 o2 o3 o4 dcc_q vdd vss  dcccmp

* wire loads
Cwph0   ph0     vss {cwire}
Cwph1   ph1     vss {cwire}
Cwph2   ph2     vss {cwire}
Cwdiv   clk_div vss {cwire}
Cwrt    clk_rt  vss {cwire}
Cwoc    clk_oc  vss {cwire}
Cwmc    mc      vss {cwire}
Cwpre   pre_out vss {cwire}
Cwdv    div     vss {cwire}
Cwup    up      vss {cwire}
Cwupb   upb     vss {cwire}
Cwdn    dn      vss {cwire}
Cwdnb   dnb     vss {cwire}
Cwib    ibcp    vss {cwire}
Cwibd   ibdcc   vss {cwire}
Cwvlo   vlo     vss {cwire}
Cwvmid  vmid    vss {cwire}
Cwvhi   vhi     vss {cwire}
Cwvml   vml     vss {cwire}
Cwvmh   vmh     vss {cwire}
Cwvfix  vfix    vss {cwire}
Cwavg   avg     vss {cwire}
Cwaref  avg_ref vss {cwire}
.ends doura
