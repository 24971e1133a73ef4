# Detector time step at ff

The first hold bench ran the detector, pump, filter and bias for 200 ns with a largest step of 50 ps. At ff it
stopped with "timestep too small" a few picoseconds into a reference edge, at 7, 23 or 75 ns depending on how the
control lines were driven, and named a control net (en, hold or preset) that no device of the detector touches.
A deck of the detector alone failed the same way with hold low, and so did the detector before the hold input was
added, so the cause is the detector's reference path at ff and not the hold. Largest steps of 20, 10 and 5 ps
failed later in the run, and 3 ps ran every corner, as the pump bench had found with the earlier detector. The hold
bench now runs 100 ns with a 3 ps step, and the loop decks keep 3 ps or less.
