# Time step of the settling run with xtrtol

ngspice lowers trtol to 1 beside XSPICE devices, and the divider bench restores 7 with xtrtol to halve its time points. The same option in the settling run made it stop with "timestep too small" 17 ns in at tt, with a 50 ps maximum step. Without it the run completed, and with it and a 20 ps step it completed too. The loop decks leave xtrtol at ngspice's choice.
