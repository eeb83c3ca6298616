* ----------------------------------------------------------------------------
* vco.sp   Three-stage starved ring with band bank
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- band bank
* band bit high switches its capacitor in and lowers the frequency
.subckt vco_bank node band0 band1 band2 band3 band4 band5 vdd vss
C0   node  x0  {7.2f*cfac}
C1   node  x1  {14.4f*cfac}
C2   node  x2  {28.8f*cfac}
C3   node  x3  {57.6f*cfac}
C4   node  x4  {115.2f*cfac}
C5   node  x5  {230.4f*cfac}

N0   x0  band0  vss  vss  nmos_lvt  l=20n  nfin=12   ; switch RC equal on every bit keeps the steps binary
N1   x1  band1  vss  vss  nmos_lvt  l=20n  nfin=24   ; twice bit 0
N2   x2  band2  vss  vss  nmos_lvt  l=20n  nfin=48   ; twice bit 1
N3   x3  band3  vss  vss  nmos_lvt  l=20n  nfin=96   ; twice bit 2
N4   x4  band4  vss  vss  nmos_lvt  l=20n  nfin=192  ; twice bit 3
N5   x5  band5  vss  vss  nmos_lvt  l=20n  nfin=384  ; twice bit 4

* An open switch would let its node swing below vss and half turn on, so
* each node is held at vdd through a resistor while the bit is low. The
* resistors scale with the capacitors, so every bit settles in about 1.5 ns
* after a band change.
R0   x0  vdd  {200k*rfac}
R1   x1  vdd  {100k*rfac}
R2   x2  vdd  {50k*rfac}
R3   x3  vdd  {25k*rfac}
R4   x4  vdd  {12.5k*rfac}
R5   x5  vdd  {6.25k*rfac}

Cwx0  x0  vss  {cwire}
Cwx1  x1  vss  {cwire}
Cwx2  x2  vss  {cwire}
Cwx3  x3  vss  {cwire}
Cwx4  x4  vss  {cwire}
Cwx5  x5  vss  {cwire}
.ends vco_bank

* ---------------------------------------------------------------- ring
.subckt vco vctrl band0 band1 band2 band3 band4 band5 en p0 p1 p2 vdd vss

* inverter stages
Np1  p1  p0  vdd   vdd  pmos_lvt  l=40n  nfin=288  ; twice minimum length for flicker, width for 3 mW
Nn1  p1  p0  foot  vss  nmos_lvt  l=40n  nfin=288  ; as the pull-up
Np2  p2  p1  vdd   vdd  pmos_lvt  l=40n  nfin=288  ; as stage 1
Nn2  p2  p1  foot  vss  nmos_lvt  l=40n  nfin=288  ; as stage 1
Np0  p0  p2  vdd   vdd  pmos_lvt  l=40n  nfin=288  ; as stage 1
Nn0  p0  p2  foot  vss  nmos_lvt  l=40n  nfin=288  ; as stage 1

* shared foot
* With en low the foot opens and the ring stops with every phase high.
Nfix  foot  en     tail  vss  nmos_lvt  l=40n  nfin=480   ; fixed share of the sink keeps the starving light
Nctl  foot  vctrl  tail  vss  nmos_lvt  l=40n  nfin=720   ; sets K_vco near 1.4 GHz/V at 8 GHz
Nen   tail  en     vss   vss  nmos_lvt  l=40n  nfin=1728  ; wide so it adds little to the foot

* fixed load
Cf0  p0  vss  {84f*cfac}
Cf1  p1  vss  {84f*cfac}
Cf2  p2  vss  {84f*cfac}

* band banks
Xbank0  p0  band0 band1 band2 band3 band4 band5  vdd vss  vco_bank
Xbank1  p1  band0 band1 band2 band3 band4 band5  vdd vss  vco_bank
Xbank2  p2  band0 band1 band2 band3 band4 band5  vdd vss  vco_bank

Cwfoot  foot  vss  {cwire}
Cwtail  tail  vss  {cwire}
.ends vco
