* ----------------------------------------------------------------------------
* vwin.sp   Window comparators on vctrl
* ----------------------------------------------------------------------------

.subckt vwin vctrl vlo vhi low high vdd vss

* ============================================================================
* Low comparator
* ============================================================================
* PMOS inputs, because the decision sits at vlo, near vss.
Rtl    vdd   taill {100k*rfac}
Npil   mlo   vctrl taill vdd   pmos_lvt l=40n nfin=2    ; vctrl input, long for offset
Npel   olo   vlo   taill vdd   pmos_lvt l=40n nfin=2    ; vlo input, matches npil
Nnml   mlo   mlo   vss   vss   nmos_lvt l=40n nfin=1    ; mirror, diode on the vctrl side
Nnol   olo   mlo   vss   vss   nmos_lvt l=40n nfin=1    ; mirror output, low when vctrl < vlo
Npql   low   olo   vdd   vdd   pmos_lvt l=40n nfin=1    ; weak pull-up, olo stops short of vdd
Nnql   low   olo   vss   vss   nmos_lvt l=20n nfin=2    ; output inverter

* ============================================================================
* High comparator
* ============================================================================
* NMOS inputs, because the decision sits at vhi, near vdd.
Rth    tailh vss   {100k*rfac}
Nnih   ohi   vctrl tailh vss   nmos_lvt l=40n nfin=2    ; vctrl input, long for offset
Nneh   mhi   vhi   tailh vss   nmos_lvt l=40n nfin=2    ; vhi input, matches nnih
Npmh   mhi   mhi   vdd   vdd   pmos_lvt l=40n nfin=1    ; mirror, diode on the vhi side
Npoh   ohi   mhi   vdd   vdd   pmos_lvt l=40n nfin=1    ; mirror output, low when vctrl > vhi
Npqh   high  ohi   vdd   vdd   pmos_lvt l=20n nfin=2    ; output inverter
Nnqh   high  ohi   vss   vss   nmos_lvt l=40n nfin=1    ; weak pull-down, ohi stops short of vss

* Wire loads
Cwtl   taill vss   {cwire}
Cwmlo  mlo   vss   {cwire}
Cwolo  olo   vss   {cwire}
Cwth   tailh vss   {cwire}
Cwohi  ohi   vss   {cwire}
Cwmhi  mhi   vss   {cwire}

.ends vwin
