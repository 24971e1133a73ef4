# Newton stalls in the pump bench's transient

With the pump of 128-unit groups, its two-stage idle buffer and the replica amplifier of eight-unit pairs, the pump
bench ran past its 10-minute time-out at tt and −40 °C, at ff at 100 °C and 0.665 V and at ss with the passives at
0.8, while the same points with the earlier pump took about a minute and a half. The time went into the 4.4 ns
transient: 17 to 23 Newton iterations a time point for nanoseconds on end, starting at an edge of the reference or
of a switch drive, with steps of 0.15 to 1.2 ps. The DC sweeps were normal. A standalone copy of the transient, or
the same deck with any small change in the amplifier or the buffer (Cc of 1 pF, an eight-unit buffer pair, undegenerated
mirrors, a single output device), ran in 20 to 60 s, so the stall had no single cause in the circuit.

The pump now holds many devices whose currents are a few nanoamperes or less (off switches, the disabled-state
devices, leakage of the wide output stage), and with ngspice's default abstol of 1 pA their current test kept
Newton from converging. With abstol at 10 pA the failing deck at tt and −40 °C ran 2.5 iterations a point and
finished in 1.7 minutes, and every point of the pump bench at tt, ss and ff finished. abstol=1e-11 now stands in
the configuration's options for every run, as the ring and divider decks already set it.
