# Operating points of NaN

Several decks stopped at the operating point with every node at NaN, among them the oscillator with its enable low and the dynamic detector. Each held a node that only off transistors touch, such as the source node between two series devices or a precharged node. The FinFET model adds no conductance to ground at its junctions, so such a node has no DC path and the matrix is singular. The configuration now sets rshunt=1e10, a 10 Gohm resistor from every node to ground, which leaks 70 pA at the supply and is far below every bias current. The charge tolerance is set to 1e-16 C as well, because the default of 1e-14 C is larger than the whole charge of a kit cell's internal node.
