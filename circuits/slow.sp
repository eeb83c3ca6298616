* ----------------------------------------------------------------------------
* slow.sp   Slow tuning path: transconductor integrating into vfix
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- preset
* A diode-connected copy of the ring's Nfix fed from vdd through Rrep while
* hold is high. The preset follows the kit's threshold, so the ring starts
* about equally starved at every corner. With hold low the feed opens and
* the copy falls to vss and draws nothing. Block benches drive the ring's
* vfix from this cell alone.
.subckt slow_preset hold rep vdd vss
Nphb   holdb hold  vdd   vdd   pmos_lvt  l=20n  nfin=1
Nnhb   holdb hold  vss   vss   nmos_lvt  l=20n  nfin=1
Npre   top   holdb vdd   vdd   pmos_lvt  l=40n  nfin=8    ; feed switch, well below Rrep
Rrep   top   rep   {10k*rfac}
Nrep   rep   rep   vss   vss   nmos_lvt  l=40n  nfin=12   ; 3 uA a fin at tt, as Nfix at its preset

Cwhb   holdb vss   {cwire}
Cwtop  top   vss   {cwire}
.ends slow_preset

* ---------------------------------------------------------------- slow path
.subckt slow vctrl vmid hold vfix vdd vss

* hold inverter
Nphb   holdb hold  vdd   vdd   pmos_lvt  l=20n  nfin=1
Nnhb   holdb hold  vss   vss   nmos_lvt  l=20n  nfin=1

* Preset
* The gate's channel charge on release lands on 100 pF and moves vfix by
* microvolts. Open, its leakage is the main current onto vfix.
Xpre   hold  rep   vdd   vss   slow_preset
Ntgn   rep   hold  vfix  vss   nmos_rvt  l=40n  nfin=2    ; rvt, small for low leakage in lock
Ntgp   rep   holdb vfix  vdd   pmos_rvt  l=40n  nfin=2    ; as ntgn

* Tail reference
* Rbias sets about 0.8 uA into a diode 400 fins wide, and one fin copies
* 2 to 5 nA into the tail over the corners. K_fix is about 20 times K_vco
* at the preset, so this small a tail and 100 pF hold the crossover at 1.2
* to 2.8 kHz. A smaller ratio of tail to capacitor would not follow the
* 1 ms heating ramp at ss and 0 C.
Rbias  vdd   nbias {500k*rfac}
Nnbd   nbias nbias vss   vss   nmos_rvt  l=40n  nfin=400  ; 1/400 of the reference into the tail
Nntl   tail  nbias vss   vss   nmos_rvt  l=40n  nfin=1    ; 2 nA tail

* Input pair and loads
* vctrl above vmid means the ring is slow, so vfix must rise.
Nnip   ma    vctrl tail  vss   nmos_rvt  l=400n nfin=16   ; wide and long for offset
Nnin   mb    vmid  tail  vss   nmos_rvt  l=400n nfin=16   ; matches nnip
Npla   ma    ma    vdd   vdd   pmos_rvt  l=400n nfin=16   ; diode load, as the pair
Nplb   mb    mb    vdd   vdd   pmos_rvt  l=400n nfin=16   ; matches npla

* Output mirrors
* Long devices keep the mirrors' systematic offset from drain voltage small:
* at ss and 105 C it fell from 0.80 to 0.31 nA from l = 100n to 400n.
Npoa   vfix  ma    vdd   vdd   pmos_rvt  l=400n nfin=16   ; sources the vctrl side's current
Npob   mc    mb    vdd   vdd   pmos_rvt  l=400n nfin=16   ; copies the vmid side's current
Nnmc   mc    mc    vss   vss   nmos_rvt  l=400n nfin=16   ; diode of the sinking mirror
Nnoc   vfix  mc    vss   vss   nmos_rvt  l=400n nfin=16   ; sinks the vmid side's current

* Integrating capacitor
Cint   vfix  vss   {100p*cfac}

* Wire loads
Cwhb   holdb vss   {cwire}
Cwrep  rep   vss   {cwire}
Cwnb   nbias vss   {cwire}
Cwtl   tail  vss   {cwire}
Cwma   ma    vss   {cwire}
Cwmb   mb    vss   {cwire}
Cwmc   mc    vss   {cwire}

.ends slow
