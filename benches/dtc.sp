DTC delay sweep over all 128 codes
* ----------------------------------------------------------------------------
* dtc.sp   DTC code sweep into pfd and bbpd loads
* ----------------------------------------------------------------------------

* The retimer output stage floats in the operating point. Its storage node
* is set high with .ic, so the DTC starts settled with in low, and gmin is
* raised so that the point converges at 0 C. 1e-10 S moves no edge. .ic takes
* a plain number (0.6 V reads high at every corner) because a braced value is
* printed with spaces.
.option method=trap gmin=1e-10 gminsteps=0 klu
.ic v(xrt.qb)=0.6

* ============================================================================
* Supplies and drive
* ============================================================================
vsup     vdd     0       {vdd}
vgnd     vss     0       0

* One VCO clock edge and the divider output, each through a source
* impedance. div is high from the operating point, so the retimer takes it
* on that edge and no run spends a clock period ahead of the DTC edge.
vclk     clksrc  0       pulse(0 {vdd} 0 15p 15p 1.5n 3.2n)
Rclk     clksrc  clkr    {1k*rfac}
Npclk1   clkb    clkr    vdd     vdd     pmos_lvt l=20n nfin=2
Nnclk1   clkb    clkr    vss     vss     nmos_lvt l=20n nfin=2
Npclk2   clk     clkb    vdd     vdd     pmos_lvt l=20n nfin=3
Nnclk2   clk     clkb    vss     vss     nmos_lvt l=20n nfin=3
vdiv     divsrc  0       {vdd}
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

* Retimer, the DTC driver in the loop
xrt      div clk in vdd vss  retime
Cwin     in      vss     {cwire}

* Code bits, set per run from the control loop, each through the 1 kOhm
* output resistance of the logic's drivers
vc0      c0src   0       0
vc1      c1src   0       0
vc2      c2src   0       0
vc3      c3src   0       0
vc4      c4src   0       0
vc5      c5src   0       0
vc6      c6src   0       0
Rc0      c0src   c0      {1k*rfac}
Rc1      c1src   c1      {1k*rfac}
Rc2      c2src   c2      {1k*rfac}
Rc3      c3src   c3      {1k*rfac}
Rc4      c4src   c4      {1k*rfac}
Rc5      c5src   c5      {1k*rfac}
Rc6      c6src   c6      {1k*rfac}
Cwc0     c0      vss     {cwire}
Cwc1     c1      vss     {cwire}
Cwc2     c2      vss     {cwire}
Cwc3     c3      vss     {cwire}
Cwc4     c4      vss     {cwire}
Cwc5     c5      vss     {cwire}
Cwc6     c6      vss     {cwire}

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
let vsupply = @vsup[dc]
let vstop = 0.8*vsupply
let tstop = 800e-12
echo "code delay" > dtc_delays.txt

let code = 0
while code < 128

  * code bits
  let rest = code
  let bit = 0
  while bit < 7
    let half = floor(rest/2)
    let level = (rest - 2*half)*vsupply
    alter vc$&bit dc = $&level
    let rest = half
    let bit = bit + 1
  end

  * Each run stops once fb is well past mid-rail, to save CPU time
  delete all
  save in fb vdd
  stop when v(fb) > $&vstop
  tran 1p $&tstop 0 1p

  * A failed meas keeps its last value, so a delay is written only when in
  * and fb start low and fb ends high. Anything else, a run that gave up
  * early among them, writes nan, which fails the post step.
  let vhalf = v(vdd)[0]/2
  let vlast = v(fb)[length(time)-1]
  let vstart = max(v(in)[0], v(fb)[0])
  meas tran tin when v(in)=$&vhalf rise=1
  meas tran tout when v(fb)=$&vhalf rise=1 td=$&tin
  if vstart < 0.1*vhalf and vlast > vhalf and tout > tin
    let delay = tout - tin
    echo "$&code $&delay" >> dtc_delays.txt
  else
    echo "$&code nan" >> dtc_delays.txt
    echo "error: no delay at code $&code"
  end

  destroy all
  let code = code + 1
end
.endc

.end
