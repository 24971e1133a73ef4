# Unconverged bias point in the ring's noise run

The run that holds the three stage outputs at a bias point of the cycle also carried the outbuf. At one bias point of
sixteen the operating point passed through a singular matrix at the outbuf's input stage, and the current noise into
two held nodes came out 10^5 to 10^7 times the others, which put the ring at +51 dBc/Hz. A held node's current does
not depend on its load, so the outbuf is left out of that run, and the white noise of every node and bias point is
now checked against the median of the table, failing beyond a factor of 100 either way.
