# Reference stall not flagged

With the RTL of revision 6fc7ebd, the logic bench's case ref_stall stops the reference for 10 µs while the loop is
locked at 23.3. In 5 of its 8 stops lock stayed high and loss_of_lock low for the whole stop. The window counts
saturate at 255 and no window ends, so ilona_lockdet never judges one, and the watchdog that looks for a stopped
divided clock runs on the reference, so it stops as well.

Fix: while lock is high, ilona_window flags a window that is still open after 72 tc cycles, eight more than a locked
window counts. ilona_lockdet drops lock on it, ilona_seq raises loss_of_lock and searches again, and the window around
the stop is not reported. While lock is low only a window that reaches 255 counts as missing, and it is dropped
without a flag. In the bench run of revision 322014e loss_of_lock rose 16 to 71 tc cycles after the last reference
edge (at most 75 by design), stayed high through every stop, and the loop relocked at most 5.62 µs after the
reference returned. The reference domain can't act without its clock, so the enables, preset and hold keep their
state until the reference returns.
