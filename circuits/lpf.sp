* ----------------------------------------------------------------------------
* lpf.sp   Second-order passive loop filter
* ----------------------------------------------------------------------------

.subckt lpf out vss

R1     out   zero  {18k*rfac}
C1     zero  vss   {11p*cfac}
C2     out   vss   {0.7p*cfac}

* Wire loads
Cwzero zero  vss   {cwire}

.ends lpf
