# ----------------------------------------------------------------------------
# doura_ctrl.sdc   Timing constraints of the loop control logic
# ----------------------------------------------------------------------------
# Times in ps and capacitances in fF, as the ASAP7 Liberty reads them.

# div_clk, the retimed divider output, is fastest during band search, when
# the ring may run at the fastest band that a search visits, divided by the
# smallest count the divider writes: 9.29 GHz at ff and 0 C (model corner
# file, from the schematic) over 19 is 489 MHz, 2045 ps. 1900 ps leaves 7%
# for the ring's spread beyond the corner file. Its first -period is the
# target that the flow hands to ABC.
create_clock -name div_clk -period 1900 [get_ports div_clk]

# ref_clk, the 312.5 MHz reference
create_clock -name ref_clk -period 3200 [get_ports ref_clk]

# 5% derate, early and late, on cells and nets, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Crossings between ref_clk and div_clk
# ----------------------------------------------------------------------------
# The clocks have no fixed phase (the ratio is fractional). Every path
# between them is one that the logic's description lists as a crossing:
#   rst_n release: two flops in each domain (below, with the pins)
#   transfer request and acknowledge: toggle handshake, two flops
#   N_int, K, M, G and its load flag: bundle held still under the handshake
#   centring on, LMS on: levels from flops, two flops each
#   BBTRIM preset: quasi-static word, two flops a bit
#   snapshot request and acknowledge: toggle handshake, two flops
#   live G and trim: bundle held still under the handshake
#   div_clk edge count: 16-bit Gray code, two flops
#   centred, settled, railed, pattern running: levels, two flops each
# A bundle is taken two destination edges after its request toggles, so
# each path keeps a bound of one destination period, without the clocks'
# latencies; hold between the clocks has no meaning.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk] 1900
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] 3200
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
set register_in  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_out [get_ports {reg_rdata[*]}]
set ref_words    [get_ports {band[*] icp[*] trim[*] dcc_os[*] dcc_az dcc_clk hold[*]
                             slow_hold locked lol cal_fail search_fail}]
set div_words    [get_ports {p[*] s[*] code[*] bbtrim[*]}]
set asynchronous [get_ports {rst_n dcc_q vwin_low vwin_high}]

# Inputs come from a BUFx2 of the kit; outputs drive 5 fF of wire and the
# analog block's gate
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 5 [all_outputs]

# Register port: the host's flops on ref_clk take 40% of the period each
# way, and reg_rdata is combinational from reg_addr, so 20% is left for
# the read multiplexer
set_input_delay  -clock ref_clk -max 1280 $register_in
set_input_delay  -clock ref_clk -min 0    $register_in
set_output_delay -clock ref_clk -max 1280 $register_out
set_output_delay -clock ref_clk -min 0    $register_out

# Band, pump, trim, hold and status words are levels to the analog blocks;
# 20% of the period is left for their wires
set_output_delay -clock ref_clk -max 640 $ref_words
set_output_delay -clock ref_clk -min 0   $ref_words

# The divider words and the DTC code change on div_clk's falling edge. The
# next divided edge (the next rising edge) needs them 200 ps ahead: the
# counter's reload and the DTC's code settle. They must not change within
# 400 ps after a rising edge, while the retimed edge is still in the DTC
# (198 ps of range behind the retimer), hence a negative minimum.
set_output_delay -clock div_clk -max 200  $div_words
set_output_delay -clock div_clk -min -400 $div_words

# early, the sampler's decision, settles within 400 ps of div_clk's rising
# edge in lock and is taken on the falling edge
set_input_delay -clock div_clk -max 400 [get_ports early]
set_input_delay -clock div_clk -min 0   [get_ports early]

# rst_n, dcc_q and the vctrl window are asynchronous and each goes to a
# two-flop synchroniser (rst_n to its clear pins): a bound of half a
# reference period on the wire and no hold check
set_input_delay -clock ref_clk 0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 1600
set_false_path -hold -from $asynchronous
