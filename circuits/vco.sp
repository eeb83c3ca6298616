* ----------------------------------------------------------------------------
* vco.sp   Three-stage starved ring with band bank
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- band bank
* band bit high switches its capacitor in and lowers the frequency
.subckt vco_bank node band0 band1 band2 band3 band4 band5 vdd vss
C0   node  x0  {8.64f*cfac}
C1   node  x1  {17.28f*cfac}
C2   node  x2  {34.56f*cfac}
C3   node  x3  {69.12f*cfac}
C4   node  x4  {138.24f*cfac}
C5   node  x5  {276.48f*cfac}

N0   x0  band0  vss  vss  nmos_lvt  l=20n  nfin=14   ; switch RC equal on every bit keeps the steps binary
N1   x1  band1  vss  vss  nmos_lvt  l=20n  nfin=28   ; twice bit 0
N2   x2  band2  vss  vss  nmos_lvt  l=20n  nfin=56   ; twice bit 1
N3   x3  band3  vss  vss  nmos_lvt  l=20n  nfin=112  ; twice bit 2
N4   x4  band4  vss  vss  nmos_lvt  l=20n  nfin=224  ; twice bit 3
N5   x5  band5  vss  vss  nmos_lvt  l=20n  nfin=448  ; twice bit 4

* An open switch would let its node swing below vss and half turn on, so
* each node is held at vdd through a resistor while the bit is low. The
* resistors scale with the capacitors, so every bit settles in about 1.5 ns
* after a band change.
R0   x0  vdd  {167k*rfac}
R1   x1  vdd  {83.3k*rfac}
R2   x2  vdd  {41.7k*rfac}
R3   x3  vdd  {20.8k*rfac}
R4   x4  vdd  {10.4k*rfac}
R5   x5  vdd  {5.21k*rfac}

Cwx0  x0  vss  {cwire}
Cwx1  x1  vss  {cwire}
Cwx2  x2  vss  {cwire}
Cwx3  x3  vss  {cwire}
Cwx4  x4  vss  {cwire}
Cwx5  x5  vss  {cwire}
.ends vco_bank

* ---------------------------------------------------------------- ring
.subckt vco vctrl vfix band0 band1 band2 band3 band4 band5 en p0 p1 p2 vdd vss

* inverter stages
Np1  p1  p0  vdd   vdd  pmos_lvt  l=40n  nfin=432  ; twice minimum length for flicker, width for 3 mW
Nn1  p1  p0  foot  vss  nmos_lvt  l=40n  nfin=432  ; as the pull-up
Np2  p2  p1  vdd   vdd  pmos_lvt  l=40n  nfin=432  ; as stage 1
Nn2  p2  p1  foot  vss  nmos_lvt  l=40n  nfin=432  ; as stage 1
Np0  p0  p2  vdd   vdd  pmos_lvt  l=40n  nfin=432  ; as stage 1
Nn0  p0  p2  foot  vss  nmos_lvt  l=40n  nfin=432  ; as stage 1

* shared foot
* With en low the foot opens and the ring stops with every phase high. At
* the slow path's preset Nfix starves the ring to about 0.85 of its unstarved
* frequency, so that vfix has range on both sides of it.
Nfix  foot  vfix   tail  vss  nmos_lvt  l=40n  nfin=2160  ; fixed share of the sink, set by the slow path
Nctl  foot  vctrl  tail  vss  nmos_slvt l=40n  nfin=96    ; slvt so it still conducts at the bottom of the vctrl window
Nen   tail  en     vss   vss  nmos_lvt  l=40n  nfin=2592  ; wide so it adds little to the foot

* fixed load
* The starved ring is slow at ss, where 8.0 GHz falls among the first bands
* and their steps are the largest. Ring, fixed load and bank are sized
* together so that those steps stay inside the vctrl window.
Cf0  p0  vss  {90f*cfac}
Cf1  p1  vss  {90f*cfac}
Cf2  p2  vss  {90f*cfac}

* band banks
Xbank0  p0  band0 band1 band2 band3 band4 band5  vdd vss  vco_bank
Xbank1  p1  band0 band1 band2 band3 band4 band5  vdd vss  vco_bank
Xbank2  p2  band0 band1 band2 band3 band4 band5  vdd vss  vco_bank

Cwfoot  foot  vss  {cwire}
Cwtail  tail  vss  {cwire}
.ends vco
