# pump_match_random, attempt 3

Attempts 1 and 2 matched the up and down currents with separate replica groups, so the match rested on about a
hundred units in each of four groups, and the loop bench paid for every unit. This attempt removes the replica
groups. Each source is steered to vcp while its pulse is high and to a node vrep otherwise, so between pulses both
sources drive vrep, and the replica amplifier trims the up source until vrep sits at vcp and the up current equals
the down current. The replica is the pump's own devices, and the random match rests on the amplifier's offset
through the sources' output conductance, not on the unit count.

The cell (revision e88a27a, `tools/steering_pump.py` there writes it) keeps 24 units of four fins in the up and
down groups (1.67 µA each over 75 mV of degeneration, 40 µA in all), 24 diode units on ibias, the replica
amplifier's four-unit pair and load, four more switches for the idle path, 1 pF on vrep, and vbp on 0.5 pF with a
zero of 20 kΩ and 5 pF. The bias is the unit bias of revision 7ea6d62 (pump_current_random, attempt 3). Pump and
bias hold 229 FinFETs, against 131 for the landed pump and bias and 564 for the 96-unit pump of attempt 2.

## Figures

The random match was read the way the pump works in lock: a transient of pump and bias with vcp held by a source
at 0.25, 0.30, 0.35, 0.40 and 0.45 V in turn, each level idle for 290 ns so that the amplifier settles, then both
sources on vcp for 2 ns, and the current into vcp averaged from 0.5 to 1.9 ns after the switch, against the idle
current just before. The down current at each level came from a DC run with the down source on, and the current
at vpre from the same sweep. The seeds are the project's (numpy's PCG64, seeds 1 to 20, 15 mV a FinFET of pump and
bias, applied with the pump_mismatch bench's own `with_offsets`). These were scratch decks, not a project bench.

| Figure | Value |
|---|---|
| Worst of 20 seeds, tt | 1.72 % (limit 8 %) |
| rms over the seeds, tt | 0.68 %, against the plan's budget of (8 % − s)/3 = 2.6 % |
| Pump current at vpre, largest departure over the seeds, tt | 10.7 % (limit 30 %) |
| Systematic, nominal devices, worst over the window | −0.20 % at tt, −1.09 % at ss, 0.19 % at ff (all at 0.45 V but ff, at 0.30 V) |
| Down current at vpre, nominal | 39.9, 41.0 and 39.5 µA at tt, ss and ff |

A first version had a 50 kΩ resistor from vrep to vcp in place of the zero at vbp. It gave 3.56 % at the worst
seed and 11.2 % spread, but the resistor carries the amplifier's offset as a steady current into the filter, up to
about 0.5 µA at a seed, which the loop can only cancel with a static phase offset of tens of picoseconds, so it was
dropped for the version without a DC path from vrep.

Closed loop, in a scratch settling deck of detector, pump, filter and bias around an oscillator of fixed gain
(5 GHz/V at the divided rate of 25) at tt: the steering pump settled from the same start as the landed pump, with
a phase error within 3.3 ps of the landed pump's at every cycle (peak −250.9 against −248.1 ps at cycles 19 and
18, −48.4 against −48.3 ps at cycle 80) and a static phase offset of −7.08 against −6.78 ps over the last 50 of 300
cycles. That run started from the idle operating point, with the pump already calibrated. The 1.2 µs run took 404 CPU seconds against 287 for the
landed pump and bias, with the same 81,000 time points, so the loop bench's settling run would take about 1.4 times
its present CPU time; 20 ns slices of the same deck took 8.9 s against 5.8 s, and 19.8 s with the 96-unit pump
of attempt 2.

## Why it is not in the product

1. **Every DC run of the benches drives the pump out of its calibration.** With one source steered to vcp for a
   DC analysis, the other one alone drives vrep, and the amplifier rails vbp. The pump bench of revision e88a27a
   (`signoff sim signoff/ilona.toml pump --corner tt`) gave an up current of 131 µA against 39.8 µA down, a mismatch
   of 122.6 %, and the pump_mismatch bench stopped on its own probe, because 100 mV on the diode FinFETs no longer
   moved a railed up current. The pump bench, the pump_mismatch bench's sweeps, the model bench's pump sweep and
   enable run, the loop bench's pump current, the noise run of the pump with both switches on, and the ring
   bench's pump sweep for the upper limit of vctrl all read the up current in a DC state. Each must first let the
   pump calibrate while idle in a transient and then hold vbp at the value it reached, as its capacitors hold it
   over a pulse. A DC run with vbp held by a source at the idle operating point's value (0.36836 V at 0.35 V, tt) gave 40.066
   µA up and 40.070 µA down, which agrees with the transient figure, so that form is in reach, but it changes seven
   block runs and the figures of every row they feed.
2. **A long pulse of one source upsets the calibration.** During a 2 ns up pulse the down sink alone drains vrep
   by about 80 mV; vbp falls 6.7 mV by the end of the pulse and 27 mV 8 ns later (about 9 µA, 23 % more up
   current), and takes about 70 ns, with ringing, to come back within 0.2 mV. The pulses of a locked loop are tens of picoseconds, but the long
   pulses of acquisition would move the pump current from cycle to cycle. vrep needs a path that carries a single
   source's current without carrying the mismatch, for example an amplifier that holds vrep at vcp and whose
   current the trim loop reads, before this pump can lock from a cold start.

The steering pump meets the row at the pump with about 6 points of margin and costs the loop bench about 40 % more
CPU time in its settling run; the two items above are what landing it takes. The row was met instead by landing the
pump of attempt 2 once its operating points converged (attempt 2, section Landed), so the steering pump stays a
record of a cheaper arrangement.
