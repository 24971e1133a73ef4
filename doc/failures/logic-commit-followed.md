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

Fix: ilona_regs now flags a snapshot that changes NINT or FRAC while the loop is closed, and ilona_seq opens the
loop and searches again on it, as it already did for a change of band override. A snapshot that changes only the
spread settings is still applied to the closed loop. A commanded search does not raise loss_of_lock, so the case
judges that lock falls, the search runs again and the loop relocks at the new word. With the synthetic parameters
lock falls 0.17 µs after the commit and returns 4.37 µs after it at band 7, at 5.5 GHz. The controller's own test
(`ctrl_tb`) now expects a new search for a commit of 22.1 at band 13 as well.
