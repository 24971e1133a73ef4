# Hold bench held at a 40 fs step by KLU at ss

With the pump's idle buffer, the hold bench's transient at ss took about 36 Newton iterations a time point and held
its step near 40 fs from the first picoseconds, so it ran into the bench's 20-minute time-out with 100 ns to go.
Nothing in the circuit moved: over the first 0.1 ns no node changed by more than 6 µV.

Cause: the deck had chosen KLU, which on the old pump took a third of sparse's iterations. On the new pump its
Newton steps stalled at ss. Gear integration, gmin of 1e-10 or the sparse solver each let the run take its usual
steps, and of these only the solver leaves the circuit and the integration as they were.

Fix: the deck asks for the sparse solver, as the loop and noise runs already do. Each corner now takes about four
CPU minutes.
