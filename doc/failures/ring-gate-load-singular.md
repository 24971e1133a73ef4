# Gate-load capacitors in the ring

The first ring placed band 15 with a pair of gate-load transistors on every stage output (an nmos with drain, source and bulk on vss, a pmos with all three on vdd), so that the fixed load did not scale with the corner's passives. With the enable low the stage outputs float, and every operating point of the bench reported a singular matrix at the internal nodes of those devices before gmin stepping rescued it. The gate loads were removed and the inverters now use an 86 nm channel, which gives the same band 15 delay from their own capacitance and lowers their flicker noise.
