* ----------------------------------------------------------------------------
* pcounter.sp   TSPC program counter, Johnson ring loaded with P
* ----------------------------------------------------------------------------

.subckt pcounter clk p0 p1 p2 p3 div vdd vss

* ============================================================================
* Local clock
* ============================================================================
* The ring counts on the falling edge of clk, the prescaler edge that also
* takes mc, so every count has a whole prescaler cycle to settle.
Npk    ck    clk   vdd   vdd   pmos_lvt l=20n nfin=3    ; twelve clocked gates
Nnk    ck    clk   vss   vss   nmos_lvt l=20n nfin=2    ; twelve clocked gates

* ============================================================================
* Stage 0, Johnson feedback and load of p2
* ============================================================================
* The ring state is q0 = !o0, q1 = o1, q2 = !o2, q3 = o3. From the terminal
* state (q3..q0 = 1000) it loads 0 0 L1 L0 with L0 = p2 and L1 = !(p0 | p3),
* which gives 8, 7 or 6 states for P = 8, 7 or 6. Other codes of P are not
* decoded (p1 is unused), which is safe only because the logic refuses any
* ratio outside 20.0 to 25.6.
Np0a   x0p   o3b   vdd   vdd   pmos_lvt l=20n nfin=2    ; pull-up, series with the pair
Np0b   x0q   div   x0p   vdd   pmos_lvt l=20n nfin=2    ; pull-up, parallel pair
Np0c   x0q   p2    x0p   vdd   pmos_lvt l=20n nfin=2    ; pull-up, parallel pair
Np0d   x0    ck    x0q   vdd   pmos_lvt l=20n nfin=2    ; transparent while ck is low
Nn0a   x0    o3b   vss   vss   nmos_lvt l=20n nfin=1    ; feedback pull-down
Nn0b   x0    div   x0n   vss   nmos_lvt l=20n nfin=1    ; load pull-down, series
Nn0c   x0n   p2    vss   vss   nmos_lvt l=20n nfin=1    ; load pull-down, series
Np0e   y0    ck    vdd   vdd   pmos_lvt l=20n nfin=1    ; precharge
Nn0d   y0    x0    y0n   vss   nmos_lvt l=20n nfin=2    ; evaluate
Nn0e   y0n   ck    vss   vss   nmos_lvt l=20n nfin=2    ; evaluate
Np0f   o0    y0    vdd   vdd   pmos_lvt l=20n nfin=1    ; output pull-up
Nn0f   o0    y0    o0n   vss   nmos_lvt l=20n nfin=1    ; output pull-down
Nn0g   o0n   ck    vss   vss   nmos_lvt l=20n nfin=1    ; output pull-down, clocked

* ============================================================================
* Stage 1, load of L1
* ============================================================================
Np1a   x1p   o0    vdd   vdd   pmos_lvt l=20n nfin=1    ; pull-up, parallel to the stack
Np1b   x1q   tb    vdd   vdd   pmos_lvt l=20n nfin=2    ; pull-up stack
Np1c   x1r   p0    x1q   vdd   pmos_lvt l=20n nfin=2    ; pull-up stack
Np1d   x1p   p3    x1r   vdd   pmos_lvt l=20n nfin=2    ; pull-up stack
Np1e   x1    ck    x1p   vdd   pmos_lvt l=20n nfin=2    ; transparent while ck is low
Nn1a   x1    o0    x1n   vss   nmos_lvt l=20n nfin=2    ; pull-down, series
Nn1b   x1n   tb    vss   vss   nmos_lvt l=20n nfin=2    ; pull-down, parallel triple
Nn1c   x1n   p0    vss   vss   nmos_lvt l=20n nfin=2    ; pull-down, parallel triple
Nn1d   x1n   p3    vss   vss   nmos_lvt l=20n nfin=2    ; pull-down, parallel triple
Np1f   y1    ck    vdd   vdd   pmos_lvt l=20n nfin=1    ; precharge
Nn1e   y1    x1    y1n   vss   nmos_lvt l=20n nfin=2    ; evaluate
Nn1f   y1n   ck    vss   vss   nmos_lvt l=20n nfin=2    ; evaluate
Np1g   o1    y1    vdd   vdd   pmos_lvt l=20n nfin=1    ; output pull-up
Nn1g   o1    y1    o1n   vss   nmos_lvt l=20n nfin=1    ; output pull-down
Nn1h   o1n   ck    vss   vss   nmos_lvt l=20n nfin=1    ; output pull-down, clocked

* ============================================================================
* Stage 2, cleared in the terminal state
* ============================================================================
* Clearing q2 on the load, with q0 in the decode, brings each of the eight
* states outside the Johnson sequence back into it within a few counts.
Np2a   x2p   o1    vdd   vdd   pmos_lvt l=20n nfin=1    ; pull-up, parallel pair
Np2b   x2p   tb    vdd   vdd   pmos_lvt l=20n nfin=1    ; pull-up, parallel pair
Np2c   x2    ck    x2p   vdd   pmos_lvt l=20n nfin=2    ; transparent while ck is low
Nn2a   x2    o1    x2n   vss   nmos_lvt l=20n nfin=2    ; pull-down, series
Nn2b   x2n   tb    vss   vss   nmos_lvt l=20n nfin=2    ; pull-down, series
Np2d   y2    ck    vdd   vdd   pmos_lvt l=20n nfin=1    ; precharge
Nn2c   y2    x2    y2n   vss   nmos_lvt l=20n nfin=2    ; evaluate
Nn2d   y2n   ck    vss   vss   nmos_lvt l=20n nfin=2    ; evaluate
Np2e   o2    y2    vdd   vdd   pmos_lvt l=20n nfin=1    ; output pull-up
Nn2e   o2    y2    o2n   vss   nmos_lvt l=20n nfin=1    ; output pull-down
Nn2f   o2n   ck    vss   vss   nmos_lvt l=20n nfin=1    ; output pull-down, clocked

* ============================================================================
* Stage 3
* ============================================================================
Np3a   x3p   o2    vdd   vdd   pmos_lvt l=20n nfin=1    ; input pull-up
Np3b   x3    ck    x3p   vdd   pmos_lvt l=20n nfin=1    ; transparent while ck is low
Nn3a   x3    o2    vss   vss   nmos_lvt l=20n nfin=1    ; input pull-down
Np3c   y3    ck    vdd   vdd   pmos_lvt l=20n nfin=1    ; precharge
Nn3b   y3    x3    y3n   vss   nmos_lvt l=20n nfin=2    ; evaluate
Nn3c   y3n   ck    vss   vss   nmos_lvt l=20n nfin=2    ; evaluate
Np3d   o3    y3    vdd   vdd   pmos_lvt l=20n nfin=1    ; output pull-up
Nn3d   o3    y3    o3n   vss   nmos_lvt l=20n nfin=1    ; output pull-down
Nn3e   o3n   ck    vss   vss   nmos_lvt l=20n nfin=1    ; output pull-down, clocked
Np3f   o3b   o3    vdd   vdd   pmos_lvt l=20n nfin=1    ; static copy for the feedback
Nn3f   o3b   o3    vss   vss   nmos_lvt l=20n nfin=1    ; static copy for the feedback

* ============================================================================
* Terminal state decode
* ============================================================================
* div is high for the terminal count alone, one prescaler cycle that always
* divides by 3. Only one of o3, o2 and o0 moves on any count in the sequence,
* so div cannot glitch.
*
* p (and s in the swallow counter) are sampled on the count that ends the div
* pulse, the VCO edge three periods after the one that raised div. A word
* written on the falling edge of div_clk therefore misses that sample and
* sets the interval from the next div rising edge to the one after it.
Np4a   tb    o3    vdd   vdd   pmos_lvt l=20n nfin=1    ; nand3 pull-up
Np4b   tb    o2    vdd   vdd   pmos_lvt l=20n nfin=1    ; nand3 pull-up
Np4c   tb    o0    vdd   vdd   pmos_lvt l=20n nfin=1    ; nand3 pull-up
Nn4a   tb    o3    t1n   vss   nmos_lvt l=20n nfin=2    ; nand3 stack
Nn4b   t1n   o2    t2n   vss   nmos_lvt l=20n nfin=2    ; nand3 stack
Nn4c   t2n   o0    vss   vss   nmos_lvt l=20n nfin=2    ; nand3 stack
Np4d   div   tb    vdd   vdd   pmos_lvt l=20n nfin=3    ; drives retime and scounter
Nn4d   div   tb    vss   vss   nmos_lvt l=20n nfin=2    ; drives retime and scounter

* Wire loads
Cwck   ck    vss   {cwire}
Cwx0p  x0p   vss   {cwire}
Cwx0q  x0q   vss   {cwire}
Cwx0   x0    vss   {cwire}
Cwx0n  x0n   vss   {cwire}
Cwy0   y0    vss   {cwire}
Cwy0n  y0n   vss   {cwire}
Cwo0   o0    vss   {cwire}
Cwo0n  o0n   vss   {cwire}
Cwx1p  x1p   vss   {cwire}
Cwx1q  x1q   vss   {cwire}
Cwx1r  x1r   vss   {cwire}
Cwx1   x1    vss   {cwire}
Cwx1n  x1n   vss   {cwire}
Cwy1   y1    vss   {cwire}
Cwy1n  y1n   vss   {cwire}
Cwo1   o1    vss   {cwire}
Cwo1n  o1n   vss   {cwire}
Cwx2p  x2p   vss   {cwire}
Cwx2   x2    vss   {cwire}
Cwx2n  x2n   vss   {cwire}
Cwy2   y2    vss   {cwire}
Cwy2n  y2n   vss   {cwire}
Cwo2   o2    vss   {cwire}
Cwo2n  o2n   vss   {cwire}
Cwx3p  x3p   vss   {cwire}
Cwx3   x3    vss   {cwire}
Cwy3   y3    vss   {cwire}
Cwy3n  y3n   vss   {cwire}
Cwo3   o3    vss   {cwire}
Cwo3n  o3n   vss   {cwire}
Cwo3b  o3b   vss   {cwire}
Cwtb   tb    vss   {cwire}
Cwt1n  t1n   vss   {cwire}
Cwt2n  t2n   vss   {cwire}

.ends pcounter
