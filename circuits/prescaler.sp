* ----------------------------------------------------------------------------
* prescaler.sp   TSPC divide-by-3/4 prescaler
* ----------------------------------------------------------------------------

.subckt prescaler clk mc out vdd vss

* ============================================================================
* First flip-flop, NAND gate merged into its input stage
* ============================================================================
* o1 follows NAND(out, o1 + mc): mc = 1 gives the Johnson loop (divide by 4),
* mc = 0 skips state 00 (divide by 3). mc is taken at the clk edge on which
* out falls, so it sets the length of the cycle that this edge starts.
Np1a   x1p   out   vdd   vdd   pmos_lvt l=20n nfin=2    ; gate pull-up, out branch
Np1b   x1q   o1    vdd   vdd   pmos_lvt l=20n nfin=3    ; gate pull-up, series pair
Np1c   x1p   mc    x1q   vdd   pmos_lvt l=20n nfin=3    ; gate pull-up, series pair
Np1d   x1    clk   x1p   vdd   pmos_lvt l=20n nfin=3    ; transparent while clk is low
Nn1a   x1    out   x1n   vss   nmos_lvt l=20n nfin=2    ; gate pull-down, series
Nn1b   x1n   o1    vss   vss   nmos_lvt l=20n nfin=2    ; gate pull-down, parallel pair
Nn1c   x1n   mc    vss   vss   nmos_lvt l=20n nfin=2    ; gate pull-down, parallel pair
Np1e   y1    clk   vdd   vdd   pmos_lvt l=20n nfin=2    ; precharge
Nn1d   y1    x1    y1n   vss   nmos_lvt l=20n nfin=3    ; evaluate, fast against the output dip
Nn1e   y1n   clk   vss   vss   nmos_lvt l=20n nfin=3    ; evaluate
Np1f   o1    y1    vdd   vdd   pmos_lvt l=20n nfin=2    ; output pull-up
Nn1f   o1    y1    o1n   vss   nmos_lvt l=20n nfin=2    ; output pull-down
Nn1g   o1n   clk   vss   vss   nmos_lvt l=20n nfin=2    ; output pull-down, clocked

* ============================================================================
* Second flip-flop
* ============================================================================
Np2a   x2p   o1    vdd   vdd   pmos_lvt l=20n nfin=2    ; input pull-up
Np2b   x2    clk   x2p   vdd   pmos_lvt l=20n nfin=2    ; transparent while clk is low
Nn2a   x2    o1    vss   vss   nmos_lvt l=20n nfin=2    ; input pull-down
Np2c   y2    clk   vdd   vdd   pmos_lvt l=20n nfin=2    ; precharge
Nn2b   y2    x2    y2n   vss   nmos_lvt l=20n nfin=3    ; evaluate, fast against the output dip
Nn2c   y2n   clk   vss   vss   nmos_lvt l=20n nfin=3    ; evaluate
Np2d   o2    y2    vdd   vdd   pmos_lvt l=20n nfin=2    ; output pull-up
Nn2d   o2    y2    o2n   vss   nmos_lvt l=20n nfin=2    ; output pull-down
Nn2e   o2n   clk   vss   vss   nmos_lvt l=20n nfin=2    ; output pull-down, clocked

* ============================================================================
* Output driver
* ============================================================================
* o2 floats while clk is low, so the counters are clocked from this static copy.
Np3    out   o2    vdd   vdd   pmos_lvt l=20n nfin=3    ; drives both counter clocks
Nn3    out   o2    vss   vss   nmos_lvt l=20n nfin=2    ; drives both counter clocks

* Wire loads
Cwx1p  x1p   vss   {cwire}
Cwx1q  x1q   vss   {cwire}
Cwx1   x1    vss   {cwire}
Cwx1n  x1n   vss   {cwire}
Cwy1   y1    vss   {cwire}
Cwy1n  y1n   vss   {cwire}
Cwo1   o1    vss   {cwire}
Cwo1n  o1n   vss   {cwire}
Cwx2p  x2p   vss   {cwire}
Cwx2   x2    vss   {cwire}
Cwy2   y2    vss   {cwire}
Cwy2n  y2n   vss   {cwire}
Cwo2   o2    vss   {cwire}
Cwo2n  o2n   vss   {cwire}

.ends prescaler
