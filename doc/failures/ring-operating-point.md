# Operating point of the ring bench at ss

Once the prescaler replaced the gate-load stand-in on clk_pre, two of the 50 runs at ss (band 4 at 0.25 V and band 10 at 0.45 V) found no operating point: gmin stepping and source stepping both failed, and most of the others needed source stepping. The same deck without the prescaler converged at once, so the cause lies with the prescaler's dynamic nodes rather than the oscillator. Every transient of the ring bench now starts from zero with uic, as the prescaler bench does, and the frequency of band 4 at 0.25 V came out at 2.799 GHz against 2.800 GHz from the operating point at the same corner.
