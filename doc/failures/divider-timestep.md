# Time step failures in the divider benches

The prescaler search aborted with "Timestep too small" at 2 GHz with doubled wire loads, at a breakpoint of the clock source and with the vss source named as the trouble. The decks now tie the cells' vss to ground directly instead of through a 0 V source, and the same run completes. The kit buffers that drive the divider word took about twenty Newton iterations a time point while their input sat at 0 V, which the divider deck avoids with a current tolerance of 10 pA. ngspice also lowers trtol to 1 once an XSPICE bridge is present, which doubled the time points, so the divider deck sets xtrtol back to the default of 7. The counts and margins at tt did not change by more than 0.2 ps.
