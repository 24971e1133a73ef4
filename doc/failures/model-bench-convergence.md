# Model bench operating points and time steps

The band runs of the model bench first started from an operating point with the enable low. At ss the operating point of band 3 did not converge, because the prescaler's dynamic nodes have no defined level while its clock stands still, and gmin and source stepping both failed. The band runs now start from zero, as the ring bench does, and the oscillator's start time comes from a run of its own at the reset band (band 8, vctrl at vpre) from the disabled operating point, which converges at tt, ss and ff.

At ff the band runs then stopped with "timestep too small" at a largest step of 5 ps and again at 4 ps, with the trouble reported on vctrl or on the enable buffer. The trouble is on the clock nets, as in the ring bench, and it moves from node to node. The band runs now keep 50 points a cycle at the top of each band but never step more than 3 ps, which ran at tt, ss and ff. Band 0 at 0.25 V and band 15 at 0.45 V agree with the ring bench within 0.1 % at tt and ff.

The pump's enable transient stopped in the same way at ff with trap and a largest step of 0.5 ns, shortly after the bias started. It now runs with gear. The start-up has no oscillation for gear to damp, and the settling times agree with trap at a largest step of 0.1 ns within 0.5 ns and the shares within 0.01.
