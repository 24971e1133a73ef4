# Runaway operating points in the ring's noise run

The run that holds the three stage outputs at a bias point of the cycle also carried the outbuf. At ss in band 15,
bias point 15 (ring_out at 0.18 V), ngspice met a singular matrix at the outbuf's input stage, finished gmin stepping
and accepted a solution with xbuf.mid at 3e16 V, without an error. The .noise analysis linearised the outbuf around
that solution, so the current noise into ring_out came out 10^11 times the others and the model bench's ring table
read +11 dBc/Hz at 1 MHz. At ff in band 5 the same happened at bias point 5 and gave +43 dBc/Hz. The jitter figures
of both runs came out near 10^6 ps and more, but the bench itself passed.

A held node's current does not depend on its load, so the outbuf was left out of that run. Even so, at ff bias point
8 an internal node of one of the ring's header devices settled at −3e5 V with 3e8 A from the supply, which raised
the noise into ph2 at that point by 70 % and passed unseen. The operating point is computed afresh for every
analysis, and which convergence options reach the true solution changes from point to point. Over the runs at ss and
ff the default, a DC iteration limit of 1000, source stepping in place of gmin stepping, and gmin stepping without the
first direct iteration each failed at one point at least and succeeded at another.

The operating point just before every .noise analysis of the noise runs is now printed, and every node must lie
within 0.1 V of the rails. A bias point that fails runs again with the next of those option sets, and the run fails
when none succeeds. With this the runs with and without the outbuf give the same tables at ss and ff. The white noise
of every node and bias point must also lie within a factor of 100 of the table's median. The model bench fails when a
free-running table reads above −40 dBc/Hz at 1 MHz or falls by less than 15 dB a decade, when the reference table
reads above −100 dBc/Hz or the pump table above 1e-20 A²/Hz at 1 MHz, or when either of those two rises with offset.
