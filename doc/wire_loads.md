# Doubled wire loads

No analog block of ilona-spread is drawn, so the estimated wire loads of the schematics stand in for layout. Every
net between the ring, the output buffer and the divider carries `1f*wire_ring` or `1f*wire_div`, and the doubled
case sets both factors to 2. The ring, prescaler, divider, loop and model benches were run once at tt, ss and ff
with

```
make -j3 wire2
```

which keeps each run's printed output in `build/wire2/BENCH-CORNER.txt` with its command, start and end time,
revision and the exit status of `signoff sim`. The runs below are from revision f89c972 (the design of revision
5514ec0, before the pump's redesign for random mismatch), started 2026-12-22 at 17:04 UTC on three cores and ended
at 17:44 UTC. Every figure is from the schematic with doubled wire loads, or from the model fed by block runs with
doubled wire loads. The single-load figures beside them are from the whole sign-off run of revision ac1ed6f.

The ring runs exit with status 1 because the ring bench did not yet print `top_miscounts`, so `divider_top_count`
was not measured. The loop runs exit with status 1 because the loop bench prints no `power_mw` yet (the logic's
share is missing). Every other row was judged and met in these runs.

The pump and bias of unit groups came after these runs (revision 0cb1fae), and `make wire2` was not run again, so
the loop and model figures here are of the earlier pump of 24 units. The ring bench's own doubled-load point was
run again with the new pump, whose sweep sets the whole-divider run's vctrl: band 15 at 0.45 V gave 8.110, 6.672
and 9.494 GHz at tt, ss and ff, as in the clean-clone CI run of revision 0a4888d.

The pump with its idle buffer and the new replica amplifier (revision ae0d0da) came after the runs below as well.
`make -j3 wire2` was started on revision b5dd1e7 (the design of revision 38a8d55) on 2026-12-23 beside a CI run and a
release run, and was stopped with its ring runs unfinished so that the CI run could end in time, so no doubled-load
figure of the final pump exists outside the CI run. That run judges the doubled-load rows of the ring, prescaler and
divider benches (band_low_wire2, band_high_wire2, band_overlap_wire2, prescaler_fmax_wire2, divider_count_wire2 and
mc_margin_wire2) at every corner, and their figures are in the datasheet. Since revision 0dfa883 the ring bench runs
only the window ends at doubled loads, because no row reads its mid point, prescaler counts or whole-divider run
there, so the prescaler count at band 15 below is no longer repeated with doubled loads.

## Blocks

| Figure | Corner | Single loads | Doubled loads | Change |
|---|---|---|---|---|
| Band 0 at 0.25 V (band_low, at most 4.97 GHz) | tt | 3.121 GHz | 3.115 GHz | −0.2 % |
| | ss | 2.100 GHz | 2.097 GHz | −0.2 % |
| | ff | 4.555 GHz | 4.547 GHz | −0.2 % |
| Band 15 at 0.45 V (band_high, at least 6.4 GHz) | tt | 8.319 GHz | 8.110 GHz | −2.5 % |
| | ss | 6.879 GHz | 6.672 GHz | −3.0 % |
| | ff | 9.682 GHz | 9.494 GHz | −1.9 % |
| Least band overlap (at least 30 %) | tt | 262.6 % | 268.3 % | +5.7 |
| | ss | 183.9 % | 195.3 % | +11.3 |
| | ff | 372.2 % | 380.2 % | +8.1 |
| Prescaler at band 15 and 0.45 V, miscounts | every corner | 0 | 0 | |
| Prescaler highest input frequency | tt | 27.66 GHz | 23.01 GHz | −16.8 % |
| | ss | 20.75 GHz | 16.90 GHz | −18.6 % |
| | ff | 36.66 GHz | 31.23 GHz | −14.8 % |
| Divider miscounts at 7.0 GHz, N over 16 to 29 | every corner | 0 | 0 | |
| Modulus-control margin | tt | 218.9 ps | 196.0 ps | −22.9 ps |
| | ss | 195.0 ps | 162.1 ps | −32.9 ps |
| | ff | 234.8 ps | 219.9 ps | −14.9 ps |

The doubled loads slow the top of each band more than its bottom, so the band steps narrow and the overlap grows.
Band 15 at ss keeps 0.27 GHz over the 6.4 GHz limit. The prescaler's speed margin over the 7.0 GHz of the divider
bench falls from 2.96 to 2.41 times at ss, and it still divides at band 15 and 0.45 V at every corner. The
modulus-control margin loses up to 33 ps at ss and keeps 162 ps.

## Loop and model

| Figure | Limit | Corner | Single loads | Doubled loads |
|---|---|---|---|---|
| Locked (lock_tt, lock_corners) | 1 | tt, ss, ff | 1, 1, 1 | 1, 1, 1 |
| Model against the settling run on a 20 ps step | at most 20 % | tt, ss, ff | 1.73, 0.90, 4.28 % | 1.36, 0.84, 4.12 % |
| Reference spur | at most −35 dBc | tt, ss, ff | −89.6, −65.4, −85.9 dBc | −90.2, −66.6, −85.8 dBc |
| Static phase offset, divided edge early | reported | tt, ss, ff | −5.20, −11.36, −6.29 ps | −5.04, −9.68, −6.46 ps |
| Worst charge against pump current times error | within 10 % and 15 ps | tt, ss, ff | 0.92, 0.71, 1.09 | 0.89, 0.78, 1.13 |
| Transistors' supply power at 6.4 GHz | reported | tt, ss, ff | 1.95, 1.24, 3.09 mW | 1.89, 1.30, 3.00 mW |
| Phase margin, least over the window and the bands in use | at least 50° | tt, ss, ff | 67.3, 67.4, 58.0° | 67.3, 67.5, 58.0° |
| Worst fractional spur | at most −30 dBc | tt, ss, ff | −38.0, −38.8, −34.6 dBc | −38.0, −39.0, −34.6 dBc |
| Integer-mode jitter (estimate) | at most 5 ps | tt, ss, ff | 1.84, 2.05, 1.62 ps | 1.79, 1.96, 1.60 ps |
| Fractional-mode jitter (estimate, stretch) | at most 20 ps | tt, ss, ff | 3.73, 3.28, 3.86 ps | 3.78, 3.15, 3.95 ps |
| Cold start to lock | at most 10 µs | every corner | 4.59 µs | 4.59 µs |
| Spread profile (stretch) | at most 5 % | tt, ss, ff | 1.96, 1.46, 2.16 % | 1.94, 1.56, 2.17 % |

The loop locks at every corner with doubled loads. The heavier ring nets lower the oscillator's frequency at a
given vctrl, so the settling run (6.4 GHz) settles higher on the same band: 0.362 V against 0.344 V at tt on band
11, 0.359 V against 0.323 V at ss on band 15 and 0.367 V against 0.360 V at ff on band 5, all inside the 0.25 to
0.45 V window. The fitted ring gain there moves from 5.83 to 5.72 GHz/V at tt, from 5.43 to 5.08 GHz/V at ss and
stays at 5.96 GHz/V at ff, so the loop rows move little.
The jitter figures are estimates from the ring's impulse sensitivity and the .noise of ring and converter, because
ngspice devices are silent in transient.

## Whole divider at the pump's upper limit

The ring bench of revision 3fe3fe5 also drives the whole divider from band 15 with vctrl at the pump's upper limit,
at both wire loads. With doubled loads it judged 17, 17 and 18 divided cycles at tt, ss and ff with no miscount,
while the ring ran at 8.768, 7.076 and 10.522 GHz (8.991, 7.294 and 10.729 GHz with single loads).

## Not run

The pump's redesign for random mismatch changes the pump and bias, which the loop and model runs above contain, so
their doubled-load figures must be made again with it.
