# pump_match_random, attempt 1

The pump had 24 degenerated units in each of its four groups (up, down and their replicas), so the up/down
difference had a sigma near 5.8 % and seed 15 gave 11.79 % against 8 %. Each group now has 144 units of one fin
at 278 nA over 75 mV of degeneration, the replica amplifier's pair and load have four units a side, and the sink
bias is a group of 36 diode units fed by the bias's own unit output. The replica bias and the switches are kept.

| Run | Bias groups | Worst seed | Worst mismatch | rms over 20 seeds | Systematic |
|---|---|---|---|---|---|
| 1 | 16 units, m2 eight times m1's fins | 17 | 4.79 % | 2.17 % | 0.064 % |
| 2 | 24 units, eight times | 17 | 5.05 % | 2.20 % | 0.058 % |
| 3 | 24 units, 24 times | 17 | 4.89 % | 2.14 % | 0.058 % |

Every run is `signoff sim signoff/ilona.toml pump_mismatch --corner tt` on the schematic, with 728 FinFETs in
pump and bias in run 1 and 768 in runs 2 and 3, and 15 mV a FinFET. Runs 1 and 2 used working sources that differ from revision 0deb990 of run 3 only
in the bias sizes of the table. The row is met with 3.1 points of
margin. The worst seeds sit at the low end of the window, 0.25 V, where the sink units are closest to the edge of
saturation. The rms of 2.14 % is within the budget of (8 % − 0.06 %)/3 = 2.65 %.

This pump was not kept. With about 1,240 FinFETs in the loop bench's transistor deck, a 20 ns slice of the settling
run took 44 s of CPU at tt on an idle machine (13 s with the 24-unit pump), because ngspice evaluates every idle
unit at each of about 80 time points a nanosecond. The loop bench then ran past its 60-minute time-out at tt, ss and
ff (three runs side by side with four other benches), tt and ss in the fractional run and ff still in the settling
run. A second attempt sizes the groups for the CPU time.
