* ----------------------------------------------------------------------------
* dcccmp.sp   Clocked duty comparator with offset trim
* ----------------------------------------------------------------------------
.subckt dcccmp clk inp inn o0 o1 o2 o3 o4 q vdd vss

* ---------------------------------------------------------------- sense amplifier
Ntl tail clk vss  vss nmos_lvt l=20n nfin=4  ; tail, fast enough at ss
Nip x    inp tail vss nmos_lvt l=20n nfin=8  ; keeps mismatch inside the trim span
Nin y    inn tail vss nmos_lvt l=20n nfin=8  ; keeps mismatch inside the trim span
Nnm om   op  x    vss nmos_lvt l=20n nfin=2  ; regeneration
Nnp op   om  y    vss nmos_lvt l=20n nfin=2  ; regeneration
Npm om   op  vdd  vdd pmos_lvt l=20n nfin=2  ; regeneration
Npp op   om  vdd  vdd pmos_lvt l=20n nfin=2  ; regeneration
Nrm om   clk vdd  vdd pmos_lvt l=20n nfin=2  ; precharge
Nrp op   clk vdd  vdd pmos_lvt l=20n nfin=2  ; precharge

* ---------------------------------------------------------------- offset trim
* Gate caps on om whose channel is on while the bit is 0, so om loses load as
* the code rises and the threshold falls. Replicas on op match code 16.
Nc0 o0  om o0  vss nmos_lvt l=40n nfin=1   ; weight 1, long for gate cap
Nc1 o1  om o1  vss nmos_lvt l=40n nfin=2   ; weight 2, long for gate cap
Nc2 o2  om o2  vss nmos_lvt l=40n nfin=4   ; weight 4, long for gate cap
Nc3 o3  om o3  vss nmos_lvt l=40n nfin=8   ; weight 8, long for gate cap
Nc4 o4  om o4  vss nmos_lvt l=40n nfin=16  ; weight 16, long for gate cap
Nrl vss op vss vss nmos_lvt l=40n nfin=15  ; matches bits 0 to 3 at 0
Nrh vdd op vdd vss nmos_lvt l=40n nfin=16  ; matches bit 4 at 1

* ---------------------------------------------------------------- set-reset latch
Nqp1 q   om  vdd  vdd pmos_lvt l=20n nfin=1  ; set side
Nqp2 q   qb  vdd  vdd pmos_lvt l=20n nfin=1  ; set side
Nqn1 q   om  sq   vss nmos_lvt l=20n nfin=1  ; set side
Nqn2 sq  qb  vss  vss nmos_lvt l=20n nfin=1  ; set side
Nbp1 qb  op  vdd  vdd pmos_lvt l=20n nfin=1  ; reset side
Nbp2 qb  q   vdd  vdd pmos_lvt l=20n nfin=1  ; reset side
Nbn1 qb  op  sb   vss nmos_lvt l=20n nfin=1  ; reset side
Nbn2 sb  q   vss  vss nmos_lvt l=20n nfin=1  ; reset side

* ---------------------------------------------------------------- wire loads
Cwtail tail vss {cwire}
Cwx    x    vss {cwire}
Cwy    y    vss {cwire}
Cwom   om   vss {cwire}
Cwop   op   vss {cwire}
Cwqb   qb   vss {cwire}
Cwsq   sq   vss {cwire}
Cwsb   sb   vss {cwire}
.ends dcccmp
