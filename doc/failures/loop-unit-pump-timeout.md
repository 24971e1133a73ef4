# Loop bench past its time-out with the unit pump

With 144 units a group the pump and bias held 768 FinFETs, and the loop bench's settling run (detector, pump, filter
and bias for 400 reference cycles) took about 37 ms a time point at about 80 time points a nanosecond. The loop
bench stopped at its 60-minute time-out at tt, ss and ff. With 96 units a group and a settling run of 200 cycles
before the step the loop bench took 47 CPU minutes at tt, which puts the whole CI run over 60 minutes of wall time.
The unit pump is therefore not in the product yet (revision 7ea6d62 holds it).

The CI time was measured again on the machine that runs CI now: the whole clean-clone run of revision 0a4888d, with
the pump of 24 units, took 37 minutes of wall time, and its loop bench 12 to 16 CPU minutes a corner. With the
96-unit pump and the settling run of 200 cycles before the step, the loop bench's CPU time a corner is in the
README's CPU table, and the pump is in the product.
