* ----------------------------------------------------------------------------
* pfd.sp   Tri-state phase-frequency detector with delayed reset
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ============================================================================
* Input buffers
* ============================================================================
* The flip-flops trip near 75 % of vdd, so an unbuffered input made the
* offset follow the edge rate that drives it (2.5 ps for each 10 ps of ref
* edge). Matched inverter pairs trip near vdd/2 and give both flip-flops
* the same edge.
Npib1  refb  ref   vdd   vdd   pmos_lvt l=20n nfin=2    ; ref buffer
Nnib1  refb  ref   vss   vss   nmos_lvt l=20n nfin=2    ; ref buffer
Npib2  refi  refb  vdd   vdd   pmos_lvt l=20n nfin=3    ; ref buffer
Nnib2  refi  refb  vss   vss   nmos_lvt l=20n nfin=3    ; ref buffer
Npfb1  fbb   fb    vdd   vdd   pmos_lvt l=20n nfin=2    ; fb buffer
Nnfb1  fbb   fb    vss   vss   nmos_lvt l=20n nfin=2    ; fb buffer
Npfb2  fbi   fbb   vdd   vdd   pmos_lvt l=20n nfin=3    ; fb buffer
Nnfb2  fbi   fbb   vss   vss   nmos_lvt l=20n nfin=3    ; fb buffer

* ============================================================================
* Reference flip-flop
* ============================================================================
* armu is precharged while ref is low and discharged by rst, so a rising ref
* pulls upb low only once per reset. The keeper gives upb a defined high level
* at power-up and in DC, which the operating point needs.
Npau   armu  refi  vdd   vdd   pmos_lvt l=20n nfin=1    ; rearms while ref is low
Nnau   armu  rst   vss   vss   nmos_lvt l=20n nfin=2    ; wins against npau if ref is already low
Npbu   upb   armu  vdd   vdd   pmos_lvt l=20n nfin=2    ; clears up after reset
Nnbu   upb   refi  mu    vss   nmos_lvt l=20n nfin=2    ; sets up on the ref edge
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
Npad   armd  fbi   vdd   vdd   pmos_lvt l=20n nfin=1    ; rearms while fb is low
Nnad   armd  rst   vss   vss   nmos_lvt l=20n nfin=2    ; wins against npad if fb is already low
Npbd   qbd   armd  vdd   vdd   pmos_lvt l=20n nfin=2    ; clears dn after reset
Nnbd   qbd   fbi   md    vss   nmos_lvt l=20n nfin=2    ; sets dn on the fb edge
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
Cwrefb refb  vss   {cwire}
Cwrefi refi  vss   {cwire}
Cwfbb  fbb   vss   {cwire}
Cwfbi  fbi   vss   {cwire}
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
