# pump_current_random, attempt 1

The bias's beta multiplier ran on four single devices in weak inversion and its output and the pump's own
mirror on single devices, so 20 seeds moved the pump current at vpre from 0.51 to 89.4 µA against 40.44 µA
(121.1 %). The bias was rebuilt from unit groups of 16: diode units of one fin, m2 units of eight fins (the
ratio set by fins, which add no offset), pmos units over 94 mV of degeneration, and a pmos output group that
sources 10 µA straight into the pump's 36 sink diodes, so the pump's pmos mirror is gone. The start-up pull-up was
raised to 2 MΩ at the same time, because the first try left the start-up device on (a failure note records it).

Result: 22.4 % (seed 4 at 49.2 µA, seed 13 at 32.9 µA, nominal 40.2 µA), a current sigma of 10.4 % over the 20
seeds. The row is met, with 7.6 points of margin. Run with `signoff sim signoff/ilona.toml pump_mismatch --corner tt`
on working sources that differ from the landed revision only in the bias sizes named here.
