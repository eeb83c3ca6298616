* ----------------------------------------------------------------------------
* vcobuf.sp   Ring phase to three isolated rail clocks
* ----------------------------------------------------------------------------
.subckt vcobuf in out_div out_rt out_clk vdd vss

* input stage
Npin  mid   in   vdd  vdd  pmos_lvt  l=20n  nfin=4   ; small, so the ring barely sees it
Nnin  mid   in   vss  vss  nmos_lvt  l=20n  nfin=4   ; as the pull-up

* driver
Npdr  drv   mid  vdd  vdd  pmos_lvt  l=20n  nfin=12  ; fan-out of three from the input stage
Nndr  drv   mid  vss  vss  nmos_lvt  l=20n  nfin=12  ; as the pull-up

* output stages
Npdv  out_div  drv  vdd  vdd  pmos_lvt  l=20n  nfin=12  ; prescaler clock
Nndv  out_div  drv  vss  vss  nmos_lvt  l=20n  nfin=12  ; as the pull-up
Nprt  out_rt   drv  vdd  vdd  pmos_lvt  l=20n  nfin=12  ; retimer clock
Nnrt  out_rt   drv  vss  vss  nmos_lvt  l=20n  nfin=12  ; as the pull-up
Npck  out_clk  drv  vdd  vdd  pmos_lvt  l=20n  nfin=12  ; output buffer input
Nnck  out_clk  drv  vss  vss  nmos_lvt  l=20n  nfin=12  ; as the pull-up

Cwmid  mid  vss  {cwire}
Cwdrv  drv  vss  {cwire}
.ends vcobuf
