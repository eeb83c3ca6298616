* ----------------------------------------------------------------------------
* dtc.sp   7-bit varactor-loaded delay on the divided edge
* ----------------------------------------------------------------------------

.subckt dtc in c0 c1 c2 c3 c4 c5 c6 out vdd vss

* ============================================================================
* Ramp
* ============================================================================
Npin   inb   in    vdd   vdd   pmos_lvt l=20n nfin=2    ; sharp fall at inb, so the ramp starts cleanly
Nnin   inb   in    vss   vss   nmos_lvt l=20n nfin=2    ; matches the pull-up
Npramp ramp  inb   vdd   vdd   pmos_lvt l=40n nfin=2    ; sets the ramp current, long for output resistance
Nnramp ramp  inb   vss   vss   nmos_lvt l=20n nfin=2    ; resets the ramp between edges

* ============================================================================
* Varactor bank
* ============================================================================
* A bit at vdd holds the PMOS channel inverted while the ramp climbs to the
* restoring threshold, so c<k> = 1 adds delay. A bit at 0 leaves the device
* off. The bank's charge returns through the code lines, so they must be
* driven from low impedance.
Nvar0  c0    ramp  c0    vdd   pmos_lvt l=40n nfin=3    ; LSB, about 1.7 ps at tt
Nvar1  c1    ramp  c1    vdd   pmos_lvt l=40n nfin=6    ; 2 LSB
Nvar2  c2    ramp  c2    vdd   pmos_lvt l=40n nfin=12   ; 4 LSB
Nvar3  c3    ramp  c3    vdd   pmos_lvt l=40n nfin=24   ; 8 LSB
Nvar4  c4    ramp  c4    vdd   pmos_lvt l=40n nfin=48   ; 16 LSB
Nvar5  c5    ramp  c5    vdd   pmos_lvt l=40n nfin=96   ; 32 LSB
Nvar6  c6    ramp  c6    vdd   pmos_lvt l=40n nfin=192  ; 64 LSB

* ============================================================================
* Restoring stages
* ============================================================================
* The first stage's delay grows with the ramp time, which bows the INL. Three
* fins keep the bow near half an LSB for little extra ramp load.
Npsq   outb  ramp  vdd   vdd   pmos_lvt l=20n nfin=3    ; fast against the slowest ramp
Nnsq   outb  ramp  vss   vss   nmos_lvt l=20n nfin=3    ; matches the pull-up
Npout  out   outb  vdd   vdd   pmos_lvt l=20n nfin=3    ; drives the pfd and bbpd fb inputs
Nnout  out   outb  vss   vss   nmos_lvt l=20n nfin=3    ; matches the pull-up

* Wire loads
Cwinb  inb   vss   {cwire}
Cwramp ramp  vss   {cwire}
Cwoutb outb  vss   {cwire}

.ends dtc
