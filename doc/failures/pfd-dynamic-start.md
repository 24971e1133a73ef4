# Detector starts half way between its states

The dynamic detector's keepers form a weak latch on each side. At the operating point ngspice placed both latches at mid-rail, and the transient stopped a hundred picoseconds in while they resolved. The loop decks now give the two state nodes an initial condition at vdd (neither up nor down asserted), as a power-on reset would.
