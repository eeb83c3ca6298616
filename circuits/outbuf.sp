* ----------------------------------------------------------------------------
* outbuf.sp   Output clock driver with duty trim
* ----------------------------------------------------------------------------
.subckt outbuf in trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss

* ---------------------------------------------------------------- input stages
* The first stage is balanced. The ring's phase, starved at its foot, comes
* through vcobuf at 43 to 45 % duty, and the earlier pull-down of 4 fins left
* code 63 at only 50.3 % at ff and 0 C.
Npa a  in vdd vdd pmos_lvt l=20n nfin=8   ; light load on vcobuf
Nna a  in vss vss nmos_lvt l=20n nfin=8   ; equal to the pull-up, see above
Npb b  a  vdd vdd pmos_lvt l=20n nfin=24  ; fanout 4 into the trim stage
Nnb b  a  vss vss nmos_lvt l=20n nfin=24  ; fanout 4 into the trim stage

* ---------------------------------------------------------------- trim stage
* A trim bit at 0 enables its pull-up finger and at 1 its pull-down finger, so
* the enabled weights are 63-code and code and a higher code raises the duty.
Npm t  b  vdd vdd pmos_lvt l=20n nfin=16  ; main pull-up, sets the trim span
Nnm t  b  vss vss nmos_lvt l=20n nfin=16  ; main pull-down, sets the trim span
Npd t  b  up  vdd pmos_lvt l=20n nfin=80  ; shared finger driver
Nnd t  b  dn  vss nmos_lvt l=20n nfin=80  ; shared finger driver
Nu0 up trim0 vdd vdd pmos_lvt l=20n nfin=1  ; weight 1
Nu1 up trim1 vdd vdd pmos_lvt l=20n nfin=2  ; weight 2
Nu2 up trim2 vdd vdd pmos_lvt l=20n nfin=4  ; weight 4
Nu3 up trim3 vdd vdd pmos_lvt l=20n nfin=8  ; weight 8
Nu4 up trim4 vdd vdd pmos_lvt l=20n nfin=16 ; weight 16
Nu5 up trim5 vdd vdd pmos_lvt l=20n nfin=32 ; weight 32
Nd0 dn trim0 vss vss nmos_lvt l=20n nfin=1  ; weight 1
Nd1 dn trim1 vss vss nmos_lvt l=20n nfin=2  ; weight 2
Nd2 dn trim2 vss vss nmos_lvt l=20n nfin=4  ; weight 4
Nd3 dn trim3 vss vss nmos_lvt l=20n nfin=8  ; weight 8
Nd4 dn trim4 vss vss nmos_lvt l=20n nfin=16 ; weight 16
Nd5 dn trim5 vss vss nmos_lvt l=20n nfin=32 ; weight 32

* ---------------------------------------------------------------- output driver
Npo out t vdd vdd pmos_lvt l=20n nfin=144 ; matches the fall so the mean level tracks the duty
Nno out t vss vss nmos_lvt l=20n nfin=96  ; full swing into 100 fF at 8 GHz, ss

* ---------------------------------------------------------------- wire loads
Cwa  a  vss {cwire}
Cwb  b  vss {cwire}
Cwt  t  vss {cwire}
Cwup up vss {cwire}
Cwdn dn vss {cwire}
.ends outbuf
