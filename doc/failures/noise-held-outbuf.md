# Unconverged bias point in the ring's noise run

The run that holds the three stage outputs at a bias point of the cycle also carried the outbuf. At ss in band 15,
bias point 15 (ring_out at 0.18 V), ngspice met a singular matrix at the outbuf's input stage, finished gmin stepping
and accepted a solution with xbuf.mid at 3e16 V, without an error. The .noise analysis linearised the outbuf around
that solution, so the current noise into ring_out came out 10^11 times the others and the model bench's ring table
read +11 dBc/Hz at 1 MHz. At ff in band 5 the same happened at bias point 5 and gave +43 dBc/Hz. The jitter figures
of both runs came out near 10^6 ps and more, but the bench itself passed.

A held node's current does not depend on its load, so the outbuf is left out of that run. The operating point just
before every .noise analysis of the noise runs is now printed and each node must lie within 0.1 V of the rails. The
white noise of every node and bias point must lie within a factor of 100 of the table's median. The model bench
fails when a free-running table reads above −40 dBc/Hz at 1 MHz or falls by less than 15 dB a decade, when the
reference table reads above −100 dBc/Hz or the pump table above 1e-20 A²/Hz at 1 MHz, or when either of those two
rises with offset.
