# Commit 10 % away followed without a new search

The logic bench's case commit_away locks at 20.0 (5.0 GHz), which the search places in band 5, and then commits
22.0 (5.5 GHz). With the model's synthetic parameters band 5 reaches 5.5 GHz at vctrl 0.476 V, so the closed loop
follows the new word. Neither a loss nor a drift is declared, and lock stays high for the whole 10 µs that the case
waits. The output is right, but vctrl rests above the control window of 0.25 to 0.45 V, where no band or
phase-margin row is judged.

The cause is in ilona_seq. A snapshot that arrives while the loop is closed is applied at once, and a new search
starts only on a mode change, a loss, a drift or a time-out. The controller description states this under Commits
during operation, while its Verification section asks that a commit 10 % away drop lock, search again and relock.
The two statements agree only for a band that can't reach 10 % above vpre. The transistor ring's bands reach further
than that (band 15 at tt runs 11 % faster at 0.6 V than at 0.45 V), so the case is likely to miss on parameters from
block runs as well. That run has not been made.

The case stays in the bench as a miss. The fix belongs in ilona_seq, for example a new search on every snapshot
that changes NINT or FRAC while the loop is closed, and has not been made. The case commit_beyond_band runs the same
sequence with every band narrowed to reach 6 % above its frequency at vpre. There lock falls 0.53 µs after the
commit with loss_of_lock, the search runs again and the loop relocks at band 7, which shows the drift detection
itself working.
