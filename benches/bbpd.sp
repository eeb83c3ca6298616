Bang-bang sampler threshold, trim and resolve time
* ----------------------------------------------------------------------------
* bbpd.sp   Sampler threshold, trim span and resolve time
* ----------------------------------------------------------------------------

* The pfd holds its state on dynamic nodes, which leaves the operating point
* without a solution at 0 C unless gmin is raised. 1e-10 S moves no edge.
.option method=trap gmin=1e-10 gminsteps=0

* ============================================================================
* Supplies and drive
* ============================================================================
vsup     vdd     0       {vdd}
vgnd     vss     0       0

* Each run holds two decisions. The first (fb leading by pre) sets the latch,
* the second (fb leading by lead) is the one judged, so a threshold found with
* pre of either sign shows any memory of the last decision. pre stays well
* clear of the DTC delay spread over corners, which advance takes out of the
* source timing only at tt.
.param lead=0 pre=-80p advance=150p
.param t1=300p t2=800p width=250p

* Reference through a source impedance
vref     refsrc  0       pulse(0 {vdd} {t1} 20p 20p {width} {t2-t1})
Rref     refsrc  refr    {1k*rfac}
Nprefa   refb    refr    vdd     vdd     pmos_lvt l=20n nfin=2
Nnrefa   refb    refr    vss     vss     nmos_lvt l=20n nfin=2
Nprefb   ref     refb    vdd     vdd     pmos_lvt l=20n nfin=3
Nnrefb   ref     refb    vss     vss     nmos_lvt l=20n nfin=3

* Divided edge through the DTC at code 32, as in the loop
.param first={t1-advance-pre} second={t2-advance-lead}
vdiv     divsrc  0       pwl(0 0 {first} 0 {first+20p} {vdd} {first+width} {vdd}
+                            {first+width+20p} 0 {second} 0 {second+20p} {vdd})
Rdiv     divsrc  divr    {1k*rfac}
Npdiva   divb    divr    vdd     vdd     pmos_lvt l=20n nfin=2
Nndiva   divb    divr    vss     vss     nmos_lvt l=20n nfin=2
Npdivb   div     divb    vdd     vdd     pmos_lvt l=20n nfin=3
Nndivb   div     divb    vss     vss     nmos_lvt l=20n nfin=3
xdtc     div vss vss vss vss vss vdd vss fb vdd vss  dtc

* Trim bits, set per run from the control loop
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=1
vt0      t0      0       {tb0*vdd}
vt1      t1      0       {tb1*vdd}
vt2      t2      0       {tb2*vdd}
vt3      t3      0       {tb3*vdd}
vt4      t4      0       {tb4*vdd}
vt5      t5      0       {tb5*vdd}

* ============================================================================
* Device under test and its loads
* ============================================================================
xbbpd    ref fb t0 t1 t2 t3 t4 t5 early vdd vss  bbpd
xpfd     ref fb up upb dn dnb vdd vss  pfd
Npload   earlyb  early   vdd     vdd     pmos_lvt l=20n nfin=1
Nnload   earlyb  early   vss     vss     nmos_lvt l=20n nfin=1

Cwrefr   refr    vss     {cwire}
Cwrefb   refb    vss     {cwire}
Cwref    ref     vss     {cwire}
Cwdivr   divr    vss     {cwire}
Cwdivb   divb    vss     {cwire}
Cwdiv    div     vss     {cwire}
Cwfb     fb      vss     {cwire}
Cwearly  early   vss     {cwire}
Cwearlyb earlyb  vss     {cwire}

* ============================================================================
* Threshold searches
* ============================================================================
.control
save ref fb early vdd
let tstop = 1.0e-9
let tjudge = 0.98e-9
let failures = 0
let skew = 0
let tref = -1
let tearly = -1

* Trim codes to search and the precondition lead of each. compose would
* read a negative value after a space as a subtraction, so leads are set
* by index.
compose codes values 32 32 0 8 16 24 40 48 56 63
let pres = codes*0 - 80e-12
let pres[1] = 80e-12
let thresholds = codes*0
let sources = codes*0

let search = 0
while search < length(codes)

  * trim bits
  let code = codes[search]
  let rest = code
  let bit = 0
  while bit < 6
    let half = floor(rest/2)
    let level = rest - 2*half
    alterparam tb{$&bit} = $&level
    let rest = half
    let bit = bit + 1
  end
  let pre = pres[search]
  alterparam pre = $&pre

  * Bisection on the source lead, then the port lead of the last run
  * gives the threshold at the sampler's pins.
  let low = -80e-12
  let high = 80e-12
  while high - low > 0.05e-12
    let middle = (low + high)/2
    alterparam lead = $&middle
    reset
    tran 1p $&tstop 0 1p
    let tlast = time[length(time)-1]
    if tlast < 0.999*tstop
      let failures = failures + 1
      echo "error: run stopped at $&tlast"
      break
    end
    * A failed meas keeps its last value, so both edges are first confirmed
    * by the levels at the end of the run.
    let vhalf = v(vdd)[0]/2
    let refend = v(ref)[length(time)-1]
    let fbend = v(fb)[length(time)-1]
    if refend < vhalf or fbend < vhalf
      let failures = failures + 1
      echo "error: missing ref or fb edge"
      break
    end
    meas tran tref when v(ref)=$&vhalf rise=2
    meas tran tfb when v(fb)=$&vhalf rise=2
    meas tran decision find v(early) at=$&tjudge
    let skew = (tref - tfb) - middle
    if decision > vhalf
      let high = middle
    else
      let low = middle
    end
    destroy all
  end
  if low < -79.9e-12 or high > 79.9e-12
    let failures = failures + 1
    echo "error: threshold outside the search window at trim $&code"
  end
  let thresholds[search] = (low + high)/2 + skew
  let sources[search] = (low + high)/2
  let search = search + 1
end

* ============================================================================
* Resolve time
* ============================================================================
* Overdrive about the threshold at mid trim, each run preconditioned to the
* opposite decision so that early moves.
alterparam tb0 = 0
alterparam tb1 = 0
alterparam tb2 = 0
alterparam tb3 = 0
alterparam tb4 = 0
alterparam tb5 = 1
compose overdrives values 10e-12 1e-12 0.1e-12 0.1e-12 1e-12 10e-12
let overdrives[3] = -0.1e-12
let overdrives[4] = -1e-12
let overdrives[5] = -10e-12
let resolves = overdrives*0
let run = 0
while run < length(overdrives)
  let lead = sources[0] + overdrives[run]
  let pre = -80e-12
  if overdrives[run] < 0
    let pre = 80e-12
  end
  alterparam lead = $&lead
  alterparam pre = $&pre

  * Sentinels are set before the run, so a failed meas falls back to them.
  let tref = -1
  let tearly = -1
  reset
  tran 1p $&tstop 0 1p
  let vhalf = v(vdd)[0]/2
  meas tran before find v(early) at=0.75e-9
  meas tran after find v(early) at=$&tjudge
  meas tran tref when v(ref)=$&vhalf rise=2
  meas tran tearly when v(early)=$&vhalf cross=1 td=0.75e-9
  if abs(after - before) < vhalf
    let failures = failures + 1
    echo "error: early did not move in resolve run $&run"
  end
  if tearly < tref
    let failures = failures + 1
    echo "error: no early edge in resolve run $&run"
  end
  let resolves[run] = tearly - tref
  destroy all
  let run = run + 1
end

* ============================================================================
* Figures
* ============================================================================
let ps = 1e12
let offset = thresholds[0]*ps
let hysteresis = (thresholds[1] - thresholds[0])*ps
let span = (thresholds[2] - thresholds[9])*ps
let step = span/63
let up = (thresholds[2] - thresholds[0])*ps
let down = (thresholds[0] - thresholds[9])*ps
echo "offset_ps = $&offset"
echo "hysteresis_ps = $&hysteresis"
echo "trim_span_ps = $&span"
echo "trim_step_ps = $&step"
echo "trim_above_mid_ps = $&up"
echo "trim_below_mid_ps = $&down"
let index = 2
while index < length(codes)
  let code = codes[index]
  let value = thresholds[index]*ps
  echo "threshold_t{$&code}_ps = $&value"
  let index = index + 1
end
let value = resolves[0]*ps
echo "resolve_10ps_ps = $&value"
let value = resolves[1]*ps
echo "resolve_1ps_ps = $&value"
let value = resolves[2]*ps
echo "resolve_100fs_ps = $&value"
let value = resolves[3]*ps
echo "resolve_m100fs_ps = $&value"
let value = resolves[4]*ps
echo "resolve_m1ps_ps = $&value"
let value = resolves[5]*ps
echo "resolve_m10ps_ps = $&value"
echo "failures = $&failures"
.endc

.end
