# Charge kicks that stall the time step

The kick sources were written with their times rounded to 10 fs. With a 1 ps step, a kick that began within rounding of
a whole number of steps after the previous breakpoint left ngspice a step of about 1e-24 s, and the run stopped with
"timestep too small" at tt. The times are now written to full precision, and a run that still stalls is repeated
once with the kicks moved by 1.3 % of the period, which the measured kick phases absorb.
