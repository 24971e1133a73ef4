# Pump bench operating point and time step

The operating point of the pump bench does not converge while the kit flops of the detector are powered, at ff even with the shunt resistance of the configuration. The detector therefore has its own supply source, which is 0 V in the dc analyses and ramps to vdd in the first 100 ps of the transient. At ff the transient also stopped with "timestep too small" a few tens of picoseconds after the first reference edge when the step was 4 ps, while 3 ps and below ran. The bench uses a 3 ps step and a 2 ns run with one edge pair to set the flops and a second one to measure. A run of eleven reference cycles with a slipping phase completed at tt, ss and ff.

The detector of kit flops was later replaced by one of own transistors (see the note on the detector's time step). The bench keeps the ramped detector supply, which now gives the dynamic nodes a defined start, and it passed at tt, ss and ff with the new detector.
