* ----------------------------------------------------------------------------
* retime.sp   VCO-clocked retiming flop for div
* ----------------------------------------------------------------------------

.subckt retime d clk q vdd vss

* ============================================================================
* TSPC flip-flop on the rising edge of clk
* ============================================================================
* div moves 40 to 75 ps after a rising VCO edge over the corners, which is
* close to the falling edge at 8.0 GHz. The flop therefore samples on the
* rising edge of clk and has no local inversion.
Npa    xp    d     vdd   vdd   pmos_lvt l=20n nfin=2    ; input pull-up
Npb    x     clk   xp    vdd   pmos_lvt l=20n nfin=2    ; transparent while clk is low
Nna    x     d     vss   vss   nmos_lvt l=20n nfin=2    ; input pull-down
Npc    y     clk   vdd   vdd   pmos_lvt l=20n nfin=2    ; precharge
Nnb    y     x     yn    vss   nmos_lvt l=20n nfin=3    ; evaluate, fast against the output dip
Nnc    yn    clk   vss   vss   nmos_lvt l=20n nfin=3    ; evaluate
Npd    qb    y     vdd   vdd   pmos_lvt l=20n nfin=2    ; output pull-up
Nnd    qb    y     qn    vss   nmos_lvt l=20n nfin=2    ; output pull-down
Nne    qn    clk   vss   vss   nmos_lvt l=20n nfin=2    ; output pull-down, clocked

* ============================================================================
* Output driver
* ============================================================================
Npq    q     qb    vdd   vdd   pmos_lvt l=20n nfin=3    ; drives the DTC input
Nnq    q     qb    vss   vss   nmos_lvt l=20n nfin=2    ; drives the DTC input

* Wire loads
Cwxp   xp    vss   {cwire}
Cwx    x     vss   {cwire}
Cwy    y     vss   {cwire}
Cwyn   yn    vss   {cwire}
Cwqb   qb    vss   {cwire}
Cwqn   qn    vss   {cwire}

.ends retime
