* ----------------------------------------------------------------------------
* bbpd.sp   Bang-bang sampler with ref delay trim
* ----------------------------------------------------------------------------

.subckt bbpd ref fb t0 t1 t2 t3 t4 t5 early vdd vss

* ============================================================================
* Ref path and trim
* ============================================================================
Nprin   refb        ref       vdd         vdd  pmos_lvt l=20n nfin=2   ; isolates ref from the trim load
Nnrin   refb        ref       vss         vss  nmos_lvt l=20n nfin=2   ; matches the pull-up
Nprd    refd        refb      vdd         vdd  pmos_lvt l=20n nfin=3   ; its current against the bank sets the step
Nnrd    refd        refb      vss         vss  nmos_lvt l=20n nfin=3   ; matches the pull-up
Ntrim0  t0          refd      t0          vdd  pmos_lvt l=40n nfin=2   ; LSB, about 0.55 ps at tt, two short fins for matching
Ntrim1  t1          refd      t1          vdd  pmos_lvt l=40n nfin=4   ; 2 LSB, as ntrim0
Ntrim2  t2          refd      t2          vdd  pmos_lvt l=80n nfin=4   ; 4 LSB, long for reach
Ntrim3  t3          refd      t3          vdd  pmos_lvt l=80n nfin=8   ; 8 LSB
Ntrim4  t4          refd      t4          vdd  pmos_lvt l=80n nfin=16  ; 16 LSB
Ntrim5  t5          refd      t5          vdd  pmos_lvt l=80n nfin=34  ; 32 LSB, 2 fins more for the carry at 31 to 32

* ============================================================================
* Fb path
* ============================================================================
* A copy of the ref path with the bank near its mid code load and a dummy
* for the clock gates on ref, so the two paths track over corners. At tt the
* threshold at t = 32 sits about 2 ps below the PFD and pump lock point,
* which the ring's current onto vctrl moves back by about 2 ps in the loop.
Npfin   fbb         fb        vdd         vdd  pmos_lvt l=20n nfin=2   ; copy of the ref input stage
Nnfin   fbb         fb        vss         vss  nmos_lvt l=20n nfin=2   ; copy of the ref input stage
Npfd    fbd         fbb       vdd         vdd  pmos_lvt l=20n nfin=3   ; copy of the trim driver
Nnfd    fbd         fbb       vss         vss  nmos_lvt l=20n nfin=3   ; copy of the trim driver
Nmaton  vdd         fbd       vdd         vdd  pmos_lvt l=80n nfin=32  ; trim bits on at mid code, less two
Nmatoff vss         fbd       vss         vdd  pmos_lvt l=80n nfin=33  ; trim bits off at mid code, and two
Nmatclk vss         fb        vss         vss  nmos_lvt l=20n nfin=9   ; tail and precharge gates on ref, fitted at tt

* ============================================================================
* Sense amplifier
* ============================================================================
* ref turns the tail on ahead of both delayed inputs, so the amplifier waits
* with both inputs low and the first of refd and fbd to rise wins. The legs
* have no precharge devices of their own and come up through the cross pair.
Nntail  tail        ref       vss         vss  nmos_lvt l=20n nfin=4   ; strong tail for a short aperture
Nnin    legset      fbd       tail        vss  nmos_lvt l=20n nfin=2   ; fb side
Nnref   legreset    refd      tail        vss  nmos_lvt l=20n nfin=2   ; ref side
Nnxset  setb        resetb    legset      vss  nmos_lvt l=20n nfin=2   ; regeneration
Nnxrst  resetb      setb      legreset    vss  nmos_lvt l=20n nfin=2   ; regeneration
Npxset  setb        resetb    vdd         vdd  pmos_lvt l=20n nfin=1   ; regeneration
Npxrst  resetb      setb      vdd         vdd  pmos_lvt l=20n nfin=1   ; regeneration
Nppset  setb        ref       vdd         vdd  pmos_lvt l=20n nfin=1   ; precharge
Npprst  resetb      ref       vdd         vdd  pmos_lvt l=20n nfin=1   ; precharge

* ============================================================================
* Output latch
* ============================================================================
* setb and resetb drive the bottom device of each NAND stack. On the top
* device their gate load changed with the held state and moved the threshold
* by 1.2 ps after each decision.
Npqset  early       setb      vdd         vdd  pmos_lvt l=20n nfin=1   ; NAND pull-up
Npqhold early       earlyb    vdd         vdd  pmos_lvt l=20n nfin=1   ; NAND pull-up
Nnqset  stackset    setb      vss         vss  nmos_lvt l=20n nfin=2   ; series pair, doubled
Nnqhold early       earlyb    stackset    vss  nmos_lvt l=20n nfin=2   ; series pair, doubled
Npbrst  earlyb      resetb    vdd         vdd  pmos_lvt l=20n nfin=1   ; NAND pull-up
Npbhold earlyb      early     vdd         vdd  pmos_lvt l=20n nfin=1   ; NAND pull-up
Nnbrst  stackreset  resetb    vss         vss  nmos_lvt l=20n nfin=2   ; series pair, doubled
Nnbhold earlyb      early     stackreset  vss  nmos_lvt l=20n nfin=2   ; series pair, doubled

* Wire loads
Cwrefb       refb        vss  {cwire}
Cwrefd       refd        vss  {cwire}
Cwfbb        fbb         vss  {cwire}
Cwfbd        fbd         vss  {cwire}
Cwtail       tail        vss  {cwire}
Cwlegset     legset      vss  {cwire}
Cwlegreset   legreset    vss  {cwire}
Cwsetb       setb        vss  {cwire}
Cwresetb     resetb      vss  {cwire}
Cwearlyb     earlyb      vss  {cwire}
Cwstackset   stackset    vss  {cwire}
Cwstackreset stackreset  vss  {cwire}

.ends bbpd
