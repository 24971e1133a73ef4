# Bias stalls the time step at enable

The first bias held the core's diode node at ground through an nmos switch while disabled. When enable rose with a 100 ps edge, ngspice stopped with "timestep too small" on that node at tt and ss. The switch is removed, since the pmos gates are already held at vdd and no current can then reach the diode, and the node now carries 0.1 pF of decoupling. The core now reaches 90 % of its current within 15 ns of enable at tt, ss and ff.
