# pump_current_random, attempt 3

m2's units were given 24 times the diode units' fins instead of eight, which raises the voltage across rb from
64 to 90 mV at tt for the same unit count, rb became 9.1 kΩ for 10 µA, and the pmos units went to 200 kΩ (83 mV of
degeneration). Result: 14.6 % (nominal 39.9 µA, mean over the seeds 40.7 µA), a current sigma of 7.1 % over the 20 seeds,
and the row is met with 15.4 points of margin. The pump current at vpre is 39.9, 41.2 and 39.5 µA at tt, ss and ff
(pump bench, up current at 0.35 V). Run with `signoff sim signoff/ilona.toml pump_mismatch --corner tt` on
revision 0deb990, whose pump had 144 units a group. With the 96-unit pump of revision 7ea6d62 and the same bias the
spread is 15.2 % (current sigma 5.8 %).

The bias is not in the product yet, because the unit pump it feeds was taken back for the loop bench's CPU time
and a preset run that failed at ss (pump_match_random, attempt 2). It stands on revision 7ea6d62.

With the steering pump of revision e88a27a (pump_match_random, attempt 3) and this bias, the spread over the same
seeds is 10.7 % at tt, from scratch transient runs of pump and bias.

This bias, with one more FinFET that holds its core's nmos gates low while disabled, was landed with the pump of
96-unit groups in revision 0cb1fae: 15.2 % at tt (pump_match_random, attempt 2, section Landed).
