# SPREAD_RATE's top clamp below 30 kHz

Each half of the triangle counts SPREAD_RATE divided cycles, so in lock a period is exactly twice the rate in
cycles of 250 MHz. The register block held SPREAD_RATE at 4167, which rounds 250 MHz / (2 × 30 kHz) = 4166.7 up
instead of down. With the RTL of revision 0c4c108 the logic bench's spread_rate_range case, at 23.5 with 1000 ppm,
counted 8334 divided cycles a period for writes of 4167, 9999 and 65535, which is 29.998 kHz (29.997 kHz timed),
below the specified 30 to 33 kHz. The model's spread task had rounded 30 kHz to the same 4167, and no check
compared the rate at the ends of the clamp with the specification.

Fix: RATE_MAX in ilona_regs is 4166, which gives 8332 cycles and 30.005 kHz. The bench's register model, the RTL
testbenches and the model's spread task take 4166 as the top of the range. spread_rate_range passes with
7576 to 8332 cycles a period, 32.999 to 30.005 kHz.
