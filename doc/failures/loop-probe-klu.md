# Probe run of the loop bench without an operating point at tt

With the pump of 96-unit groups, the operating point of the loop bench's probe run (the whole top level, the
filter and detector at their initial conditions and the clock and divider nets held low) failed at tt after
dynamic gmin, true gmin and source stepping, with KLU as the solver. The same deck with a smaller gmin, or with
more iterations and gmin steps, failed too; with ngspice's default sparse solver the operating point converged at
the first dynamic gmin stepping.

Fix: the probe and fractional runs use the default solver. KLU had been chosen there without a recorded reason.
