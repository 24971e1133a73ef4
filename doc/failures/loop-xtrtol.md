# Time step of the settling run with xtrtol

ngspice lowers trtol to 1 beside XSPICE devices, and the divider bench restores 7 with xtrtol to halve its time points. The same option in the settling run made it stop with "timestep too small" 17 ns in at tt, with a 50 ps maximum step. Without it the run completed, and with it and a 20 ps step it completed too. The loop decks leave xtrtol at ngspice's choice.

The transistor run of the whole loop does use xtrtol=7, with a 3 ps largest step. With ngspice's trtol of 1 it took
about 170 points an oscillator cycle and 12.5 CPU seconds a simulated nanosecond at tt, with 7 about 60 to 67 points and
5.6 seconds, and it ran at tt, ss and ff.
