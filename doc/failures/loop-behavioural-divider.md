# Behavioural divider in the settling run

The settling run first made the divided clock from a B source, a tanh of the sine of the integrated phase, buffered by a kit BUFx2. Its operating point returned NaN on every node, and with the phase started a quarter period late the transient stopped at a divided edge with "timestep too small". A pulse source in its place ran cleanly, so the fault lay with the B source's dependence on time and on the phase node. The divided clock now comes from an XSPICE controlled oscillator (d_osc) at the divided rate, whose frequency table is the fitted ring curve divided by N, through a dac_bridge and two inverters of own transistors.
