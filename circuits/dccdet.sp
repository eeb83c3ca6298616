* ----------------------------------------------------------------------------
* dccdet.sp   Duty averaging detector with auto-zero
* ----------------------------------------------------------------------------
.subckt dccdet in az avg ref vdd vss

* ---------------------------------------------------------------- averaging
Ravg  in  avg {200k*rfac}
Cavg  avg vss {100f*cfac}

* ---------------------------------------------------------------- reference
* The divider's Thevenin 200k and its 100f match the averaging filter, so
* supply steps reach avg and ref alike.
Rtop  vdd ref {400k*rfac}
Rbot  ref vss {400k*rfac}
Cref  ref vss {100f*cfac}

* ---------------------------------------------------------------- auto-zero
Nsn avg az  ref vss nmos_lvt l=20n nfin=2  ; small drop while shorted
Nsp avg azb ref vdd pmos_lvt l=20n nfin=2  ; small drop while shorted
Nip azb az  vdd vdd pmos_lvt l=20n nfin=1  ; static control
Nin azb az  vss vss nmos_lvt l=20n nfin=1  ; static control

* ---------------------------------------------------------------- wire loads
Cwazb azb vss {cwire}
.ends dccdet
