# Start run without an operating point at ss

The model bench's start run (converter, ring, buffer and prescaler from the disabled operating point) failed at ss
with "Transient op failed, timestep too small" once the bias of unit groups moved vpre from 0.33041 to 0.33036 V.
Runs of the same deck at other levels failed at 0.33036 and 0.3305 V and passed at 0.3302, 0.3303, 0.3304 and
0.33041 V, so the landed runs had passed by chance.

Cause: while the oscillator is disabled the prescaler's clock stops high, and the latch loop of its dynamic stages
has no defined state; its nodes sat at 0.13 to 0.41 V in the operating points that converged. Fix: the start run
holds the prescaler's x2 low for the operating point (`.ic`), which picks a state. The edges at clk_out were the
same to 0.01 ps as in the converged run without it, and every level above converged.
