* ----------------------------------------------------------------------------
* bias.sp   V/R reference currents and vctrl presets
* ----------------------------------------------------------------------------

.subckt bias en ibcp ibdcc vlo vml vmid vmh vhi vdd vss

* Preset ladder
* Taps sit at 3, 6, 7, 8 and 11 fourteenths of vdd. vlo and vhi are the
* window ends, 0.15 V from the rails at 0.70 V and 0.1425 V from them at
* 0.665 V. vml and vmh hold vctrl vdd/14 either side of vmid while the logic
* counts K_vco, so the count difference scales with vdd as the pump does.
Rtop   vdd   vhi   {60k*rfac}
Rhi    vhi   vmh   {60k*rfac}
Rmh    vmh   vmid  {20k*rfac}
Rml    vmid  vml   {20k*rfac}
Rlo    vml   vlo   {60k*rfac}
Rbot   vlo   vss   {60k*rfac}

* Error amplifier
* The second stage keeps o1 at an NMOS gate voltage like dio, so the first
* stage has no systematic offset over corners.
Rtail  vdd   tail  {100k*rfac}
Npin   dio   vlo   tail  vdd   pmos_lvt l=40n nfin=2    ; reference input, long for offset
Npfb   o1    ref   tail  vdd   pmos_lvt l=40n nfin=2    ; sense input, matches npin
Nndio  dio   dio   sw    vss   nmos_lvt l=40n nfin=2    ; mirror load, diode side
Nnmir  o1    dio   sw    vss   nmos_lvt l=40n nfin=2    ; mirror load, output side
Nncs   mir   o1    sw    vss   nmos_lvt l=40n nfin=5    ; second stage, sized so o1 sits at dio
Rload  vdd   mir   {100k*rfac}
Cc     mir   o1    {0.1p*cfac}
Nnen   sw    en    vss   vss   nmos_lvt l=20n nfin=4    ; en = 0 stops both stages
Npoff  mir   en    vdd   vdd   pmos_lvt l=20n nfin=1    ; en = 0 pulls the gate line up

* V/R branch
* The amplifier forces vlo across Rref, so every output is vlo/Rref and the
* pump current times R1 holds over the passive spread.
Npref  ref   mir   vdd   vdd   pmos_lvt l=40n nfin=3    ; 9.5 uA into Rref
Rref   ref   vss   {15.3k*rfac}

* Outputs
* Both pins source current into the consumer's diode-connected NMOS.
Npcp   ibcp  mir   vdd   vdd   pmos_lvt l=40n nfin=3    ; 9.5 uA, equal to npref
Npdcc  ibdcc mir   vdd   vdd   pmos_lvt l=40n nfin=1    ; 3.2 uA, a third of npref

* Wire loads
Cwtail tail  vss   {cwire}
Cwmir  mir   vss   {cwire}
Cwdio  dio   vss   {cwire}
Cwo1   o1    vss   {cwire}
Cwref  ref   vss   {cwire}
Cwvml  vml   vss   {cwire}
Cwvmh  vmh   vss   {cwire}
Cwsw   sw    vss   {cwire}

.ends bias
