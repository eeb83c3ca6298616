DTC delay sweep over all 128 codes
* ----------------------------------------------------------------------------
* dtc.sp   DTC code sweep into pfd and bbpd loads
* ----------------------------------------------------------------------------

* The retimer output stage floats in the operating point. Its storage node
* is set high with .ic, so the DTC starts settled with in low, and gmin is
* raised so that the point converges at 0 C. 1e-10 S moves no edge. .ic takes
* a plain number (0.6 V reads high at every corner) because a braced value is
* printed with spaces.
.option method=trap gmin=1e-10 gminsteps=0
.ic v(xrt.qb)=0.6

* ============================================================================
* Supplies and drive
* ============================================================================
vsup     vdd     0       {vdd}
vgnd     vss     0       0

* VCO clock and divider output through source impedances
vclk     clksrc  0       pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Rclk     clksrc  clkr    {1k*rfac}
Npclk1   clkb    clkr    vdd     vdd     pmos_lvt l=20n nfin=2
Nnclk1   clkb    clkr    vss     vss     nmos_lvt l=20n nfin=2
Npclk2   clk     clkb    vdd     vdd     pmos_lvt l=20n nfin=3
Nnclk2   clk     clkb    vss     vss     nmos_lvt l=20n nfin=3
vdiv     divsrc  0       pulse(0 {vdd} 50p 20p 20p 1.5n 3.2n)
Rdiv     divsrc  divr    {1k*rfac}
Npdiv1   divb    divr    vdd     vdd     pmos_lvt l=20n nfin=2
Nndiv1   divb    divr    vss     vss     nmos_lvt l=20n nfin=2
Npdiv2   div     divb    vdd     vdd     pmos_lvt l=20n nfin=2
Nndiv2   div     divb    vss     vss     nmos_lvt l=20n nfin=2
Cwclkr   clkr    vss     {cwire}
Cwclkb   clkb    vss     {cwire}
Cwclk    clk     vss     {cwire}
Cwdivr   divr    vss     {cwire}
Cwdivb   divb    vss     {cwire}
Cwdiv    div     vss     {cwire}

* Retimer, which takes div about half a clock period after its edge
xrt      div clk in vdd vss  retime
Cwin     in      vss     {cwire}

* Code bits, set per run from the control loop
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
vc0      c0      0       {b0*vdd}
vc1      c1      0       {b1*vdd}
vc2      c2      0       {b2*vdd}
vc3      c3      0       {b3*vdd}
vc4      c4      0       {b4*vdd}
vc5      c5      0       {b5*vdd}
vc6      c6      0       {b6*vdd}

* ============================================================================
* Device under test and its loads
* ============================================================================
xdtc     in c0 c1 c2 c3 c4 c5 c6 fb vdd vss  dtc

* The ref inputs are held low, so each fb edge meets a PFD input armed as in
* lock and a sampler in precharge. The sampler trim sits at mid code.
xpfd     vss fb up upb dn dnb vdd vss  pfd
xbbpd    vss fb vss vss vss vss vss vdd early vdd vss  bbpd
Cwfb     fb      vss     {cwire}
Cwearly  early   vss     {cwire}

* ============================================================================
* Code sweep
* ============================================================================
.control
save in fb vdd
let tstop = 800e-12
echo "code delay" > dtc_delays.txt

let code = 0
while code < 128

  * code bits
  let rest = code
  let bit = 0
  while bit < 7
    let half = floor(rest/2)
    let level = rest - 2*half
    alterparam b{$&bit} = $&level
    let rest = half
    let bit = bit + 1
  end
  reset

  * Each run stops 50 ps past the last code's edge to save CPU time. The next
  * code adds about one LSB, and an edge that misses the window fails.
  tran 1p $&tstop 0 1p

  * A failed meas keeps its last value, so a delay is written only when in
  * and fb start low, fb ends high and the run reached its stop time.
  * Anything else writes nan, which fails the post step.
  let vhalf = v(vdd)[0]/2
  let tlast = time[length(time)-1]
  let vlast = v(fb)[length(time)-1]
  let vstart = max(v(in)[0], v(fb)[0])
  meas tran tin when v(in)=$&vhalf rise=1
  meas tran tout when v(fb)=$&vhalf rise=1 td=$&tin
  if vstart < 0.1*vhalf and vlast > vhalf and tout > tin and tlast > 0.999*tstop
    let delay = tout - tin
    echo "$&code $&delay" >> dtc_delays.txt
    let tstop = tout + 50e-12
  else
    echo "$&code nan" >> dtc_delays.txt
    echo "error: no delay at code $&code"
  end

  destroy all
  let code = code + 1
end
.endc

.end
