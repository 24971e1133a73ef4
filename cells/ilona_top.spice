.subckt ilona_top ref_in clk_out tc outside a0 a1 a2 b0 b1
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ en en_osc en_cp preset preset_b hold vctrl vdd vss

* detector, pump and filter
xpfd ref_in tc hold up up_b dn dn_b vdd vss pfd
xcp up up_b dn dn_b en_cp ibias vcp vdd vss cp
xlpf vcp vctrl preset preset_b vpre vdd vss lpf
xbias en ibias vpre vdd vss bias

* oscillator
xv2i vctrl en_osc vbn vbp vdd vss v2i
xring vbn vbp seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 en_osc ring_out vdd vss ring
xbuf ring_out clk_out clk_pre vdd vss outbuf

* divider
xpre clk_pre mc pre_out vdd vss prescaler
xa pre_out a0 a1 a2 load tc vdd vss acounter
xb pre_out load b0 b1 tcb nz vdd vss bcounter
xmc pre_out load nz tcb mc vdd vss mcretime

* phase window beside the detector
xwin pre_out up dn tc outside vdd vss phasewin

* wires between blocks
cup up vss 1f
cupb up_b vss 1f
cdn dn vss 1f
cdnb dn_b vss 1f
cibias ibias vss 1f
cvcp vcp vss 1f
cvctrl vctrl vss 1f
cvpre vpre vss 1f
cvbn vbn vss 1f
cvbp vbp vss 1f
cring ring_out vss {1f*wire_ring}
cpre clk_pre vss {1f*wire_ring}
cpout pre_out vss {1f*wire_div}
cload load vss {1f*wire_div}
ctcb tcb vss {1f*wire_div}
cnz nz vss {1f*wire_div}
cmc mc vss {1f*wire_div}
ctc tc vss {1f*wire_div}
coutside outside vss {1f*wire_div}
.ends
