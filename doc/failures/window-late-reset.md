# Late side of the phase window behind the detector's reset

The first phase window set its late flag from dn at the edge after the load edge. dn falls only after the reference has raised up and the reset pulse has cleared both flops, so the late side lost the whole reset path (77 to 98 ps from the reference to dn's fall) on top of tc's delay. down_s came to 129, 166 and 102 ps at tt, ss and ff in the window run, and the window for a cycle with B = 0 at 6.4 GHz was 459 ps at ss, 1.47 times the modulator's swing of two VCO cycles. The late side now flags a cycle while dn is high and up is still low, so the reference is seen at up's rise. down_s fell to 96, 124 and 76 ps and that window grew to 501 ps. The new gate is an OAI21 fed from up through a second inverter, so up and dn still carry one minimum inverter each.
