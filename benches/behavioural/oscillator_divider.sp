* ----------------------------------------------------------------------------
* oscillator_divider.sp   Fitted oscillator and divider for the settling run
* ----------------------------------------------------------------------------
* Stands in for vco, vcobuf, prescaler, pcounter, scounter and retime. psi is
* the divided phase in cycles and theta the VCO phase in thousands of cycles.
* The tuning law is f0 + f1 x + f2 x^2 + f3 x^3 with x = vctrl - v0, fitted by
* the loop bench at the same corner. Never part of a transistor run.

.subckt oscillator_divider vctrl en p0 p1 p2 p3 s0 s1 div_clk psi theta foot tail vdd vss
+ params: v0=0.35 f0=8e9 f1=0 f2=0 f3=0 edge=1e-3 start=0.3 threshold=0.35

* ============================================================================
* Load on vctrl
* ============================================================================
* The ring's control device is kept, with its drain and source driven as
* the ring's foot and tail, so vctrl sees the ring's gate load and the
* charge that the foot couples in at start.
Nctl   foot  vctrl tail  vss   nmos_lvt l=40n nfin=720

* ============================================================================
* Phases
* ============================================================================
* The count in use hands over from word b to word a where psi crosses a
* whole cycle, over 3e-5 cycles, and the divided edge sits on the same
* crossing. A hard switch there stalls the Newton iteration.
Bfreq  freq  vss   V = 1e-9*({f0} + (v(vctrl) - {v0})*({f1} + (v(vctrl) - {v0})*({f2} + (v(vctrl) - {v0})*{f3})))
+                      *0.5*(1 + tanh((v(en) - v(vdd)/2)/0.05))
Bcount count vss   V = v(word_b) + (v(word_a) - v(word_b))*0.5*(1 + tanh((v(psi) - nint(v(psi)))/3e-5))
Bpsi   vss   psi   I = 1e-3*v(freq)/v(count)
Cpsi   psi   vss   1p ic={start}
Btheta vss   theta I = 1e-6*v(freq)
Ctheta theta vss   1p ic=0

* ============================================================================
* Division word
* ============================================================================
* The logic writes the word for the interval after next on the falling edge
* of div_clk. Word a takes it at 0.6 of a cycle and word b copies word a at
* 0.3 of the next, so both hold the word in use from 0.3 to 0.6, where the
* hand-over term above changes sides. The clocks are smooth because an
* adc_bridge cannot place an event on a step.
.model edge_sense  adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1e-12 fall_delay=1e-12)
.model phase_sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model word_low    d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model word_high   d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
.model word_level  dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)

Bclka  clka  vss   V = 0.5*(1 + tanh(sin(2*pi*(v(psi) - 0.6))/0.1))
Bclkb  clkb  vss   V = 0.5*(1 + tanh(sin(2*pi*(v(psi) - 0.3))/0.1))
asense [p3 p2 p1 p0 s1 s0] [d_p3 d_p2 d_p1 d_p0 d_s1 d_s0] edge_sense
aphase [clka clkb] [d_clka d_clkb] phase_sense

* both words start at the logic's reset ratio of 20 (P = 6, S = 2)
aa3    d_p3  d_clka NULL NULL d_a3  NULL word_low
aa2    d_p2  d_clka NULL NULL d_a2  NULL word_high
aa1    d_p1  d_clka NULL NULL d_a1  NULL word_high
aa0    d_p0  d_clka NULL NULL d_a0  NULL word_low
aas1   d_s1  d_clka NULL NULL d_as1 NULL word_high
aas0   d_s0  d_clka NULL NULL d_as0 NULL word_low
ab3    d_a3  d_clkb NULL NULL d_b3  NULL word_low
ab2    d_a2  d_clkb NULL NULL d_b2  NULL word_high
ab1    d_a1  d_clkb NULL NULL d_b1  NULL word_high
ab0    d_a0  d_clkb NULL NULL d_b0  NULL word_low
abs1   d_as1 d_clkb NULL NULL d_bs1 NULL word_high
abs0   d_as0 d_clkb NULL NULL d_bs0 NULL word_low
alevel [d_a3 d_a2 d_a1 d_a0 d_as1 d_as0 d_b3 d_b2 d_b1 d_b0 d_bs1 d_bs0]
+      [a3 a2 a1 a0 as1 as0 b3 b2 b1 b0 bs1 bs0] word_level

Bworda word_a vss  V = 3*(8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)) + min(2*v(as1) + v(as0), 2)
Bwordb word_b vss  V = 3*(8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) + min(2*v(bs1) + v(bs0), 2)

* ============================================================================
* Retimed edge
* ============================================================================
* qb is low from each whole cycle of psi for three VCO periods. The
* transistor retimer comes out of uic with one short div_clk pulse (19 to
* 83 ps at tt), shorter than the DTC delay, whose falling edge clocks the
* logic's div_clk reset synchroniser once, so the model gives one too. The
* output stage is the retimer's own, so the DTC sees a real edge.
Bqb    qb    vss   V = v(vdd)*(1 - max(0.5*(tanh((v(psi) - nint(v(psi)))/{edge})
+                      - tanh((v(psi) - nint(v(psi)) - 3/v(word_a))/{edge})),
+                      0.5*(tanh((time - 20p)/2p) - tanh((time - 50p)/2p))))
Npq    div_clk qb  vdd   vdd   pmos_lvt l=20n nfin=3
Nnq    div_clk qb  vss   vss   nmos_lvt l=20n nfin=2

.ends oscillator_divider
