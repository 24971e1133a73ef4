# pump_current_random, attempt 2

Every bias group was raised from 16 to 24 units, to cut the core's offset and the output mirror's ratio error by
a fifth. Result: 20.2 % (seed 16 at 46.8 µA, seed 12 at 32.4 µA, nominal 38.9 µA), a current sigma of 9.9 %.
The small gain showed that the core's offset dominates, because only about 64 mV stood across rb at tt, so 15 mV
a device over two groups of 24 units moved the current by about 7 %. Run with `signoff sim signoff/ilona.toml
pump_mismatch --corner tt` on working sources that differ from the landed revision only in m2's fins (eight),
rb (6.4 kΩ) and the pmos degeneration (150 kΩ).
