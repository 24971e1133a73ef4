# Spread accumulator on full-adder cells

The first flow run of ilona_ctrl ended with −145 ps of setup slack at the slow corner, on the spread triangle's
34-bit offset accumulator (step plus offset, the borrow of offset less step, and the mux into offset). The asap7
platform's adder map turns every sum into a ripple of full-adder cells before abc sees it, so the carry ran through
eight FAx1 cells and a long chain of gates in one tc period. The flow now sets ADDER_MAP_FILE empty, so Yosys keeps
its own Kogge-Stone carry, and the accumulator's worst path has +59 ps at the slow corner.
