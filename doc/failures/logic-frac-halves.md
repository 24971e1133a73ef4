# Half-written fraction sent on commit

FRAC_LO and FRAC_HI each wrote their half of the shadow word, and the snapshot was taken from the shadow registers
whenever the transfer's idle state saw a pending commit. A commit written between the halves therefore sent the
new low half with the old high half, and a commit that arrived during a transfer waited and then took the shadow
registers as they stood later, with writes made after it. With the RTL of revision 6fc7ebd the logic bench's case
commit_between_halves sent FRAC 0x12abcd for a change from 0x123456 to 0x78abcd, and word_spacing sent 2 words that
no commit held.

Fix: FRAC_LO waits in a staging register and enters the shadow word with FRAC_HI. A commit copies the shadow
registers, with the CTRL bits of its own write, into a committed copy that nothing else changes, and the transfer
takes its snapshot from that copy. A commit that arrives during a transfer waits there and a later one replaces it,
so every snapshot in tc is a committed whole word, sent once and in order. On revision 322014e both cases pass, with
0 words of 75 transfers that no commit holds.
