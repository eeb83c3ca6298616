Doura pfd check deck: reset pulse, dead zone, up and dn at 5 ps skew
* ----------------------------------------------------------------------------
* pfd.sp   PFD pulse widths into the charge pump
* ----------------------------------------------------------------------------

.param skew = 0
.option method=trap

* ============================================================================
* Supplies, bias and pump load
* ============================================================================
Vsup   vdd    0      {vdd}
xbias  vdd ibcp ibdcc vlo vml vmid vmh vhi vdd 0  bias
Nndcc  ibdcc  ibdcc  0    0    nmos_lvt l=40n nfin=1    ; duty corrector input stand-in
xcp    up upb dn dnb vdd vdd 0 0 0 0 vml vmid vmh ibcp vctrl vdd 0  cp
Vctl   vctrl  0      {vdd/2}

* ============================================================================
* Clock drivers
* ============================================================================
* Each input comes through 1 kOhm and two 2-fin inverters.
Vref   refsrc 0      pulse(0 {vdd} 200p 20p 20p 1580p 3200p)
Vfb    fbsrc  0      pulse(0 {vdd} {200p+skew} 20p 20p 1580p 3200p)
Rref   refsrc refin  1k
Rfb    fbsrc  fbin   1k
Npr1   refb   refin  vdd  vdd  pmos_lvt l=20n nfin=2
Nnr1   refb   refin  0    0    nmos_lvt l=20n nfin=2
Npr2   ref    refb   vdd  vdd  pmos_lvt l=20n nfin=2
Nnr2   ref    refb   0    0    nmos_lvt l=20n nfin=2
Npf1   fbb    fbin   vdd  vdd  pmos_lvt l=20n nfin=2
Nnf1   fbb    fbin   0    0    nmos_lvt l=20n nfin=2
Npf2   fb     fbb    vdd  vdd  pmos_lvt l=20n nfin=2
Nnf2   fb     fbb    0    0    nmos_lvt l=20n nfin=2

xpfd   ref fb up upb dn dnb vdd 0  pfd

.tran 1p 10.4n

* ============================================================================
* Measurements
* ============================================================================
* The fourth edge pair (ref at 9.8 ns) is measured, after the dynamic nodes
* have left their power-up state.
.control
let skews = vector(5)
let skews[0] = -5e-12
let skews[1] = -1e-12
let skews[2] = 0
let skews[3] = 1e-12
let skews[4] = 5e-12
let wup = vector(5)
let wdn = vector(5)
let peak = vector(5)
let skin = vector(5)
let ok = 1
let i = 0
while i < 5
  let s = skews[i]
  alterparam skew = $&s
  reset
  let supply = -1
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  let tri = -1
  let tfi = -1
  let upmax = -1
  let dnmax = -1
  tran 1p 10.4n
  let tend = time[length(time) - 1]
  if tend < 10.39e-9
    let ok = 0
  end
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran tur when v(up)=$&half rise=1 from=9.6n
  meas tran tuf when v(up)=$&half fall=1 from=9.6n
  meas tran tdr when v(dn)=$&half rise=1 from=9.6n
  meas tran tdf when v(dn)=$&half fall=1 from=9.6n
  meas tran tri when v(ref)=$&half rise=1 from=9.6n
  meas tran tfi when v(fb)=$&half rise=1 from=9.6n
  meas tran upmax max v(up) from=9.6n to=10.4n
  meas tran dnmax max v(dn) from=9.6n to=10.4n
  if tur < 0 | tdr < 0 | tuf <= tur | tdf <= tdr | upmax < 0 | dnmax < 0 | tri < 0 | tfi < 0
    let ok = 0
  end
  let skin[i] = tfi - tri
  let wup[i] = tuf - tur
  let wdn[i] = tdf - tdr
  let peak[i] = min(upmax, dnmax) / supply

  let i = i + 1
end

* A failed run or measure must not pass
if ok = 0
  echo "error: a transient stopped short or a pulse was not found"
  quit 1
end

let reset_ps = min(wup[2], wdn[2]) * 1e12
let up_lead5_ps = wup[4] * 1e12
let dn_lead5_ps = wdn[4] * 1e12
let up_lag5_ps = wup[0] * 1e12
let dn_lag5_ps = wdn[0] * 1e12
let gain_small = ((wup[3] - wdn[3]) - (wup[1] - wdn[1])) / (skin[3] - skin[1])
let gain_large = ((wup[4] - wdn[4]) - (wup[0] - wdn[0])) / (skin[4] - skin[0])
let offset_ps = -(wup[2] - wdn[2]) / gain_small * 1e12 + skin[2] * 1e12
let peak_zero_pct = peak[2] * 100
print reset_ps up_lead5_ps dn_lead5_ps up_lag5_ps dn_lag5_ps
print gain_small gain_large offset_ps peak_zero_pct
.endc

.end
