# Spread error floor from the measurement's windows

The spread profile was judged only at 5000 ppm, where it read 1.3 to 2.0 %. Run at 1000 and 2500 ppm on the tt
parameter file it read 7.2 to 10.5 % and 2.4 to 3.9 %, an error of about 80 ppm of the ratio at every depth and rate.
The logic's triangle was not the cause. Its step is the word times the depth over the half-period, exact to its
truncation at 2^−36 of the ratio, and it turns after exactly the half-period in divided cycles.

The task counted the output in windows of 64 reference cycles. A window's mean ratio is the output phase advanced
over it divided by 64, so the modulator's phase at the two window ends, of which the loop passes a fraction of an
output cycle, reads as a frequency error of that fraction over 64 cycles. The windows are now 512 reference cycles
long. The triangle's mean over each window is still compared, so the longer window costs no accuracy at the corners,
and the same 36 settings read 0.12 to 0.96 %.
