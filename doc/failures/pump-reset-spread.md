# Detector reset pulse spread over corners

With the kit flops reset straight from a NAND of their outputs, the overlap of up and dn was 40 ps at tt, 58 ps at ss and 29 ps at ff. The whole width came from gate delays, which change by 2 to 1 between ss and ff, the same ratio as the 30 to 60 ps window, so no choice of gates could fit it. The outputs are now gated by a delayed copy of the reset, and the delay comes from a scaled resistor into a gate capacitance, which changes by only 1.5 to 1. The pulse is now 42, 53 and 36 ps at tt, ss and ff.
