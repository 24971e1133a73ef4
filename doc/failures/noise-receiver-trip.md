# No operating point of the detector at the receiver's trip point

.noise of the reference receiver needs an operating point with its input at the trip point. With the whole detector in
the deck the flop nodes and their keepers found no DC solution there, and gmin and source stepping ended with NaN on
every node. The noise run now copies the receiver's two stages out of the detector's netlist by the gates on ref_in and
ref_a, so any resizing of them is followed, and a detector without them fails the run.
