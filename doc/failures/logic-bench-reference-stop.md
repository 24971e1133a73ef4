# Model step over a stopped reference

The first run of the case ref_stall delayed the model's reference edges by 10 µs with nothing else scheduled. The
model integrates from one event to the next with the pump current of the step's first instant, so it took the whole
10 µs in one step with the down current on. vctrl came out near −7.6 V, the oscillator counted no cycles and tc
stopped, which the tc domain can't tell from a stopped ring.

Fix: the case starts a phase record over the stop before it delays the reference. The record's knots at a quarter
reference period are events, so the model's steps stay at 1 ns, vctrl falls towards ground as the sink current
fades, and the ring keeps running at the bottom of its band.
