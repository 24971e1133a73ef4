current_design ilona_ctrl

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# Shortest divided period: band 15 at the pump's upper limit at ff runs at 10.729 GHz,
# so N = 16 gives 16 / 10.729 GHz = 1491 ps, and 5 % less is 1417 ps, rounded down.
create_clock -name tc -period 1400 [get_ports tc]

set_input_transition 20 [get_ports {ref_clk tc}]

# crossings
# Every path from tc to ref_clk ends on a synchroniser: ack, the heartbeat and closed.
set_false_path -from [get_clocks tc] -to [get_clocks ref_clk]

# Paths from ref_clk to tc end on a synchroniser (request, the window toggle), on an
# asynchronous pin on tc (the divided-domain reset's release flops, the set and clear of
# loss_of_lock) or on the tc copy of the snapshot, which is taken without synchronisers.
# The snapshot's step is written one reference cycle before request rises, the others
# earlier, and tc takes the copy on the third tc edge after request rises, once request
# has passed its two flops. The copy therefore has one reference cycle and two tc cycles,
# 4000 + 2 x 1400 = 6800 ps. The other paths meet the same bound with room to spare. The
# snapshot holds still until ack has come back through its synchroniser, and the set and
# clear are released only while D equals the forced value, so no hold check is needed.
set_max_delay 6800 -from [get_clocks ref_clk] -to [get_clocks tc]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks tc]

# variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# register port and reset from a host on the reference clock, half the period each side
set port_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $port_inputs
set_input_delay -clock ref_clk -max 2000 $port_inputs
set_input_delay -clock ref_clk -min 0 $port_inputs

# rst_n reaches only the clears of the reset synchronisers in both domains, which
# release on their own clock
set_false_path -from [get_ports rst_n]

# Phase window flag, from a flop on the prescaler's output like the A counter's tc flop.
# It changes one prescaler cycle after the edge that raised tc. min: the shortest cycle,
# 4 / 10.729 GHz = 372.8 ps, with the flag's clock-to-output taken as no shorter than tc's
# own from the same edge, rounded down to 370 ps. max: the longest, 5 / 4.975 GHz =
# 1005.0 ps, plus the counters' clock-to-output of 40.0 ps at ss, rounded up to 1050 ps.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports outside]
set_input_delay -clock tc -max 1050 [get_ports outside]
set_input_delay -clock tc -min 370 [get_ports outside]

# divider word into the counters
# The counters take A and B on the load edge, and tc rises from its flop a delay after that
# edge, so the next capture comes one period less that delay after tc. From the counter
# timing runs (ps): tc delay 40.0 and setup 41.0 at ss give the max, 81, and tc delay 23.2
# less hold 1.2 at ff give the min, 22. Both are rounded outwards to 5 ps.
set divider_word [get_ports {a[*] b[*]}]
set_load 2 $divider_word
set_output_delay -clock tc -max 85 $divider_word
set_output_delay -clock tc -min 20 $divider_word

# static analog controls and flags, half the period of their clock
set reference_outputs [get_ports {en_bias en_osc en_cp preset preset_b hold}]
set divided_outputs [get_ports {seg[*] band[*] lock loss_of_lock cal_fail}]
set_load 5 [concat $reference_outputs $divided_outputs]
set_output_delay -clock ref_clk -max 2000 $reference_outputs
set_output_delay -clock ref_clk -min 0 $reference_outputs
set_output_delay -clock tc -max 700 $divided_outputs
set_output_delay -clock tc -min 0 $divided_outputs
