# Spread word timing on tc

An OpenSTA check of the first synthesised netlist (Yosys area mapping, ASAP7 RVT cells at the slow corner, tc at
1.5 ns, no wires and no buffering) found −146 ps on the spread word, a 29-bit ripple subtraction followed by the
floor compare and a mux. The floor is now found from a registered headroom beside the subtraction, and the
subtraction is split over two registers with a carry select on the borrow of the low 12 bits. With ilona_spread
mapped as its own block the worst tc path is then +133 ps at the slow corner. The flattened area mapping still gives
−97 ps on the spread word, so the result depends on how the adders are mapped, and the flow's own synthesis must be
checked against it. The same check reports the unbuffered tc-domain reset, which fans out to 385 flops, as a
recovery violation that only buffering can remove.
