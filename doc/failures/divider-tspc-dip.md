# Prescaler output dip

The first prescaler took its output from the third stage of a nine-transistor TSPC flop. That stage pulls its node low for the first few picoseconds after every rising clk edge, until the precharged eval node has fallen, so an output that stays high across an edge dipped to about 0.44 V at 10 GHz. A static buffer would have turned each dip into an extra counter clock. The output is now taken from a clocked latch on x2 that only conducts while clk is low, and the NMOS stack of each third stage is one fin against four in the eval stage, which kept the remaining internal dips above 0.6 of the supply in hand runs at ss and ff.
