# Window run over its CPU budget

The first window run placed four trials a side evenly over wide ranges of up_s and down_s and narrowed the brackets in later runs. A range that missed the edge (down_s at tt lay above the 125 ps assumed) cost a third run, and the runs took 75 to 80 CPU seconds a corner against 60. Once a bracket was known at one end only, the next grid could also fall outside it but for one trial, and a run of that one trial gave no new bound, so four runs ended with a bracket of 110 ps. The window run now starts with a probe of one trial a side, whose tc and up delays place five trials a side within 10 ps of each edge (the cell's share came within 1.5 ps of 0.22 and 1.0 times the up delay at tt, ss and ff), and the grid is always moved whole inside the bracket. Two runs of 30 CPU seconds close both brackets to 5 ps.
