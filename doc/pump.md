# Charge pump

The pump (`cells/cp.spice`) sources and sinks about 40 µA into vcp from two groups of 96 degenerated units, each
unit a one-fin FinFET over 180 kΩ. The sinks copy the bias's 10 µA through 24 diode units on ibias. The up source
is set by vbp, which the replica amplifier drives until the replica node vrep sits at vcp, so that a replica up
group and a replica down group of the same units carry equal currents at the voltage of the filter. The output
switches are transmission gates of ten fins a side.

Between pulses each source runs into vidle through an idle gate of the same size as its output gate, and a unity-gain
buffer holds vidle at vcp. A source therefore keeps its operating point whether it is on or off, and an off switch
sees only the buffer's offset across it. This is the pump of unit groups with an idle path added, and not
the steering pump of the third attempt at the random match (revision e88a27a). The steering pump would save about
60 % of the FinFETs, but its trim can't be held in the benches' DC runs and a long pulse of one source upsets it, and
both blockers needed new runs in seven block benches. The idle path changes no DC state that a bench reads, so every
bench of the pump could be rerun at every corner without change.

Pump and bias hold 594 FinFETs (466 in the pump, 128 in the bias), against 565 before the idle path and the new
amplifier.

## Replica amplifier

The n-input pair (four slvt units a side, 84 nm long) works into slvt pmos diodes that sit about 0.2 V below the
supply. The vrep side is mirrored straight into vbp, and the vcp side reaches vbp through a second pmos mirror and an
nmos mirror. vbp can then sit below the inputs without pushing the pair into triode. The earlier amplifier drove vbp
from the pair's own drain, which left the pair with 57 mV at ss with the passives at 0.8. The tail is 2.3 µA from
the sink bias, and Cc (1 pF on vbp) sets the dominant pole as before. The pmos diodes are slvt because the lvt
diodes of the first amplifier sat too low for a 0.45 V input at 0.665 V and 100 °C.

The figures come from `benches/dev/pump_dev.py CORNER FOLDER [--at NAME=VALUE]` on the schematic of revision
ae0d0da. Its deck `replica_amp.sp` cuts the loop at the amplifier's vrep input with 1 GH and drives the cut with 1 V
of ac through 1 F, at vcp of 0.25 to 0.45 V in 50 mV steps. The gain is vbp over the input, and the margin is read
from vrep at its unity crossing. `replica_start.sp` enables bias and pump together with the up switch on and vcp at
0.35 V, and gives the time from enable after which vrep stays within 1 mV of its final value and the up current
within 1 %.

| Corner | Least gain over the window | Least phase margin | vrep settled | Up current settled | vrep − vcp |
|---|---|---|---|---|---|
| tt | 36.1 dB | 60.7° | 180 ns | 176 ns | 1.75 mV |
| ss | 33.0 dB | 82.4° | 217 ns | 210 ns | 1.94 mV |
| ff | 38.2 dB | 42.7° | 151 ns | 142 ns | 1.59 mV |
| ss, rscale and cscale 0.8 | 31.7 dB | 85.1° | 125 ns | 119 ns | 1.21 mV |
| ss at −40 °C | 37.5 dB | 57.8° | 356 ns | 349 ns | 0.59 mV |
| ff at 100 °C and 0.665 V | 33.1 dB | 75.1° | 92 ns | 89 ns | 2.27 mV |
| ff, rscale and cscale 1.2 | 38.5 dB | 45.3° | 279 ns | 271 ns | 1.83 mV |

The least gain lies at 0.45 V at every corner. The margin is least at the cold corners, where the replica node's
pole approaches the crossover. vrep − vcp is the amplifier's systematic offset at 0.35 V, which the replica groups
turn into less than 0.4 % of mismatch.

## Idle buffer

The buffer has the same input stage and mirrors as the replica amplifier in single devices (four-fin pair, 4.6 µA
tail), with output mirrors four times the diodes, so it can sink or source about 18 µA. Its output carries the
difference of the two idle currents, and during a pulse of one source it carries the other source's whole current,
which 0.5 pF on vidle absorbs for short pulses. In a DC run with one switch on, the buffer can't carry the idle
source's 40 µA and vidle goes to a rail. That run reads only the current of the source on vcp, so every DC run of the
pump (pump bench, model bench, loop bench, ring bench's upper limit) means what it meant before. Because the idle
source now draws its current all the time, the pump's supply current with one switch on rises from 42 µA to 75 µA
at tt.

## Figures of the pump bench

`signoff sim signoff/ilona.toml pump --corner C -j 2 --out FOLDER` on the schematic of revision ae0d0da, which runs
the rows' crossings at the chosen corner too. The shared charge is the charge into vcp over 1.2 ns around a 0.2 ns
pulse of one source at 0.25 V, less the pump current over the pulse's width and the idle current over the rest. The
idle leakage is the current into vcp at vpre with the pump enabled and both switches off.

| Run | Mismatch, worst | Up current at 0.35 V | share_up_fc | share_down_fc | idle_leak_na |
|---|---|---|---|---|---|
| tt | 0.059 % at 0.45 V | 39.84 µA | −0.302 | −0.037 | −0.400 |
| ss | 0.384 % at 0.45 V | 41.17 µA | −0.266 | 0.013 | −0.365 |
| ff | 0.042 % at 0.25 V | 39.42 µA | −0.295 | −0.074 | −0.437 |
| ss at −40 °C | 0.017 % at 0.25 V | 25.77 µA | −0.253 | −0.011 | −0.373 |
| ss, passives 0.8 | 0.212 % at 0.25 V | 62.99 µA | −0.290 | 0.120 | −0.362 |
| ff at 100 °C and 0.665 V | 0.391 % at 0.45 V | 62.05 µA | −0.298 | −0.050 | −0.384 |
| ff, passives 1.2 | 0.046 % at 0.25 V | 25.73 µA | −0.259 | −0.116 | −0.434 |

The detector's reset pulse was 41.9, 53.9 and 33.2 ps at tt, ss and ff. Each pump point took 90, 77 and 62 s of
wall time at tt, ss and ff with two runs side by side, against about 36 s before, because the deck now runs a 4.4 ns
transient for the shared charge.

The same bench on the pump of revision 6fc7ebd, whose idle up node rests at the supply and idle down node at
ground, gave +1.75 fC and −1.57 fC at tt with 0.5 ns pulses, and 70 nA of idle leakage at 100 °C and 0.665 V. The
leakage has fallen by over a hundred times and the down share by over ten times. The up share has fallen by about six
times only. In scratch decks at tt the remaining −0.3 fC stayed the same when the buffer was replaced by an ideal source and
fell by a fifth when the gates were halved, so it comes neither from vidle nor mainly from the gates' channel charge. It equals about 7 ps of the up current, the
order of the difference between the gate's half-swing crossing and the instant at which the gate conducts, and the
measurement can't tell the two apart at this size. The idle leakage left is nearly the same at −40 and 100 °C, so
it is the gate current of the two input pairs on vcp.

## Preset source

The divider in the bias (`Rtop`, `Rbot`, 1 kΩ each) gives 0.5 kΩ of source resistance, which with the filter's c1
switch settles C1 (60 pF at ss) to 1 % of vpre within 0.5 µs of enable. `benches/dev/preset_settle.sp` (run by the
same script) enables bias, idle pump and filter with the preset at once from an empty filter and gives the time
after which vctrl stays within 1 % of vpre, and vctrl's distance from vpre at 512 ns after enable, both against
vpre at the end of the 1.5 µs run. The filter's
preset switches were not changed.

| Corner | Settled to 1 % | vpre − vctrl at 512 ns | vpre at 1.5 µs | Bias supply current |
|---|---|---|---|---|
| tt | 258 ns | 0.06 mV | 0.3493 V | 263 µA |
| ss | 467 ns | −2.11 mV | 0.3247 V | 202 µA |
| ff | 159 ns | 0.00 mV | 0.3721 V | 348 µA |
| ss, passives 0.8 | 293 ns | −0.10 mV | 0.3226 V | 257 µA |
| ss at −40 °C | 412 ns | 1.23 mV | 0.3315 V | 207 µA |
| ff at 100 °C and 0.665 V | 185 ns | −0.02 mV | 0.3322 V | 307 µA |
| ff, passives 1.2 | 288 ns | 0.13 mV | 0.3704 V | 257 µA |

With 4.4 kΩ halves vctrl took 0.67 µs at tt and 1.0 µs at ss (design review, Review of the loop at every corner,
finding X3). The divider now draws about 160 µA more at tt than
before (the pump bench's i_bias_ua was 102 µA at tt on revision 6fc7ebd), about 0.11 mW.

## Random mismatch

The pump_mismatch bench draws each FinFET's threshold offset from numpy's PCG64 seeded by the seed number and a
SHA-256 digest of the instance name, so a device added to either cell leaves the other devices' offsets unchanged.
It prints the rms and 3σ of the signed mismatch and of the current's departure beside the worst seed.

| Figure | tt |
|---|---|
| Worst mismatch of 20 seeds (limit 8 %) | 4.29 % (seed 20, at 0.45 V) |
| rms, 3σ of the mismatch | 2.33 %, 7.40 % |
| Largest current departure (limit 30 %) | 18.3 % (seed 2 at 34.77 µA, seed 10 at 47.11 µA, nominal 39.83 µA) |
| rms, 3σ of the current's departure | 7.45 %, 23.6 % |
| CPU seconds of the 22 runs | 100.9 |

These are from `signoff sim signoff/ilona.toml pump_mismatch --corner tt` on the schematic of revision ae0d0da. The
3σ of the mismatch lies within 0.6 points of its limit, so the worst of 20 seeds is not a sure bound on the
population.

## Hold bench

The hold bench runs on the sparse solver. With KLU and this pump the transient at ss held its step near 40 fs from
the first picoseconds at about 36 Newton iterations a point, and stopped on its 20-minute time-out. The same deck
with the sparse solver, gear integration or a larger gmin ran at the usual step, and the sparse solver changes
nothing in the circuit. `signoff sim signoff/ilona.toml hold --corner C` on revision 4a9e527 (schematic) gave:

| Corner | held_shift_mv (at most 5) | vpre | Free drop in 40 ns after release | CPU |
|---|---|---|---|---|
| tt | 0.0005 | 349.4 mV | 11.2 mV | 3.9 min |
| ss | 0.0006 | 324.7 mV | 10.9 mV | 3.7 min |
| ff | 0.0004 | 372.1 mV | 12.6 mV | 4.0 min |

## Planted fault

The planted pump fault degenerates the replica of the down sink with 150 kΩ a unit instead of the 180 kΩ of the sink
it copies (`tests/faults/pump_replica_degeneration.patch`). The replica then carries more current than the down
sink, and the amplifier trims the up source to it. The pump bench at tt on a patched copy of revision 516e517 gave
12.54 % of mismatch, and 12.40 to 12.86 % at the tt points of the crossings, against the row's 3 %.

A first fault swapped the amplifier's inputs, as for the earlier pump. With this amplifier the swapped loop latches,
and the pump bench at tt took its 8-minute time-out at two points and failed its operating point at a third, so the
row failed on runs that gave no figure rather than on the mismatch. That fault was replaced, because a planted
fault must be caught by the figure its row judges.
