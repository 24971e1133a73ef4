# lock_corners, attempt 1

The first transistor run enabled the pump 50 ps before it closed the loop, while the pump's bias needs over 100 ns
to start, so its judged cycles pumped a small share of the due charge and the wrong-sign cycles at ss and ff were
noise. The run now starts with the bias and pump enabled from the operating point and the detector held, releases
the hold 0.5 ns before the first reference edge of the record, and judges every cycle with more than 20 ps of
phase error on sign and on size against the pump's DC current at the run's control voltage. The ring fit uses the
real counters, and the transistor run takes about 60 time points an oscillator cycle.

| Corner | locked | Judged cycles | Worst charge ratio | Pumped current, fitted | DC current | Charge at zero error |
|---|---|---|---|---|---|---|
| tt | 1 | 9 | 0.877 | 40.17 uA | 40.31 uA | 0.296 fC |
| ss | 1 | 9 | 0.645 | 38.53 uA | 38.55 to 38.64 uA | 0.357 fC |
| ff | 1 | 8 | 0.896 | 41.81 uA | 41.84 uA | 0.329 fC |

The figures come from the schematic, printed by `signoff sim signoff/ilona.toml loop --corner C` for each corner
on the sources of this revision. The worst ratios belong to the cycles with the smallest errors (27 ps at ss),
where the charge that the idle sources share with vcp, 7 to 9 ps of pump current, weighs most.
