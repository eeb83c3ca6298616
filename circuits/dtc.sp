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
* A line at vdd holds its PMOS channel inverted while the ramp climbs to the
* restoring threshold, so c<k> = 1 adds delay. A line at 0 leaves the device
* off.
Nvar0  line0 ramp  line0 vdd   pmos_lvt l=40n nfin=3    ; LSB, about 1.7 ps at tt
Nvar1  line1 ramp  line1 vdd   pmos_lvt l=40n nfin=6    ; 2 LSB
Nvar2  line2 ramp  line2 vdd   pmos_lvt l=40n nfin=12   ; 4 LSB
Nvar3  line3 ramp  line3 vdd   pmos_lvt l=40n nfin=24   ; 8 LSB
Nvar4  line4 ramp  line4 vdd   pmos_lvt l=40n nfin=48   ; 16 LSB
Nvar5  line5 ramp  line5 vdd   pmos_lvt l=40n nfin=96   ; 32 LSB
Nvar6  line6 ramp  line6 vdd   pmos_lvt l=40n nfin=192  ; 64 LSB

* ============================================================================
* Line drivers
* ============================================================================
* The bank's charge returns through its lines while the ramp rises. Fed
* straight through the logic's 1 kOhm, the MSB line bounced and the DNL at
* code 64 reached -6 LSB. Each line is driven here by an inverter of one fin
* per three varactor fins, so every line has the same time constant and the
* bits keep their binary ratio.
Nppre0 cb0   c0    vdd   vdd   pmos_lvt l=20n nfin=1    ; smallest, light load on the code line
Nnpre0 cb0   c0    vss   vss   nmos_lvt l=20n nfin=1    ; smallest, light load on the code line
Nppre1 cb1   c1    vdd   vdd   pmos_lvt l=20n nfin=1    ; smallest, light load on the code line
Nnpre1 cb1   c1    vss   vss   nmos_lvt l=20n nfin=1    ; smallest, light load on the code line
Nppre2 cb2   c2    vdd   vdd   pmos_lvt l=20n nfin=1    ; smallest, light load on the code line
Nnpre2 cb2   c2    vss   vss   nmos_lvt l=20n nfin=1    ; smallest, light load on the code line
Nppre3 cb3   c3    vdd   vdd   pmos_lvt l=20n nfin=1    ; fanout of 8 into the line driver
Nnpre3 cb3   c3    vss   vss   nmos_lvt l=20n nfin=1    ; fanout of 8 into the line driver
Nppre4 cb4   c4    vdd   vdd   pmos_lvt l=20n nfin=2    ; fanout of 8 into the line driver
Nnpre4 cb4   c4    vss   vss   nmos_lvt l=20n nfin=2    ; fanout of 8 into the line driver
Nppre5 cb5   c5    vdd   vdd   pmos_lvt l=20n nfin=4    ; fanout of 8 into the line driver
Nnpre5 cb5   c5    vss   vss   nmos_lvt l=20n nfin=4    ; fanout of 8 into the line driver
Nppre6 cb6   c6    vdd   vdd   pmos_lvt l=20n nfin=8    ; fanout of 8 into the line driver
Nnpre6 cb6   c6    vss   vss   nmos_lvt l=20n nfin=8    ; fanout of 8 into the line driver
Npln0  line0 cb0   vdd   vdd   pmos_lvt l=20n nfin=1    ; a third of the varactor fins
Nnln0  line0 cb0   vss   vss   nmos_lvt l=20n nfin=1    ; a third of the varactor fins
Npln1  line1 cb1   vdd   vdd   pmos_lvt l=20n nfin=2    ; a third of the varactor fins
Nnln1  line1 cb1   vss   vss   nmos_lvt l=20n nfin=2    ; a third of the varactor fins
Npln2  line2 cb2   vdd   vdd   pmos_lvt l=20n nfin=4    ; a third of the varactor fins
Nnln2  line2 cb2   vss   vss   nmos_lvt l=20n nfin=4    ; a third of the varactor fins
Npln3  line3 cb3   vdd   vdd   pmos_lvt l=20n nfin=8    ; a third of the varactor fins
Nnln3  line3 cb3   vss   vss   nmos_lvt l=20n nfin=8    ; a third of the varactor fins
Npln4  line4 cb4   vdd   vdd   pmos_lvt l=20n nfin=16   ; a third of the varactor fins
Nnln4  line4 cb4   vss   vss   nmos_lvt l=20n nfin=16   ; a third of the varactor fins
Npln5  line5 cb5   vdd   vdd   pmos_lvt l=20n nfin=32   ; a third of the varactor fins
Nnln5  line5 cb5   vss   vss   nmos_lvt l=20n nfin=32   ; a third of the varactor fins
Npln6  line6 cb6   vdd   vdd   pmos_lvt l=20n nfin=64   ; a third of the varactor fins
Nnln6  line6 cb6   vss   vss   nmos_lvt l=20n nfin=64   ; a third of the varactor fins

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
Cwcb0  cb0   vss   {cwire}
Cwcb1  cb1   vss   {cwire}
Cwcb2  cb2   vss   {cwire}
Cwcb3  cb3   vss   {cwire}
Cwcb4  cb4   vss   {cwire}
Cwcb5  cb5   vss   {cwire}
Cwcb6  cb6   vss   {cwire}
Cwln0  line0 vss   {cwire}
Cwln1  line1 vss   {cwire}
Cwln2  line2 vss   {cwire}
Cwln3  line3 vss   {cwire}
Cwln4  line4 vss   {cwire}
Cwln5  line5 vss   {cwire}
Cwln6  line6 vss   {cwire}

.ends dtc
