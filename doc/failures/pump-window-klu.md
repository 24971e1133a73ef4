# Mismatch window sweep fails its operating point on KLU

The mismatch runs sweep 100 seeds of the pump and bias, one nested DC sweep each, and took about 7.5 CPU seconds
a seed on the sparse solver, most of it in three dynamic gmin steppings (the first operating point and the two
changes of switch state; 2,679 Newton iterations for 63 points, 9.7 of 11.6 s in loading the matrix). A scratch
deck of seed 1 at tt on KLU took 7.8 s against 10.4 s, with currents within 4 ppm of the sparse run.

Asked for in the window sweep's deck, KLU then failed the operating point of the probe run at tt and of the nominal
run at ss: gmin and source stepping both gave up with a singular matrix at the buffer's internal node and at the
idle gates, and the sweep aborted.

Cause: the same stall as the hold bench's on KLU, on the pump with its idle buffer. A larger DC iteration limit
(itl2 of 200 to 1000) did not spare the gmin stepping either: the Newton steps never converge from the previous
state's solution.

Fix: the deck stays on the sparse solver, and the seeds are swept two at a time instead, each on one thread, which
halves the wall time of the mismatch runs and leaves their CPU time as it was.
