# Ring bench's pump sweep at ff

With the pump of 96-unit groups the ring bench's DC sweep of the pump for the upper limit of vctrl stopped at ff
with "Timestep too small; vcp_sweep = 0.0112". Single operating points at 0, 0.05 and 0.1 V converged, but the
sweep in 0.2 mV steps did not pass the first tens of millivolts.

Cause: below about 20 mV the replica amplifier's input pair, at the level of vcp, turns off, so the replica loop
has no gain and vbp is set only by leakage; the sweep's continuation broke where the pair turns back on. The pump
never runs there: the control window is 0.25 to 0.45 V. Fix: the sweep starts at 0.1 V, which still holds vpre
and the upper limit that the sweep is for.
