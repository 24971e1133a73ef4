# Operating point of the ring fit with the real counters

The ring fit of the loop bench once lumped the counters into two clock inverters. With the prescaler, the three
counters and modulus control wired as in ilona_top, so that the fit sees the loads of the transistor run, the
operating point at ss came out NaN for band 15 at vpre and at 0.45 V, after gmin stepping, source stepping and the
transient operating point had all failed. Removing any one of the divider cells let it converge. A starting guess
of 0 V on the divider nets rescued the first point and not the second, KLU the second and not the first, and with
both band 14 at vpre failed. The divider in the fit decks now has its own supply, which is 0 V at the operating
point and ramps to vdd in the first 100 ps, long before the first measured edge. The three failing points then gave
6.1535, 6.8286 and 5.7831 GHz, within 0.005 % of the same points where a starting guess or KLU had converged.

The same decks with a largest step of 3 ps stopped at ff with "timestep too small" at the end of the enable edge
(band 5 at 0.45 V). The fit runs keep the 2 ps of the ring bench, which gives 0.07 % more frequency than 3 ps at
band 12 and tt, and the transistor run keeps 3 ps.

The whole transistor deck, with the pump enabled from the operating point and the ring at band 15, came out NaN at
ss in the same way, with or without a starting guess of 0 V on the clock and divider nets. Holding those nets at
0 V for the operating point (an initial condition, released at the start of the transient, as after power-on) let
it converge, and the probe and the main run share it.
