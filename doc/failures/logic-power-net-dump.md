# Logic power from a dump of the netlist's nets alone

A replay that dumped only the nets of the synthesised ilona_ctrl (`$dumpvars(1, dut)`, 17 MB over 32 µs) gave
OpenSTA 0.121 mW, against 0.307 mW from the dump of every cell's pins. OpenSTA's `read_vcd` annotates pins, not
nets, so it found only the 56 port pins, and `report_activity_annotation` counted the other 13,501 pins
unannotated. Their activity was then propagated from the ports and from defaults, which undercounts the flops'
internal power.

Fix: the replay dumps two levels (`$dumpvars(2, dut)`), the netlist and the ports of every cell, which annotates all
13,557 pins, and the loop bench prints `logic_annotated_pct` beside the power. The dump is about 300 MB, so the
bench deletes it once OpenSTA has read it.
