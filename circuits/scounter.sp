* ----------------------------------------------------------------------------
* scounter.sp   TSPC swallow counter driving the prescaler modulus
* ----------------------------------------------------------------------------

.subckt scounter clk div s0 s1 mc vdd vss

* ============================================================================
* Local clock
* ============================================================================
Npk    ck    clk   vdd   vdd   pmos_lvt l=20n nfin=2    ; six clocked gates
Nnk    ck    clk   vss   vss   nmos_lvt l=20n nfin=1    ; six clocked gates

* ============================================================================
* Second count, r1 = div & s1
* ============================================================================
* The pair is a two-bit shift register loaded with S as a thermometer code
* (r0 = S >= 1, r1 = S >= 2) on the count that ends the div pulse, with zeros
* shifted in behind. mc follows r0 and is taken by the prescaler one count
* later, so cycles 2 to S + 1 after the load divide by 4. S = 0 loads zeros
* and mc stays low, and S = 3 counts as 2.
Np1a   u     div   vdd   vdd   pmos_lvt l=20n nfin=1    ; nand pull-up
Np1b   u     s1    vdd   vdd   pmos_lvt l=20n nfin=1    ; nand pull-up
Nn1a   u     div   un    vss   nmos_lvt l=20n nfin=1    ; nand stack
Nn1b   un    s1    vss   vss   nmos_lvt l=20n nfin=1    ; nand stack
Np1c   x1p   u     vdd   vdd   pmos_lvt l=20n nfin=1    ; input pull-up
Np1d   x1    ck    x1p   vdd   pmos_lvt l=20n nfin=1    ; transparent while ck is low
Nn1c   x1    u     vss   vss   nmos_lvt l=20n nfin=1    ; input pull-down
Np1e   y1    ck    vdd   vdd   pmos_lvt l=20n nfin=1    ; precharge
Nn1d   y1    x1    y1n   vss   nmos_lvt l=20n nfin=2    ; evaluate
Nn1e   y1n   ck    vss   vss   nmos_lvt l=20n nfin=2    ; evaluate
Np1f   r1    y1    vdd   vdd   pmos_lvt l=20n nfin=1    ; output pull-up
Nn1f   r1    y1    r1n   vss   nmos_lvt l=20n nfin=1    ; output pull-down
Nn1g   r1n   ck    vss   vss   nmos_lvt l=20n nfin=1    ; output pull-down, clocked

* ============================================================================
* First count, r0 = div & (s0 | s1) | r1
* ============================================================================
Np0a   x0p   r1    vdd   vdd   pmos_lvt l=20n nfin=2    ; pull-up, series with the rest
Np0b   x0q   div   x0p   vdd   pmos_lvt l=20n nfin=2    ; pull-up, parallel to the pair
Np0c   x0r   s0    x0p   vdd   pmos_lvt l=20n nfin=2    ; pull-up, series pair
Np0d   x0q   s1    x0r   vdd   pmos_lvt l=20n nfin=2    ; pull-up, series pair
Np0e   x0    ck    x0q   vdd   pmos_lvt l=20n nfin=2    ; transparent while ck is low
Nn0a   x0    r1    vss   vss   nmos_lvt l=20n nfin=1    ; shift pull-down
Nn0b   x0    div   x0n   vss   nmos_lvt l=20n nfin=1    ; load pull-down, series
Nn0c   x0n   s0    vss   vss   nmos_lvt l=20n nfin=1    ; load pull-down, parallel pair
Nn0d   x0n   s1    vss   vss   nmos_lvt l=20n nfin=1    ; load pull-down, parallel pair
Np0f   y0    ck    vdd   vdd   pmos_lvt l=20n nfin=1    ; precharge
Nn0e   y0    x0    y0n   vss   nmos_lvt l=20n nfin=2    ; evaluate
Nn0f   y0n   ck    vss   vss   nmos_lvt l=20n nfin=2    ; evaluate
Np0g   r0b   y0    vdd   vdd   pmos_lvt l=20n nfin=1    ; output pull-up
Nn0g   r0b   y0    r0n   vss   nmos_lvt l=20n nfin=1    ; output pull-down
Nn0h   r0n   ck    vss   vss   nmos_lvt l=20n nfin=1    ; output pull-down, clocked

* ============================================================================
* Modulus output
* ============================================================================
* r0b floats while ck is low, and the prescaler takes mc on a VCO edge, so
* mc is a static copy.
Npm    mc    r0b   vdd   vdd   pmos_lvt l=20n nfin=2    ; drives the prescaler gate
Nnm    mc    r0b   vss   vss   nmos_lvt l=20n nfin=1    ; drives the prescaler gate

* Wire loads
Cwck   ck    vss   {cwire}
Cwu    u     vss   {cwire}
Cwun   un    vss   {cwire}
Cwx1p  x1p   vss   {cwire}
Cwx1   x1    vss   {cwire}
Cwy1   y1    vss   {cwire}
Cwy1n  y1n   vss   {cwire}
Cwr1   r1    vss   {cwire}
Cwr1n  r1n   vss   {cwire}
Cwx0p  x0p   vss   {cwire}
Cwx0q  x0q   vss   {cwire}
Cwx0r  x0r   vss   {cwire}
Cwx0   x0    vss   {cwire}
Cwx0n  x0n   vss   {cwire}
Cwy0   y0    vss   {cwire}
Cwy0n  y0n   vss   {cwire}
Cwr0b  r0b   vss   {cwire}
Cwr0n  r0n   vss   {cwire}

.ends scounter
