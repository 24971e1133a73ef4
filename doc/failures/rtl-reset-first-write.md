# First write after reset

The usual reset synchroniser, two flops on the rising edge of ref_clk, holds the reference domain in reset for the
first two rising edges after rst_n rises. The logic bench's cold_start writes NINT on the first of them and the
commit on the second, and a build of the bench with that synchroniser (outside the repository, on the RTL of
revision 70e261b otherwise) lost both. The later commit with enable then took the reset NINT of 24, and the loop
locked at 6.0 GHz instead of 5.5 GHz, so the case failed on its output.

Fix: ilona_reset releases the reference domain through one flop on the falling edge. The domain leaves reset on the
first falling edge that samples rst_n high, half a cycle before the next rising edge, so a write there is kept. That flop
has half a reference period (2 ns) to settle, more than the whole tc period that each stage of the tc synchronisers
gets. ctrl_tb checks a write on the first rising edge after a release, and a write lost when rst_n rises just after
a falling edge.
