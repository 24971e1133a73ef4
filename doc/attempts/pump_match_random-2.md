# pump_match_random, attempt 2

The groups were cut from 144 to 96 units, each unit at 417 nA over the same 75 mV of degeneration (180 kΩ), with
24 diode units for the sinks' bias, and the bias of attempt 3 of pump_current_random kept. The up/down difference
then has an rms of 2.88 % over the 20 seeds, above the plan's budget of (8 % − s)/3 = 2.65 %, and the worst seed
(6, at 0.32 V) gives 4.91 % against 8 %, a margin of 3.1 points. The current spread is 15.2 % (seed 18 at
34.1 µA, seed 2 at 45.9 µA, nominal 39.8 µA). The pump and bias hold 564 FinFETs.

The run is `signoff sim signoff/ilona.toml pump_mismatch --corner tt` on revision 7ea6d62. A 20 ns slice of the
loop bench's settling run at tt took 33 s of CPU on an idle machine, against 44 s with 144 units and 13 s with the
first pump of 24 units, and the settling run was cut from 300 to 200 reference cycles to fit the CI time.

The whole clean-clone CI run of revision 7ea6d62 met both random rows (4.89 % and 15.2 %) and pump_match (1.41 % at
ss). The loop bench at tt locked with 1,028 FinFETs, 12.6 CPU s per simulated ns and 47 CPU minutes (ring runs 8,
settling run 27, transistor run 11). At ss the preset run that the loop and model benches share found a false DC
solution (c1's top plate at 14 V) with the node shunt of 1 GΩ that the pump's operating points at ff had needed,
so both benches failed at ss. At ff the loop bench settled and was still in its transistor run when the CI run was
stopped after 65 minutes, before its planted faults. The pump and bias of 24
units were therefore kept in the product, and the unit pump stands on revision 7ea6d62 for the next attempt, which
must cut the loop bench's CPU time and converge every operating point with one shunt.

## Landed

The same pump and bias were landed in revision 0cb1fae, after the failures were traced: the disabled operating
points at ff failed in the bias of unit groups, whose nmos gates floated with the core off (the bias now holds vbr
low while disabled); the settling run converged at ff with the project's 10 GΩ; the ring bench's pump sweep now
starts at 0.1 V, above the range where the replica amplifier's pair is off; the model bench's start run holds one
prescaler node for its operating point; and the loop's probe and fractional runs use ngspice's default solver, with
which their operating point converged at tt. The preset run loads the bias's sourced output to ground instead of
to the supply. The CI time was measured again on the machine that runs CI now, where the whole run of the landed
24-unit pump took 37 minutes of wall time. `signoff sim signoff/ilona.toml pump_mismatch --corner tt` on those
sources gave 4.91 % (seed 6) and 15.2 % (seeds 18 and 2), with 564 FinFETs in pump and bias.
