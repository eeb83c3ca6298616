* ----------------------------------------------------------------------------
* cp.sp   Current-steering charge pump with vctrl hold
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vml vmid vmh ibias out vdd vss

* ============================================================================
* Current reference
* ============================================================================
* ibias is sourced by the bias cell into nref. Every mirror below carries a
* fixed current at every code, so no reference diode's Vgs moves with the
* code. The code switches whole units of the output sources instead.
Nnref  ibias ibias vss   vss   nmos_lvt l=40n nfin=14   ; 9.5 uA input
Nnarr  arr   ibias vss   vss   nmos_lvt l=40n nfin=14   ; equal to nref, 9.5 uA into pk

* Pump off in hold
* Either hold bit opens this pair, pk then floats up and both sources turn off,
* so the pump does not fight the hold buffer.
Nph0   arh   hold0 arr   vdd   pmos_slvt l=20n nfin=4   ; series cut, slvt so arr stays above 0.1 V
Nph1   pk    hold1 arh   vdd   pmos_slvt l=20n nfin=4   ; series cut

* Mirror references
Npk    pk    pk    vdd   vdd   pmos_slvt l=640n nfin=98  ; 9.5 uA, seven up units' worth, so pk settles in about 9 ns
Npk2   nk    pk    vdd   vdd   pmos_slvt l=640n nfin=84  ; 8.1 uA of the down reference, the matching loop adds the rest
Nnk    nk    nk    vss   vss   nmos_slvt l=1000n nfin=63 ; down reference, 9 fins a unit, long to lower gm/Id for match

* ============================================================================
* Matching loop
* ============================================================================
* A replica of the base units meets at rep, up against down. An amplifier
* holds rep at sel, a quiet copy of out, by adding current into the down
* reference, so up and down match at the output's own level. Without it the
* sources' output conductance moved up against down by 35 to 40 % a volt,
* 4 ps of offset over the acquisition range at ss. Ccomp makes actl the
* loop's dominant pole. The poles at nk (every down gate) and rep (the
* replica's high impedance) lie near the crossover, about 100 MHz at ff,
* so Rcomp adds a zero near 53 MHz that holds the phase margin there.
Npur   pur   pk    vdd   vdd   pmos_slvt l=640n nfin=56  ; replica of npub
Npsr   srpr  vss   pur   vdd   pmos_lvt l=20n nfin=4    ; replica of npsb
Npor   rep   vss   srpr  vdd   pmos_lvt l=20n nfin=6    ; replica of npup, on
Nnor   rep   vdd   srnr  vss   nmos_lvt l=20n nfin=4    ; replica of nndn, on
Nnsr   srnr  vdd   ndr   vss   nmos_lvt l=20n nfin=4    ; replica of nnsb
Nndr   ndr   nk    vss   vss   nmos_slvt l=1000n nfin=36 ; replica of nndb
Nnat   atail ibias vss   vss   nmos_lvt l=40n nfin=1    ; 0.7 uA amplifier tail
Nnar   afold sel   atail vss   nmos_slvt l=80n nfin=4   ; reference input, long for offset
Nnap   actl  rep   atail vss   nmos_slvt l=80n nfin=4   ; replica input
Npal   afold afold vdd   vdd   pmos_slvt l=80n nfin=2   ; mirror load
Npao   actl  afold vdd   vdd   pmos_slvt l=80n nfin=2   ; mirror load, output side
Npinj  nk    actl  vdd   vdd   pmos_slvt l=80n nfin=6   ; about 1 uA into the down reference
Rcomp  actl  zero  {15k*rfac}                           ; zero near 53 MHz
Ccomp  zero  vdd   {200f*cfac}                          ; dominant pole

* ============================================================================
* Code
* ============================================================================
* The pump gives 4 + k units on each side, I(3) (4 + k)/7 with I(3) about
* 9.5 uA. Every unit has a series switch of one fin, the base's always on, so
* every unit sees the same drop. The switches are lvt because off slvt
* switches leaked about 4 % of I(3) into code 0 at ss, and small because
* their capacitance on srcp and srcn turns the dump buffer's offset into
* charge at every edge.
Npi0   icpb0 icp0  vdd   vdd   pmos_lvt l=20n nfin=1    ; code bit inverter
Nni0   icpb0 icp0  vss   vss   nmos_lvt l=20n nfin=1    ; code bit inverter
Npi1   icpb1 icp1  vdd   vdd   pmos_lvt l=20n nfin=1    ; code bit inverter
Nni1   icpb1 icp1  vss   vss   nmos_lvt l=20n nfin=1    ; code bit inverter
Npi2   icpb2 icp2  vdd   vdd   pmos_lvt l=20n nfin=1    ; code bit inverter
Nni2   icpb2 icp2  vss   vss   nmos_lvt l=20n nfin=1    ; code bit inverter
Npi3   icpb3 icp3  vdd   vdd   pmos_lvt l=20n nfin=1    ; code bit inverter
Nni3   icpb3 icp3  vss   vss   nmos_lvt l=20n nfin=1    ; code bit inverter

* Up source, 14 fins a unit, long to lower gm/Id for match
Npub   pub   pk    vdd   vdd   pmos_slvt l=640n nfin=56  ; base, 4 units
Npu0   pu0   pk    vdd   vdd   pmos_slvt l=640n nfin=14  ; icp0, 1 unit
Npu1   pu1   pk    vdd   vdd   pmos_slvt l=640n nfin=28  ; icp1, 2 units
Npu2   pu2   pk    vdd   vdd   pmos_slvt l=640n nfin=56  ; icp2, 4 units
Npu3   pu3   pk    vdd   vdd   pmos_slvt l=640n nfin=112 ; icp3, 8 units
Npsb   srcp  vss   pub   vdd   pmos_lvt l=20n nfin=4    ; always on, one fin a unit
Nps0   srcp  icpb0 pu0   vdd   pmos_lvt l=20n nfin=1    ; code switch, one fin a unit
Nps1   srcp  icpb1 pu1   vdd   pmos_lvt l=20n nfin=2    ; code switch, one fin a unit
Nps2   srcp  icpb2 pu2   vdd   pmos_lvt l=20n nfin=4    ; code switch, one fin a unit
Nps3   srcp  icpb3 pu3   vdd   pmos_lvt l=20n nfin=8    ; code switch, one fin a unit

* Down source, 9 fins a unit, equal to nnk's, wide for headroom at vlo
Nndb   ndb   nk    vss   vss   nmos_slvt l=1000n nfin=36 ; base, 4 units
Nnd0   nd0   nk    vss   vss   nmos_slvt l=1000n nfin=9  ; icp0, 1 unit
Nnd1   nd1   nk    vss   vss   nmos_slvt l=1000n nfin=18 ; icp1, 2 units
Nnd2   nd2   nk    vss   vss   nmos_slvt l=1000n nfin=36 ; icp2, 4 units
Nnd3   nd3   nk    vss   vss   nmos_slvt l=1000n nfin=72 ; icp3, 8 units
Nnsb   srcn  vdd   ndb   vss   nmos_lvt l=20n nfin=4    ; always on, one fin a unit
Nns0   srcn  icp0  nd0   vss   nmos_lvt l=20n nfin=1    ; code switch, one fin a unit
Nns1   srcn  icp1  nd1   vss   nmos_lvt l=20n nfin=2    ; code switch, one fin a unit
Nns2   srcn  icp2  nd2   vss   nmos_lvt l=20n nfin=4    ; code switch, one fin a unit
Nns3   srcn  icp3  nd3   vss   nmos_lvt l=20n nfin=8    ; code switch, one fin a unit

* ============================================================================
* Steering switches
* ============================================================================
Npup   out   upb   srcp  vdd   pmos_lvt l=20n nfin=6    ; up current to out
Npud   dump  up    srcp  vdd   pmos_lvt l=20n nfin=6    ; up current to dump
Nndn   out   dn    srcn  vss   nmos_lvt l=20n nfin=4    ; down current from out
Nndd   dump  dnb   srcn  vss   nmos_lvt l=20n nfin=4    ; down current from dump

* ============================================================================
* Dump buffer and hold
* ============================================================================
* The buffer follows sel. Released, sel sees out through Rsel. In hold, sel
* is switched to a preset and dump is tied to out, and Rsel then carries no
* current, so out settles on the preset.
Rsel   out   sel   {2000k*rfac}
Nnip   fold  sel   tail  vss   nmos_slvt l=40n nfin=96  ; input, slvt to reach toward vlo, wide for offset
Nnin   dump  dump  tail  vss   nmos_slvt l=40n nfin=96  ; feedback input, matches nnip
Nplf   fold  fold  vdd   vdd   pmos_slvt l=40n nfin=96  ; mirror load, slvt keeps nnip saturated near vhi, wide for offset
Nplo   dump  fold  vdd   vdd   pmos_slvt l=40n nfin=101 ; mirror load, output side, 101 sets dump about 1 mV above out
Rtail  tail  vss   {3k*rfac}                             ; 49 to 85 uA, above the top code at every corner
Cdump  dump  vss   {100f*cfac}                           ; holds dump while one side has switched and the other not

* Preset select
Nmlo1  sel   hold1 sell  vdd   pmos_slvt l=20n nfin=1   ; hold1 = 0 branch
Nmhi1  sel   hold1 selh  vss   nmos_slvt l=20n nfin=1   ; hold1 = 1 branch
Nmlo0  sell  hold0 vml   vss   nmos_slvt l=20n nfin=1   ; hold = 1
Nmmd0  selh  hold0 vmid  vdd   pmos_slvt l=20n nfin=1   ; hold = 2
Nmhi0  selh  hold0 vmh   vss   nmos_slvt l=20n nfin=1   ; hold = 3

* Dump to out in hold
Nsh0   dump  hold0 out   vss   nmos_slvt l=20n nfin=8   ; hold = 1 or 3, slvt to pass vmh
Nsh1   dump  hold1 out   vss   nmos_slvt l=20n nfin=8   ; hold = 2 or 3, slvt to pass vmh

* Wire loads
Cwarr  arr   vss   {cwire}
Cwarh  arh   vss   {cwire}
Cwpk   pk    vss   {cwire}
Cwnk   nk    vss   {cwire}
Cwib0  icpb0 vss   {cwire}
Cwib1  icpb1 vss   {cwire}
Cwib2  icpb2 vss   {cwire}
Cwib3  icpb3 vss   {cwire}
Cwpub  pub   vss   {cwire}
Cwpu0  pu0   vss   {cwire}
Cwpu1  pu1   vss   {cwire}
Cwpu2  pu2   vss   {cwire}
Cwpu3  pu3   vss   {cwire}
Cwndb  ndb   vss   {cwire}
Cwnd0  nd0   vss   {cwire}
Cwnd1  nd1   vss   {cwire}
Cwnd2  nd2   vss   {cwire}
Cwnd3  nd3   vss   {cwire}
Cwsrcp srcp  vss   {cwire}
Cwsrcn srcn  vss   {cwire}
Cwdump dump  vss   {cwire}
Cwsel  sel   vss   {cwire}
Cwfold fold  vss   {cwire}
Cwtail tail  vss   {cwire}
Cwsell sell  vss   {cwire}
Cwpur  pur   vss   {cwire}
Cwsrpr srpr  vss   {cwire}
Cwrep  rep   vss   {cwire}
Cwsrnr srnr  vss   {cwire}
Cwndr  ndr   vss   {cwire}
Cwatl  atail vss   {cwire}
Cwafld afold vss   {cwire}
Cwactl actl  vss   {cwire}
Cwzero zero  vss   {cwire}
Cwselh selh  vss   {cwire}

.ends cp
