* ----------------------------------------------------------------------------
* pfd.sp   Tri-state phase-frequency detector with delayed reset
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ============================================================================
* Reference flip-flop
* ============================================================================
* armu is precharged while ref is low and discharged by rst, so a rising ref
* pulls upb low only once per reset. The keeper gives upb a defined high level
* at power-up and in DC, which the operating point needs.
Npau   armu  ref   vdd   vdd   pmos_lvt l=20n nfin=1    ; rearms while ref is low
Nnau   armu  rst   vss   vss   nmos_lvt l=20n nfin=2    ; wins against npau if ref is already low
Npbu   upb   armu  vdd   vdd   pmos_lvt l=20n nfin=2    ; clears up after reset
Nnbu   upb   ref   mu    vss   nmos_lvt l=20n nfin=2    ; sets up on the ref edge
Nncu   mu    armu  vss   vss   nmos_lvt l=20n nfin=2    ; only when armed
Npku   upb   up    vdd   vdd   pmos_lvt l=40n nfin=1    ; weak keeper, holds upb high between edges
Npou   up    upb   vdd   vdd   pmos_lvt l=20n nfin=2    ; up driver
Nnou   up    upb   vss   vss   nmos_lvt l=20n nfin=2    ; up driver

* ============================================================================
* Feedback flip-flop
* ============================================================================
* upb is the storage node itself, while dnb comes one inverter after dn. In
* both halves the switch to out then moves one stage ahead of the switch to
* dump, so up and dn lose the same charge at their edges. Complements of equal
* delay on both sides gave a 7 ps static offset.
Npad   armd  fb    vdd   vdd   pmos_lvt l=20n nfin=1    ; rearms while fb is low
Nnad   armd  rst   vss   vss   nmos_lvt l=20n nfin=2    ; wins against npad if fb is already low
Npbd   qbd   armd  vdd   vdd   pmos_lvt l=20n nfin=2    ; clears dn after reset
Nnbd   qbd   fb    md    vss   nmos_lvt l=20n nfin=2    ; sets dn on the fb edge
Nncd   md    armd  vss   vss   nmos_lvt l=20n nfin=2    ; only when armed
Npkd   qbd   dn    vdd   vdd   pmos_lvt l=40n nfin=1    ; weak keeper, holds qbd high between edges
Npod   dn    qbd   vdd   vdd   pmos_lvt l=20n nfin=2    ; dn driver
Nnod   dn    qbd   vss   vss   nmos_lvt l=20n nfin=2    ; dn driver
Npid   dnb   dn    vdd   vdd   pmos_lvt l=20n nfin=2    ; complement for the steering pair
Nnid   dnb   dn    vss   vss   nmos_lvt l=20n nfin=2    ; complement for the steering pair

* ============================================================================
* Reset path
* ============================================================================
* The two inverters after the NOR stretch the overlap of up and dn to about
* 40 ps, so the pump switches settle even for a zero phase error.
Npr1   rn1   upb   vdd   vdd   pmos_lvt l=40n nfin=1    ; nor, series pull-up, long for delay
Npr2   both  qbd   rn1   vdd   pmos_lvt l=40n nfin=1    ; nor, series pull-up, long for delay
Nnr1   both  upb   vss   vss   nmos_lvt l=20n nfin=1    ; nor pull-down
Nnr2   both  qbd   vss   vss   nmos_lvt l=20n nfin=1    ; nor pull-down
Npd1   rstb  both  vdd   vdd   pmos_lvt l=40n nfin=1    ; delay stage, long for delay
Nnd1   rstb  both  vss   vss   nmos_lvt l=40n nfin=1    ; delay stage, long for delay
Npd2   rst   rstb  vdd   vdd   pmos_lvt l=20n nfin=2    ; drives both disarm devices
Nnd2   rst   rstb  vss   vss   nmos_lvt l=20n nfin=2    ; drives both disarm devices

* Wire loads
Cwarmu armu  vss   {cwire}
Cwmu   mu    vss   {cwire}
Cwarmd armd  vss   {cwire}
Cwqbd  qbd   vss   {cwire}
Cwmd   md    vss   {cwire}
Cwrn1  rn1   vss   {cwire}
Cwboth both  vss   {cwire}
Cwrstb rstb  vss   {cwire}
Cwrst  rst   vss   {cwire}

.ends pfd
