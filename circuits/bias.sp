* ----------------------------------------------------------------------------
* bias.sp   V/R reference currents and vctrl presets
* ----------------------------------------------------------------------------

.subckt bias en ibcp ibdcc vlo vmid vhi vdd vss

* Preset ladder
* Taps sit at 3/14, 7/14 and 11/14 of vdd, so vlo and vhi are 0.15 V from the
* rails at 0.70 V and 0.1425 V from them at 0.665 V.
Rtop   vdd   vhi   {60k*rfac}
Rhi    vhi   vmid  {80k*rfac}
Rlo    vmid  vlo   {80k*rfac}
Rbot   vlo   vss   {60k*rfac}

* Error amplifier
Rtail  vdd   tail  {100k*rfac}
Npin   mir   vlo   tail  vdd   pmos_lvt l=40n nfin=2    ; reference side, long for offset
Npfb   dio   ref   tail  vdd   pmos_lvt l=40n nfin=2    ; sense side, matches npin
Nnmir  mir   dio   sw    vss   nmos_lvt l=40n nfin=2    ; mirror load, output side
Nndio  dio   dio   sw    vss   nmos_lvt l=40n nfin=2    ; mirror load, diode side
Nnen   sw    en    vss   vss   nmos_lvt l=20n nfin=2    ; en = 0 stops the amplifier
Npoff  mir   en    vdd   vdd   pmos_lvt l=20n nfin=1    ; en = 0 pulls the gate line up

* V/R branch
* The amplifier forces vlo across Rref, so every output is vlo/Rref and the
* pump current times R1 holds over the passive spread.
Npref  ref   mir   vdd   vdd   pmos_lvt l=40n nfin=2    ; 9.5 uA into Rref, sized so mir sits near dio
Rref   ref   vss   {15.4k*rfac}
Cref   mir   vdd   {0.2p*cfac}

* Outputs
* Both pins source current into the consumer's diode-connected NMOS.
Npcp   ibcp  mir   vdd   vdd   pmos_lvt l=40n nfin=4    ; 19 uA, twice npref
Npdcc  ibdcc mir   vdd   vdd   pmos_lvt l=40n nfin=1    ; 4.75 uA, half npref

* Wire loads
Cwtail tail  vss   {cwire}
Cwmir  mir   vss   {cwire}
Cwdio  dio   vss   {cwire}
Cwref  ref   vss   {cwire}
Cwsw   sw    vss   {cwire}

.ends bias
