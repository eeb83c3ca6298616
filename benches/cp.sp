Doura cp check deck: pump currents and static phase offset
* ----------------------------------------------------------------------------
* cp.sp   Pump currents and PFD plus pump offset
* ----------------------------------------------------------------------------

.param skew = 0
.option method=trap

* ============================================================================
* Static pump
* ============================================================================
* Steering inputs and codes are set from the control block for each point.
Vsup   vdd    0      {vdd}
xbiass vdd ibs ibdccs vlo vml vmid vmh vhi vdd 0  bias
Nndccs ibdccs ibdccs 0    0    nmos_lvt l=40n nfin=1    ; duty corrector input stand-in
Vsup1  sup    0      dc 0
Vsdn1  sdn    0      dc 0
Vsup1b supb   0      {vdd}
Vsdn1b sdnb   0      {vdd}
Vk0    k0     0      dc 0
Vk1    k1     0      dc 0
Vk2    k2     0      dc 0
Vk3    k3     0      dc 0
Vouts  outs   0      {vdd/2}
xcps   sup supb sdn sdnb k0 k1 k2 k3 0 0 vml vmid vmh ibs outs vdd 0  cp

* ============================================================================
* PFD and pump
* ============================================================================
* Code 3, out held at vdd/2. Each clock comes through 1 kOhm and two 2-fin
* inverters.
xbias  vdd ibcp ibdcc vlo2 vml2 vmid2 vmh2 vhi2 vdd 0  bias
Nndcc  ibdcc  ibdcc  0    0    nmos_lvt l=40n nfin=1    ; duty corrector input stand-in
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
xcp    up upb dn dnb vdd vdd 0 0 0 0 vml2 vmid2 vmh2 ibcp out vdd 0  cp
Vout   out    0      {vdd/2}

.tran 1p 11.4n

* ============================================================================
* Measurements
* ============================================================================
.control
* Up and down currents
* Vectors made before the first analysis live in the constant plot, which
* every later op can see.
let ok = 1
let n = 0
let bit = 0
let iup = 0
let idn = 0
let level = 0
op
let level = v(vdd)
set hi = "$&level"
setplot const
let level = $hi / 2
set mid = "$&level"
let level = $hi - 0.15
set top = "$&level"
set points = ( 0.15 $mid $top )
set names = ( lo mid hi )
foreach code 0 3 15
  let bit = $hi * ($code % 2)
  alter vk0 dc=$&bit
  let bit = $hi * (floor($code / 2) % 2)
  alter vk1 dc=$&bit
  let bit = $hi * (floor($code / 4) % 2)
  alter vk2 dc=$&bit
  let bit = $hi * (floor($code / 8) % 2)
  alter vk3 dc=$&bit
  let n = 0
  foreach vo $points
    let n = n + 1
    set place = $names[$&n]
    alter vouts dc=$vo
    alter vsup1 dc=$hi
    alter vsup1b dc=0
    alter vsdn1 dc=0
    alter vsdn1b dc=$hi
    op
    let iup = i(vouts) * 1e6
    echo "iup_c{$code}_{$place}_ua = $&iup"
    alter vsup1 dc=0
    alter vsup1b dc=$hi
    alter vsdn1 dc=$hi
    alter vsdn1b dc=0
    op
    let idn = -i(vouts) * 1e6
    echo "idn_c{$code}_{$place}_ua = $&idn"
    if $code = 3 & $&n = 2
      let level = (iup - idn) / iup * 100
      echo "mismatch_c3_mid_pct = $&level"
    end
  end
end

* Net charge per cycle at two skews
* The fourth edge pair (ref at 9.8 ns) is integrated from mid-cycle to
* mid-cycle, after the dynamic nodes have left their power-up state.
setplot const
let skews = vector(2)
let skews[0] = -3e-12
let skews[1] = 3e-12
let charge = vector(2)
let skin = vector(2)
let i = 0
let s = 0
let qnet = 1
let tri = -1
let tfi = -1
let supply = 0
let half = 0
let tend = 0
while i < 2
  let s = skews[i]
  alterparam skew = $&s
  reset
  let qnet = 1
  let tri = -1
  let tfi = -1
  tran 1p 11.4n
  let tend = time[length(time) - 1]
  if tend < 11.39e-9
    let ok = 0
  end
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran tri when v(ref)=$&half rise=1 from=9.6n
  meas tran tfi when v(fb)=$&half rise=1 from=9.6n
  meas tran qnet integ i(vout) from=8.2n to=11.4n
  if tri < 0 | tfi < 0 | qnet = 1
    let ok = 0
  end
  let charge[i] = qnet
  let skin[i] = tfi - tri

  let i = i + 1
end

* A failed run or measure must not pass
if ok = 0
  echo "error: a transient stopped short or a measure failed"
  quit 1
end

let icp_eff_ua = (charge[1] - charge[0]) / (skin[1] - skin[0]) * 1e6
let charge_zero_fc = (charge[0] + charge[1]) / 2 * 1e15
let spo_ps = (skin[0] - charge[0] * (skin[1] - skin[0]) / (charge[1] - charge[0])) * 1e12
print icp_eff_ua charge_zero_fc spo_ps
.endc

.end
