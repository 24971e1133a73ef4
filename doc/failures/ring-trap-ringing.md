# Time step limit in the ring bench

With the maximum step raised to 84 points a period, the runs of the low bands took steps of 5 to 8.5 ps and stopped with "timestep too small", naming vctrl, or en_in once vctrl had a larger capacitor. The waveforms before the stop showed clk_out and the FO4 outputs alternating by 16 mV from one step to the next, which is trapezoidal ringing on nets whose driver and load give a time constant of about 4 ps. The bench now holds the step to 2 ps at most, the limit at which every band ran at all three corners.
