* ----------------------------------------------------------------------------
* cp.sp   Current-steering charge pump with vctrl hold
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb icp0 icp1 icp2 hold0 hold1 vml vmid vmh ibias out vdd vss

* ============================================================================
* Current reference and code
* ============================================================================
* ibias is sourced by the bias cell into nref. The array copies (4 + k)/14 of
* it, so k = 0 to 7 gives 5.4 to 14.9 uA at the output, 9.5 uA at k = 3. The
* nominal sits there because the ring's local K_vco at vmid is about twice
* its slope between the window ends.
Nnref  ibias ibias vss   vss   nmos_lvt l=40n nfin=14   ; 9.5 uA input, one fin a unit
Nnbase arr   ibias vss   vss   nmos_lvt l=40n nfin=4    ; base, 4 units
Nnb0   a0    ibias vss   vss   nmos_lvt l=40n nfin=1    ; icp0, 1 unit
Nnb1   a1    ibias vss   vss   nmos_lvt l=40n nfin=2    ; icp1, 2 units
Nnb2   a2    ibias vss   vss   nmos_lvt l=40n nfin=4    ; icp2, 4 units
Nns0   arr   icp0  a0    vss   nmos_lvt l=20n nfin=1    ; code switch
Nns1   arr   icp1  a1    vss   nmos_lvt l=20n nfin=1    ; code switch
Nns2   arr   icp2  a2    vss   nmos_lvt l=20n nfin=2    ; code switch

* Pump off in hold
* Either hold bit opens this pair, pk then floats up and both sources turn off,
* so the pump does not fight the hold buffer.
Nph0   arh   hold0 arr   vdd   pmos_slvt l=20n nfin=4   ; series cut, slvt so arr stays above 0.1 V
Nph1   pk    hold1 arh   vdd   pmos_slvt l=20n nfin=4   ; series cut

* Source mirrors
Npk    pk    pk    vdd   vdd   pmos_slvt l=640n nfin=48  ; 4.75 uA at k = 3, long to lower gm/Id for match
Npsrc  srcp  pk    vdd   vdd   pmos_slvt l=640n nfin=96  ; up source, twice npk, slvt for headroom at vhi
Npk2   nk    pk    vdd   vdd   pmos_slvt l=640n nfin=93  ; 9.5 uA down reference, 93 not 96 sets up = down at vmid
Nnk    nk    nk    vss   vss   nmos_slvt l=1000n nfin=64 ; down reference, long to lower gm/Id for match
Nnsrc  srcn  nk    vss   vss   nmos_slvt l=1000n nfin=64 ; down source, equal to nnk, wide for headroom at vlo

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
Nnip   fold  sel   tail  vss   nmos_slvt l=40n nfin=32  ; input, slvt to reach toward vlo, wide for offset
Nnin   dump  dump  tail  vss   nmos_slvt l=40n nfin=32  ; feedback input, matches nnip
Nplf   fold  fold  vdd   vdd   pmos_slvt l=40n nfin=32  ; mirror load, slvt keeps nnip saturated near vhi
Nplo   dump  fold  vdd   vdd   pmos_slvt l=40n nfin=32  ; mirror load, output side
Rtail  tail  vss   {10k*rfac}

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
Cwa0   a0    vss   {cwire}
Cwa1   a1    vss   {cwire}
Cwa2   a2    vss   {cwire}
Cwarh  arh   vss   {cwire}
Cwpk   pk    vss   {cwire}
Cwnk   nk    vss   {cwire}
Cwsrcp srcp  vss   {cwire}
Cwsrcn srcn  vss   {cwire}
Cwdump dump  vss   {cwire}
Cwsel  sel   vss   {cwire}
Cwfold fold  vss   {cwire}
Cwtail tail  vss   {cwire}
Cwsell sell  vss   {cwire}
Cwselh selh  vss   {cwire}

.ends cp
