DTC delay sweep over all 128 codes
* ----------------------------------------------------------------------------
* dtc.sp   DTC code sweep into pfd and bbpd loads
* ----------------------------------------------------------------------------

* The pfd holds its state on dynamic nodes, which leaves the operating point
* without a solution at 0 C unless gmin is raised. 1e-10 S moves no edge.
.option method=trap gmin=1e-10

* ============================================================================
* Supplies and drive
* ============================================================================
vsup     vdd     0       {vdd}
vgnd     vss     0       0

* Retimer stand-in
* A kit-sized inverter pair behind 1 kOhm gives the DTC a flop-like edge
* until the retimer is instantiated here.
vdiv     divsrc  0       pulse(0 {vdd} 150p 20p 20p 1.5n 3.2n)
Rdiv     divsrc  divr    {1k*rfac}
Npdrv1   divb    divr    vdd     vdd     pmos_lvt l=20n nfin=2
Nndrv1   divb    divr    vss     vss     nmos_lvt l=20n nfin=2
Npdrv2   div     divb    vdd     vdd     pmos_lvt l=20n nfin=3
Nndrv2   div     divb    vss     vss     nmos_lvt l=20n nfin=3
Cwdivr   divr    vss     {cwire}
Cwdivb   divb    vss     {cwire}
Cwdiv    div     vss     {cwire}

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
xdtc     div c0 c1 c2 c3 c4 c5 c6 fb vdd vss  dtc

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
save div fb vdd
let tstop = 750e-12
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

  tran 1p $&tstop 0 1p

  * A failed meas keeps the last value, so both are cleared first, and a run
  * that stopped short writes nan to fail the post step. fb is timed only
  * after the div edge because it can cross mid-rail during the supply ramp.
  let vhalf = v(vdd)[0]/2
  let tin = -1
  let tout = -1
  meas tran tin when v(div)=$&vhalf rise=1
  meas tran tout when v(fb)=$&vhalf rise=1 td=$&tin
  let tlast = time[length(time)-1]
  if tin > 0 and tout > tin and tlast > 0.999*tstop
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
