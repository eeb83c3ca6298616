* ----------------------------------------------------------------------------
* slow.sp   Slow tuning path: transconductor integrating into vfix
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- preset
* A diode-connected copy of the ring's Nfix at Nfix's current density. The
* preset follows the kit's threshold, so the ring starts about equally
* starved at every corner. Block benches drive the ring's vfix from this
* cell alone. Released, the gate is cut from the drain and grounded, so
* rep rises to vdd and the copy draws only its leakage.
* The copy is fed through an always-on PMOS as well as a resistor. The
* ring's current is bounded by its pull-ups, and a feed through a resistor
* alone does not follow them: weak devices with R 20 % low (ss, 0.665 V,
* 105 C) then preset Nfix to 0.342 V, where it carries so much of the foot
* current that adjacent bands no longer overlap. The PMOS takes 18 % of the
* feed's drop at tt and 32 % at that crossing, which it presets to 0.330 V,
* while tt stays at 0.329 V (operating points of this cell).
.subckt slow_preset hold rep vdd vss
Nphb   holdb hold  vdd   vdd   pmos_lvt  l=20n  nfin=1
Nnhb   holdb hold  vss   vss   nmos_lvt  l=20n  nfin=1
Npf    feed  vss   vdd   vdd   pmos_lvt  l=40n  nfin=4    ; always on, its drop follows the pull-ups' strength
Rrep   feed  rep   {11k*rfac}
Nrep   rep   gate  vss   vss   nmos_lvt  l=40n  nfin=10   ; 2.7 uA a fin at tt, as Nfix at its preset

* gate switch
* It carries no DC current, so the preset has no switch drop in it.
Ngn    gate  hold  rep   vss   nmos_lvt  l=20n  nfin=1
Ngp    gate  holdb rep   vdd   pmos_lvt  l=20n  nfin=1
Ngd    gate  holdb vss   vss   nmos_lvt  l=20n  nfin=1    ; grounds the gate while released

Cwhb   holdb vss   {cwire}
Cwfd   feed  vss   {cwire}
Cwg    gate  vss   {cwire}
.ends slow_preset

* ---------------------------------------------------------------- preset source
* 32 copies of slow_preset in parallel drive the T-switch, so the held vfix
* and the block benches' preset are the same circuit. The source is sized
* for the bias phase: with the switch it must bring 100 pF from 0 V to
* within 0.1 mV of the preset in about 200 ns at ss, and its feed current
* sets both the slew from an empty capacitor and its own share of the
* settling resistance. At 0.9 mA at tt (about 0.6 mW while held) it settles
* in about 140 ns at ss. Block benches keep to one copy, because under uic
* the internal nodes of all 320 fins start at 0 V and pull a bare vfix by
* about a millivolt.
.subckt slow_source hold rep vdd vss
Xc00   hold  rep   vdd   vss   slow_preset
Xc01   hold  rep   vdd   vss   slow_preset
Xc02   hold  rep   vdd   vss   slow_preset
Xc03   hold  rep   vdd   vss   slow_preset
Xc04   hold  rep   vdd   vss   slow_preset
Xc05   hold  rep   vdd   vss   slow_preset
Xc06   hold  rep   vdd   vss   slow_preset
Xc07   hold  rep   vdd   vss   slow_preset
Xc08   hold  rep   vdd   vss   slow_preset
Xc09   hold  rep   vdd   vss   slow_preset
Xc10   hold  rep   vdd   vss   slow_preset
Xc11   hold  rep   vdd   vss   slow_preset
Xc12   hold  rep   vdd   vss   slow_preset
Xc13   hold  rep   vdd   vss   slow_preset
Xc14   hold  rep   vdd   vss   slow_preset
Xc15   hold  rep   vdd   vss   slow_preset
Xc16   hold  rep   vdd   vss   slow_preset
Xc17   hold  rep   vdd   vss   slow_preset
Xc18   hold  rep   vdd   vss   slow_preset
Xc19   hold  rep   vdd   vss   slow_preset
Xc20   hold  rep   vdd   vss   slow_preset
Xc21   hold  rep   vdd   vss   slow_preset
Xc22   hold  rep   vdd   vss   slow_preset
Xc23   hold  rep   vdd   vss   slow_preset
Xc24   hold  rep   vdd   vss   slow_preset
Xc25   hold  rep   vdd   vss   slow_preset
Xc26   hold  rep   vdd   vss   slow_preset
Xc27   hold  rep   vdd   vss   slow_preset
Xc28   hold  rep   vdd   vss   slow_preset
Xc29   hold  rep   vdd   vss   slow_preset
Xc30   hold  rep   vdd   vss   slow_preset
Xc31   hold  rep   vdd   vss   slow_preset
.ends slow_source

* ---------------------------------------------------------------- follower
* Unity-gain amplifier that holds the T-switch's middle node at vfix while
* released. Long, wide devices keep its offset small, because the inner
* arm's leakage onto vfix grows with it.
.subckt slow_follower in out nbias vdd vss
Nnfp   fx    in    ftl   vss   nmos_lvt  l=200n nfin=64
Nnfn   out   out   ftl   vss   nmos_lvt  l=200n nfin=64   ; matches nnfp
Npfx   fx    fx    vdd   vdd   pmos_lvt  l=200n nfin=64
Npfm   out   fx    vdd   vdd   pmos_lvt  l=200n nfin=64   ; matches npfx
Nnft   ftl   nbias vss   vss   nmos_rvt  l=40n  nfin=64   ; 60 to 150 nA tail

Cwfx   fx    vss   {cwire}
Cwftl  ftl   vss   {cwire}
.ends slow_follower

* ---------------------------------------------------------------- driver
* The preset reaches vfix through a T-switch, 134 to 137 ohm with the copy
* at ss. Released, the outer arm sees rep at vdd and the middle node held
* at vfix, so its gate sits 0.25 V or more below both ends. The inner arm
* sees only the follower's offset, and its gates are reverse biased by
* vfix and vdd - vfix, so over vfix's range both arms leak well under a
* nanoampere. The outer arm is NMOS only, because a PMOS there would sit at
* zero gate drive with rep at vdd and leak into the middle node.
.subckt slow_driver hold rep nbias vfix vdd vss
Nphb   holdb hold  vdd   vdd   pmos_lvt  l=20n  nfin=8
Nnhb   holdb hold  vss   vss   nmos_lvt  l=20n  nfin=8    ; drives 1500 fins of switch gate

* T-switch
Nnso   mid   hold  rep   vss   nmos_lvt  l=20n  nfin=600  ; outer arm, 33 ohm near the preset at ss
Nnsi   vfix  hold  mid   vss   nmos_lvt  l=20n  nfin=300  ; inner arm, strong from an empty capacitor
Npsi   vfix  holdb mid   vdd   pmos_lvt  l=20n  nfin=600  ; inner arm, with nnsi 30 ohm near the preset at ss

* middle node
Xfol   vfix  mid   nbias vdd   vss   slow_follower

Cwhb   holdb vss   {cwire}
Cwmid  mid   vss   {cwire}
.ends slow_driver

* ---------------------------------------------------------------- reference
* Rbias sets 0.6 to 1.3 uA into a diode 600 fins wide, and one fin copies
* 1.3 to 3.4 nA into the transconductor's tail over the corners.
.subckt slow_reference nbias vdd vss
Rbias  vdd   nbias {500k*rfac}
Nnbd   nbias nbias vss   vss   nmos_rvt  l=40n  nfin=600  ; 1/600 of the reference into a tail fin
.ends slow_reference

* ---------------------------------------------------------------- slow path
.subckt slow vctrl vmid hold vfix vdd vss
Xpre   hold  rep   vdd   vss   slow_source
Xdrv   hold  rep   nbias vfix  vdd   vss   slow_driver
Xref   nbias vdd   vss   slow_reference

* Tail
* K_fix is 15 to 20 times K_vco at the preset, so this small a tail and
* 100 pF hold the crossover near 1 kHz at tt. The tail follows a V/R
* reference and the capacitor tracks R, so the crossover spreads about 2.7
* times from ss to ff. The reference is scaled to centre that spread in
* the 0.5 to 2 kHz window, which leaves ss near 0.65 kHz.
Nntl   tail  nbias vss   vss   nmos_rvt  l=40n  nfin=1    ; 1.3 to 3.4 nA tail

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
Cwrep  rep   vss   {cwire}
Cwnb   nbias vss   {cwire}
Cwtl   tail  vss   {cwire}
Cwma   ma    vss   {cwire}
Cwmb   mb    vss   {cwire}
Cwmc   mc    vss   {cwire}

.ends slow
