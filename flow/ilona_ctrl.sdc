current_design ilona_ctrl

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# Shortest divided period: band 15 at the pump's upper limit at ff runs at 10.729 GHz,
# so N = 16 gives 16 / 10.729 GHz = 1491 ps, and 5 % less is 1417 ps, rounded down.
create_clock -name tc -period 1400 [get_ports tc]

set_input_transition 20 [get_ports {ref_clk tc}]

# Every path between the two clocks ends on a synchroniser (request, ack, the heartbeat,
# the window toggle, closed, lock, the divided-domain reset release) or on the tc copy of
# the snapshot, which the request and acknowledge hold still from a reference cycle
# before request rises until ack has come back through its own synchroniser. rst_n also
# releases the tc heartbeat counter on any tc edge, which is harmless because the
# reference side only watches its top bit change.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks tc]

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
set divided_outputs [get_ports {seg[*] band[*] lock cal_fail}]
set_load 5 [concat $reference_outputs $divided_outputs [get_ports loss_of_lock]]
set_output_delay -clock ref_clk -max 2000 $reference_outputs
set_output_delay -clock ref_clk -min 0 $reference_outputs
set_output_delay -clock tc -max 700 $divided_outputs
set_output_delay -clock tc -min 0 $divided_outputs

# loss_of_lock is stall from the reference side or lost from tc, so it is timed on both
set_output_delay -clock ref_clk -max 2000 [get_ports loss_of_lock]
set_output_delay -clock ref_clk -min 0 [get_ports loss_of_lock]
set_output_delay -clock tc -max 700 -add_delay [get_ports loss_of_lock]
set_output_delay -clock tc -min 0 -add_delay [get_ports loss_of_lock]
