# Values lost between the ring bench's analyses

The first ring deck with the whole-divider run stopped before its last transient with "RHS invalid" on the lines
that set its stop time and step. Both used a vector of the band 15 run at 0.6 V, but `let` keeps a vector in the
plot of the analysis that made it, and the dc sweep of the pump that follows makes a new current plot, so the
vector was no longer found. The deck now keeps the 0.6 V frequency, the supply and the pump's upper limit in shell
variables (`set`), as the band loop already does with its frequency floor.
