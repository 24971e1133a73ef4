# A flagged cycle that drops lock at once turns a stopped reference into cal_fail

The first lock detector that dropped lock on a cycle flagged outside the phase window acted on the tc edge after
the one that sampled the flag, and counted the slip as drift. The logic bench's ref_stall case then gave
loss_of_lock 3 to 4 tc cycles after the last reference edge, where it had given 15 to 71, and a look at the
sequencer showed why: a stopped reference flags the very next divided cycle late, so drift came long before the
missing-window rule, and at band 0 or 15 after a search, or under band override, drift raises cal_fail and opens the
loop. A reference that stops and returns would have left such a loop open until the next commit, where before it
searched again.

Cause: the flag can't tell a slow slip from a reference that has stopped, and drift gives up at the extreme bands.

Fix: the flag is kept until the next window end and acts there. A stopped reference ends no window, so the missing
rule takes it as before (loss, a new search at any band). ref_stall is back at 15 to 71 tc cycles, and a false lock
still falls within its pass and one window.
