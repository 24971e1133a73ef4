# Steering pump out of its calibration in DC runs and long pulses

The steering pump of the third attempt at the pump's random match trims its up source between pulses, while both
sources drive the idle node vrep. In a DC run with one source on vcp the other one drives vrep alone, and the
replica amplifier rails vbp: the pump bench read 131 µA up against 39.8 µA down (122.6 %), and the pump_mismatch
bench's probe found the railed up current deaf to 100 mV on the diode FinFETs. A 2 ns pulse of one source in a
transient drains vrep by 80 mV and moves vbp by 27 mV for about 70 ns.

Cause: the trim loop sees the up/down difference only while the pump is idle, and nothing holds vrep when one
source leaves it. Fix, not yet made: the benches let the pump calibrate idle in a transient and hold vbp at that
value for their DC runs, and vrep gets a path for a single source's current that the trim loop can read. The pump
was taken back (revision e88a27a holds it).
