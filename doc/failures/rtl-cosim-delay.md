# d_cosim output delay in loop_mash

The first ngspice check of the loop_mash library showed the A and B lines changing about 1.05 ns after tc instead of 50 ps, and held at zero for the first nanosecond. The d_cosim model adds its own output delay after the Verilog delay, and that parameter defaults to 1 ns. The model card now sets `delay=1p`, so the reset word reaches the lines 1 ps after time zero and the wrapper's 50 ps stays the clock-to-output. At a 1 ps time step, tc at 0.35 V to the A and B lines at half swing then measured 63.5 ps, which includes the adc_bridge threshold and delay and half of the dac_bridge edge.
