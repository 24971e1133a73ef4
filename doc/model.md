# Loop model

The loop model is an event-driven simulator of the whole PLL around the Verilated controller `ilona_ctrl`. Its
events are reference edges, oscillator edges found from the integrated phase, divided edges after the measured
divider delay, and the detector's up and down pulses. Between events the filter is a linear system, which is
integrated exactly with its matrix exponential. The oscillator is silent while its enable is low and for its
measured start time after, and the pump delivers its measured enable transient. Every parameter comes from block
runs at one corner, written to one parameter file by the `model` bench.

## Blocks

Each block is a small structure in `model/blocks.hpp`.

| Block | Model |
|---|---|
| Detector | A reference edge raises up, a rising edge of tc raises down, and both fall `detector.reset_s` after both are high. While hold is asserted both stay low and edges are ignored. |
| Pump | Source and sink currents are read from the tables at vcp at the start of every interval and held over it. With both switches off the pump delivers `pump.leak_a`. At every switch-on, half of `pump.share_c` is added to vcp. Currents, leakage and shared charge are zero while en_bias or en_cp is low, and follow `pump.enable_share` after en_cp rises. |
| Filter | C dx/dt = −G x + b i + p vpre, with x the voltages on C1 (behind R1), C2 (vcp) and C3 (vctrl, behind R3). The preset ties the top plates of C1 and C2 to vpre, each through `filter.preset_ohm`. vpre is zero while en_bias is low. |
| Oscillator | The phase advances at the band's table frequency at vctrl, linear between grid points and held beyond the grid. The band is decoded from seg[14:0], which must be a thermometer code. |
| Divider | At the oscillator edge that ends a cycle the counters load A and B from the logic, and the next cycle counts N = 4A + B edges. tc rises `divider.delay_s` after that edge and falls about half a divided period later. |
| Phase window | Every divided rise carries the flag of the cycle that it ends, which the logic samples on that rise as `outside`. A cycle is outside when the reference edge that raised up came more than 4/f + `window.up_s` before its divided edge, or when the reference edge that ends its down pulse comes more than T1/f − `window.down_s` after it or not at all before the next divided edge. While hold is asserted the flag is 0. |

The filter is integrated in its modes. G is symmetric and C diagonal, so the generalised eigenvectors of (G, C)
give real decay rates, and every interval with a constant pump current is exact, including the held charge of the
zero mode without preset. The unit tests compare it with Eigen's matrix exponential of the augmented system. The
oscillator's cycles over an interval follow from the integral of vctrl, which the modes give in closed form, and the
edge that ends a divided cycle is found by Newton's method on that integral.

The phase window cell samples up on every prescaler edge into a two-flop shift register, and on the prescaler edge
at which tc is high (the first after a divided edge) a third flop takes up of two edges before, or dn of that edge.
The prescaler's last cycle of a count always divides by 4, because A > B, and its first divides by 5 exactly when
B ≠ 0, so the early edge lies 4 oscillator cycles before the divided edge and the late edge T1 = 5 cycles after it
for a count with B ≠ 0 and 4 cycles for B = 0. The count is the one that starts at the divided edge, and f is the
oscillator's frequency at the edge that ends the count before it. The flag is formed from the detector's own up
and down, so it follows the detector's reset and hold. The logic's lock detector needs a run of 512 consecutive
cycles with `outside` low beside its count rule. A file without the window gives `outside` low on every edge, and
every task that runs the logic refuses it.

The static phase offset is not a parameter. It follows from the pump's mismatch over the reset overlap, its leakage
and its shared charge, which must balance to zero net charge in every locked cycle.

## Parameter file

The parameter file is JSON. Every figure is in SI units. Tables against vctrl share the grid of their section, and
the seed tables share the grid of the nominal pump. The model refuses a file with a missing key, a value that is not
a finite number, a non-monotonic grid, a table whose length does not match its grid, a resistor or capacitor that
is not positive, or a pump noise density that is not positive.

| Key | Contents |
|---|---|
| `generator` | the bench and corner that wrote the file |
| `corner`, `vdd`, `temp` | corner name, supply in V, temperature in °C |
| `reference_hz` | 250e6 |
| `detector.reset_s` | width of the detector's reset pulse, the overlap of up and down on every edge |
| `pump.vctrl_v` | grid of the pump tables, in V at vcp |
| `pump.up_a`, `pump.down_a` | nominal source and sink currents, both positive |
| `pump.worst_seed` | `{seed, up_a, down_a}` of the fixed mismatch seed with the largest up/down mismatch |
| `pump.low_seed`, `pump.high_seed` | `{seed, up_a, down_a}` of the seeds with the lowest and highest current at vpre |
| `pump.leak_a` | net current into vcp with both switches off, signed |
| `pump.share_c` | net charge that the idle sources share with vcp at one up and down switch-on pair, signed |
| `pump.enable_t_s`, `pump.enable_share` | the pump's current after its enable rises, as a share of its settled value |
| `filter.r1_ohm`, `c1_f`, `c2_f`, `r3_ohm`, `c3_f` | the third-order filter at the corner's passive spread |
| `filter.vpre_v`, `filter.preset_ohm` | preset level and the source resistance behind the preset switches |
| `oscillator.vctrl_v` | grid of the band table |
| `oscillator.bands_hz` | the output frequency of each band over the grid, with the loop's loads, 16 rows for bands 0 to 15 |
| `oscillator.bands` | optional, the band of each row of `oscillator.bands_hz`, rising |
| `oscillator.start_s` | time from the oscillator's enable to its first full-swing edge |
| `divider.delay_s` | from the divider's input edge that ends a cycle to the rising edge of tc |
| `window.up_s`, `window.down_s` | offsets of the phase window's early and late edges from a block run of the phase window cell (clock-to-output of tc, the detector's delays, the flops' setup and the detector's reset pulse), each within ±0.5 ns |
| `noise.offset_hz` | offset grid of the noise tables |
| `noise.ring_dbc_hz` | free-running phase noise of the ring's own devices, from the impulse sensitivity and `.noise` |
| `noise.converter_dbc_hz` | free-running phase noise from the converter, its `.noise` at vbn and vbp times the ring's gain from each line |
| `noise.pump_a2_hz` | pump and bias output current noise at vpre, one-sided |
| `noise.reference_dbc_hz` | the reference receiver, detector and divider, referred to the reference |
| `noise.filter_v2_hz` | the loop filter's noise at vctrl with the pump open and the preset off, from `.noise` of the filter cell at the corner's passive spread and temperature |

A file may leave out the parts that only some tasks need, and a task refuses a file without a part it needs, with
the part named. The seeds, the start-up, the noise and the window are each given whole or not at all.

| Part | Keys | Needed by |
|---|---|---|
| seeds | `pump.worst_seed`, `pump.low_seed`, `pump.high_seed` | `margin`, `spur` |
| start-up | `pump.enable_t_s`, `pump.enable_share`, `oscillator.start_s` | every task that starts the loop through the logic |
| noise | the `noise` section, `noise.filter_v2_hz` included | `jitter` |
| window | `window.up_s`, `window.down_s` | every task that runs the logic (all but `margin` and `step` in one band) |
| every band | 16 rows of `oscillator.bands_hz` | every task but `step` in one band |

Without the start-up, the pump delivers its settled current from its enable and the oscillator runs from its
enable. A noise section without `noise.filter_v2_hz` is read, so that files written before the filter's noise
still serve the logic bench, but the `jitter` task refuses it.

## Noise

Every noise source is synthesised in the time domain from its own fixed seed (`--seed N`, 1 by default). Bins of
Gaussian numbers are shaped by the density and turned into a sequence by an inverse FFT (FFTW). The tables are
interpolated straight in log-log and carried on beyond their ends with their end slopes.

| Source | Enters as |
|---|---|
| ring, converter | frequency noise of density f² · 2 · 10^(L/10), held over every quarter reference period |
| pump | a charge y · √(t_on · T) at the end of every detector cycle, with y sampled once a reference period from `noise.pump_a2_hz` and t_on the overlap of up and down, so that white noise has its gated variance S · t_on / 2 |
| reference | jitter of every reference edge, of density 2 · 10^(L/10) / (2π f_ref)² |
| filter | frequency noise of density Kv² · S_v, held over every quarter reference period, with S_v from `noise.filter_v2_hz` and Kv the band's slope over ±5 mV at vctrl when the noise starts |

The pump's table holds both sources on at once, so its on-time is the overlap of up and down (the detector's reset
in lock). The time in which one source conducts alone is not counted. The filter's noise with the pump open adds at
vctrl to the filter's response to the pump current, so it enters the loop exactly as noise at the oscillator's
control input. R1 and R3 give 4kT(R1 + R3) there below the filter's poles, 10.3 nV/√Hz at tt. The noise bench checks
its own `.noise` of a 10 kΩ resistor on 1 pF beside the filter against 4kTR/(1 + (2πfRC)²) and fails beyond 0.2 dB.

The output phase is sampled at four times the reference, and its spectrum is a Blackman-Harris periodogram with
mean and slope removed.

## Tasks

`ilona_model PARAMS --task NAME [--seed N] [--out FILE] [--band B] [--pump-scale S]` runs one task and prints its figures as
`name = value` lines. Lines that begin with `#` are notes. Every task prints `model_cycles_per_cpu_s`, its speed in reference
cycles per CPU second, which is 0 for `margin`. A failure exits non-zero with its reason on standard error.

Every task but `margin` starts the loop cold through the logic: reset, the registers written one a reference cycle,
and CTRL written last with enable and commit. The filter starts discharged and the oscillator silent. The `step`
task in one band is the exception described below.

| Task | Figures |
|---|---|
| `margin` | `phase_margin_deg`, the least over the whole control window in every band in use with the nominal pump, the same for the lowest-current and highest-current mismatch seeds as `phase_margin_low_seed_deg` and `phase_margin_high_seed_deg`, with `crossover_mhz`, `bandwidth_mhz` (closed loop, −3 dB) and `phase_margin_mid_deg` at mid-window in the band nearest 5.64 GHz, and `crossover_low_mhz`, `crossover_high_mhz` over the bands in use at mid-window |
| `lock` | `lock_time_us`, the worst cold start with band search over 32 targets from 4.975 to 6.4 GHz, a word in the top third of a band step and a word midway between two bands, with `lock_target_ghz` of the worst, `lock_targets`, `lock_phase_ps`, the largest distance of the phase at lock from its settled value, with `lock_phase_target_ghz`, and `lock_CASE_us`, `band_CASE` and settled `vctrl_CASE_v` of the cases low, high, top_third and midway |
| `spur` | `frac_spur_dbc`, the worst fractional spur over a fixed list of 131 words, with the worst pump seed at both signs, over records to 2.1 ms after lock, with `frac_spur_offset_mhz`, `frac_spur_ratio` and `frac_spur_record_us` (the start of its record after lock), `frac_spur_first_dbc` (the worst first record), `frac_spur_rechecked` and `frac_spur_words` |
| `jitter` | `jitter_int_ps` and `jitter_frac_ps`, 10 kHz to 100 MHz, with five sources, each source's share printed by itself as `jitter_MODE_SOURCE_ps` and `jitter_MODE_SOURCE_share_pct` |
| `spread` | `spread_error_pct`, the largest departure of the mean frequency of each window from the triangle over four words, three depths and three rates, with `spread_CASE_error_pct` and `spread_CASE_depth_ppm` at 5000 ppm and 31.5 kHz |
| `step` | the phase error of every reference cycle after a 20 ps step of the reference, from the model's own settled state, written as CSV, with `step_residual_ps`, `step_peak_ps` and `step_last_ps` |

The bands in use are those that reach some frequency of 4.975 to 6.4 GHz inside the control window of 0.25 to
0.45 V. The linear loop is G(s) = Ip Kv Z(s) e^(−sτ) / (N s), with Ip the mean of source and sink at vctrl, Kv the
slope of the band table over ±5 mV, N the band's frequency over the reference, Z the filter from pump current to
vctrl, and τ half a reference period plus the divider delay. The half period is kept as a margin of its own. The
event model's closed loop, measured in the unit tests with a small sinusoidal delay of the reference edges, matches
the linear loop without it within 0.2 dB from 1 to 15 MHz, because the pump delivers its charge at the edges, and
the half period takes 360 · f_c · T/2 degrees (about 5° at 6.6 MHz) from the margin.

The lock targets are 32 frequencies evenly spaced from 4.975 GHz (case low) to 6.4 GHz (case high), 80 % of the
step above the band nearest 5.7 GHz at vpre (top_third), and midway between the two bands below it (midway). Every
case is a cold start from an empty filter. The filter's three nodes are at 0 V at enable, which the task checks,
and the preset charges C1 and C2 from vpre through `filter.preset_ohm` each. Each case must raise lock within 40 µs
of enable without cal_fail, keep it, and settle with vctrl inside 0.25 to 0.45 V, taken as the mean over the fourth
microsecond after lock. A note gives every target's lock time, band, settled vctrl and phase at lock, the cycles
that the window flagged and the time from the last of them to lock.

The phase at lock is the mean detector error (divided edge less reference edge) over the 192 comparisons before
lock rises, against the same mean over 192 comparisons from 3 µs after lock. The modulator's phase at the detector
is second-order shaped, so a mean over n comparisons holds it to 2/n of an oscillator cycle (2.1 ps at 4.975 GHz
for n = 192). Every target must lie within 10 ps of its settled phase, and the task fails otherwise.

`--pump-scale S` multiplies every pump current table (nominal and seeds, source and sink) by S before the lock
task runs, with leakage and shared charge unchanged. S must be a positive number, and the other tasks refuse it.
The `model` bench runs the lock task again with S = 0.2 on the same 34 targets and prints its `lock_time_us` and
`lock_phase_ps` as `lock_time_weak_pump_us` and `lock_phase_weak_pump_ps`. A weaker pump settles the phase later,
and lock follows it. The unit test checks that the task's worst lock on the hand-written case comes later at 0.2.
A single target's lock also depends on the phase at which the loop closes: at the lowest target of that case the
loop closes with the divided edge 3.97 ns early, the weak pump's fourth cycle loses a divided edge in the detector's
reset and drops that error, and the full pump pulls it in the long way, so that target alone locks 0.22 µs earlier
at 0.2.

The spur words are 23 plus 1/2, 1/4, 3/4, 1/8, 1/16, 5/16, 15/32, 17/32, 1/64, 3/64, 1/3, 1/10 and 1/5, offsets of
2^−14, 2^−12, 3 · 2^−12 and 2^−10 above 0 and on both sides of 1/2, 22 plus 1 less those offsets, words whose
spur lies from 0.6 to 2.9 MHz, and 35 seeded random words with integer parts 20 to 24, 131 words in all. A word d
above p/q puts its lowest spur at q · d · f_ref, so 2^−14 from an integer gives 15.3 kHz and 2^−14 from 1/2 gives
30.5 kHz. The spurs of 0.6, 1.2, 1.8, 2.4 and 2.9 MHz come from words above and below each integer from 20 to 25
and above 23.5, and one word each lies above 23 + 1/3 (1.5 MHz) and 23 + 1/4 (2.5 MHz). These spurs lie inside
the loop bandwidth, where the loop passes them unattenuated, and between the records' bins. Every integer part is
needed, because the worst of them lies near 25 at tt, near 24 at ss and near 20 at ff.

Each word runs with the pump of `pump.worst_seed` and again with its source and sink swapped, and its output phase
is recorded in records of 2^19 samples (524 µs, bins of 1.9 kHz) from 3 µs after lock. The figure of a record is
its highest line relative to the carrier, outside 5 bins (9.5 kHz) of the carrier and of the reference harmonics,
so shaped modulator noise in one bin counts as a spur and the figure is an upper bound. Every run first makes one
record. The spur of a word near a rational moves over milliseconds, so the eight runs with the highest first record
run again with four records back to back, to 2.1 ms after lock, and the figure is the worst record of all. A margin
in dB would not bound the runs, because at ss every run lies within 4 dB of the worst, near the modulator's floor.

A tone between two bins reads up to 0.83 dB low in the Blackman-Harris periodogram. Every bin within 0.83 dB of
the highest is therefore read again from its larger neighbour: the ratio of the two gives the tone's offset from
the bin through the window's transform, and the bin is divided by the window's gain at that offset. The
correction needs no longer record and keeps the 1.9 kHz bins that the words near an integer need. In the unit
tests a tone on a bin and at a quarter, half and three quarters of a bin reads within 0.2 dB, and so does a tone of
−40 dBc at 15 kHz to 2.9 MHz on the spur task's records.

Jitter runs in integer mode at N = 25 and in fractional mode at N = 25.6 with the nominal pump, with the ring,
converter, pump, reference and filter as sources. Noise starts 3 µs after lock, and 524 µs are recorded 2 µs later.
Each source also runs alone. In fractional mode the modulator runs alone too, and every other source is given as its
excess over the modulator alone.

The spread cases are 24.05 (design review W2), 20 with FRAC 0 and 25 with FRAC of one LSB (design review R6), and
22.37, each at depths of 1000, 2500 and 5000 ppm and at 30, 31.5 and 33 kHz (half-periods of 4166, 3968 and 3788
divided cycles), 36 settings in all. The output is counted in windows of 512 reference cycles (2.05 µs) over the
last two triangle periods of a record that starts 2 µs after lock. The triangle runs from the word down to the word
less its depth, and only its phase is fitted. The error is the largest difference between a window's mean ratio
and the triangle's mean over the same window, as a share of the depth. `spread_CASE_depth_ppm` is the span of the
window means, which the windows make about 7 % smaller than the depth at the corners.

The windows were 64 reference cycles long before, and the error then had a floor near 80 ppm at every depth (7.2 to
10.5 % at 1000 ppm, 2.4 to 3.9 % at 2500 ppm). The floor is the measurement's. A window's mean ratio is the output
phase advanced over the window, so the modulator's phase at both window ends, which the loop passes at a fraction of
an output cycle, enters it divided by the window's length. It does not scale with the depth, and it falls as the
window grows. The logic's triangle is exact to the step's truncation at 2^−36 of the ratio. With windows of 512
cycles the same settings give 0.12 to 0.96 % (model at tt on `tests/cases/model_tt.json`).

The step case runs at N = 25 in integer mode with the nominal pump. With `--band B`, or with a file that holds one
band, the loop is closed at once in that band, as the loop bench's transistor settling run starts: bias, pump and
oscillator enabled, preset and hold low, and every filter node at the control voltage where the band table gives N
times the reference (the crossing nearest 0.35 V if there are two). It then runs 10 µs. Otherwise the loop locks
through the logic with band search and runs 10 µs after lock. The reference edges then move 20 ps later, and the
phase error (divided edge minus reference edge, positive when the divided edge is late) of each of the next 100
detector cycles is written to FILE (`model_step.csv` by default) with the header `cycle,phase_error_s`, cycle 0
being the first moved reference edge. `step_residual_ps` is the mean error of the 50 cycles before the step.

ngspice devices are silent in transient, so the noise tables come from `.noise` and the impulse sensitivity, and
every jitter figure of the model is an estimate, which the task's output states. The ASAP7 model cards set no
noise parameters, so the flicker noise is the device model's default and is not calibrated.

## Records

With `--out FILE` the lock, jitter and spread tasks also write a record of their runs as CSV, and the step task
writes its response there instead of `model_step.csv`. The margin and spur tasks refuse `--out`. The printed
figures are the same with and without a record. The `model` bench passes `--out` so that the records land in its
run folder beside `model_params.json`, where `make plots` reads them. Records are not committed.

Every record has one header line of column names. Lines that begin with `#` are notes, and a note of the form
`# name = value` holds a number that the plots read.

| Task | File in the run folder | Columns | Notes |
|---|---|---|---|
| `lock` | `model_lock.csv` | `time_s` from enable, `vctrl_v`, `frequency_hz`, `band`, `preset`, `lock` | `lock_us`, `target_hz` |
| `jitter` | `model_phase_noise.csv` | `offset_hz`, `width_hz`, `total_dbc_hz`, then `SOURCE_dbc_hz` for ring, converter, pump, reference and filter | `carrier_hz` |
| `spread` | `model_spectrum.csv` | `offset_hz`, `unspread_dbc`, `spread_dbc` | `carrier_hz`, `resolution_hz`, `part_hz` |

The lock record is the cold start of the case with the longest lock time (the first of them on a tie), sampled at
every fourth reference edge from enable to 4 µs after lock. `frequency_hz` is the band table at vctrl in the band
that the oscillator is given, and 0 until the oscillator has started.

The phase-noise record holds the integer-mode runs at N = 25 that give `jitter_int_ps` and its shares, all sources
together and each alone. Each row is one of 20 log-spaced bands a decade from 10 kHz to 100 MHz, and a band that
holds no bin is left out. Its level is L(f) = 10 log(2π² S), with S the mean one-sided density of its bins in
cycles²/Hz, and `width_hz` is its bins times the resolution. The bands hold exactly the bins that the jitter
integrates, so the rms jitter √(Σ 2 · 10^(L/10) · width) / (2π f_c) of each column gives back its printed figure,
which `make plots` checks to 0.1 %.

The spectrum record comes from two more runs at N = 20 (5.0 GHz) without device noise, one without spread and one
with the task's 5000 ppm and half-period of 3968 cycles. Each records 2^17 samples of the output phase φ at four
times the reference (131 µs) from 2 µs after lock. The spectrum is the Blackman-Harris periodogram of
exp(j2π(φ − f_c t)), with f_c the word times the reference, scaled so that a line on a bin reads its power against
the whole signal. Its bins of 7.6 kHz resolve the triangle's lines, which lie 31.5 kHz apart. The record spans a
little over four triangle periods because the window weighs the middle of the record, and over one period the
spread plateau tilts by about 3 dB. Each row holds the highest bin of one of 500 parts of 100 kHz (at 5 GHz and
5000 ppm) from 1.5 depths below the carrier to half a depth above it, with one part centred on the carrier.

## Agreement with the transistors

The loop bench compares the `step` task with its transistor settling run through `benches/agreement.py`. That
module writes a file of one band from short block runs at the corner (the nominal pump against vcp with its leakage
and shared charge, the detector's reset, the filter and its preset) and from the band's table in the settling run,
the quadratic through the three ring runs of the band tabled at 15 points from 0 V to vdd, so that the model and
the settling run see the same oscillator. The divider delay is a stated 20 ps, because a constant delay only moves
the oscillator's settled phase against tc and adds 0.05° of loop phase at the crossover.

Each response is taken from its own residual, and model_error_pct is the largest difference of the two over the
100 cycles after the step, as a share of the 20 ps step. The settling run's record is placed by its reference edge
times against the scheduled first moved edge, so a record that begins one cycle early or late is refused rather
than compared. In the unit tests, a halved pump current in the tt case gives 30 % against the unhalved model.

## Block runs

The `model` bench makes the block runs, writes the parameter file and runs the five tasks. It sweeps the nominal
pump first on the 10 mV grid that the model reads, from a netlist of its own. The pump's 100 mismatch seeds are then
ranked on their window sweeps (vcp over 0.25 to 0.45 V in 10 mV steps, with up, down and idle each from a deck of
its own that starts from the nominal window sweep's node voltages in that state), four seeds at a time, and the pump's enable runs go beside them; both run in a second thread while the
detector, share, divider, window, preset, start and band runs, which need neither, go on in the first. Only the
worst, lowest-current and highest-current seeds are swept again on the full grid, each state from the nominal full
sweep's node voltages. Every ngspice run has one thread.
The pump's enable run stops at 0.5 µs and runs again to 1 µs only when the pump has not settled by then. Each band
run steps the control voltage over the grid, and each step lasts the settling time and seven cycles at a lower
bound of the band's frequency at that point, taken as 0.97 of the band below. The bench prints the CPU seconds of
every group of block runs, of the noise runs and of every task.

With the 128-unit pump the ranking dominated while each seed's window sweep took about 7.5 CPU seconds, most of
it in gmin stepping at the three switch states (failure note pump-window-state-restarts). Started from the nominal
node voltages, the ranking took 203.5 CPU seconds in all at tt, against 1040.8 in a like run of revision d0b730b,
and the bench 802.4 against 1638.6 (`signoff sim` on two cores beside other runs, revision 52fd0d7 with the model
of 1609e7a). Its figures were the same except pump_worst_mismatch_pct (5.34461 to 5.34446 %),
pump_current_spread_pct (22.2689 to 22.2692 %) and frac_spur_dbc (−44.7877 to −44.7873 dBc), which the seeds'
curves move within the solver's tolerance. At ss and ff the same revisions took 902.8 and 808.2 CPU seconds on
one core each beside other runs, against 1815.0 and 1722.5 s printed by the clean-clone CI run of 69dc2db, with
every row as in that run to its printed digit; pump_worst_mismatch_pct, pump_current_spread_pct and frac_spur_dbc
moved by at most 0.0005 in their own units. The earlier run below is kept for its breakdown. `signoff sim signoff/ilona.toml model --corner tt` on the schematic,
alone on the machine, took 9.5 minutes of wall time and 1754.7 CPU seconds, of which 1142.9 in the mismatch runs,
235.5 in the band runs, 123.9 in the pump's full sweeps, share and enable, 86.0 in the noise runs and 89.2 in the
tasks (working tree of revision 1f9b225 with these threads). Its figures and parameter file equal those of the
same bench with one thread, which took 1213 CPU seconds, 742 of them in the ranking, and about 20 minutes. The CPU
seconds of a seed grow by about half when four run at once beside the other runs; the cause was not looked into.
The table below is from the 96-unit pump and 20 seeds.

Most of a block run's CPU time is fixed cost per ngspice run (about 5 s for a pump sweep whatever its grid), so the
ranking on the coarse grid saved little. The table holds the CPU seconds of the model bench on the schematic
(`signoff sim signoff/ilona.toml model --corner C`) at tt and ss on revision 97bf2f1, whose spur task held 78
words, and at ff on revision 871fd38, which holds 131. The spur task of 871fd38 took 98.9 s at tt and 99.5 s at ss
when run by hand on the parameter files of those runs, so the whole bench of 871fd38 takes about 666 s at tt and
624 s at ss. The 53 words with spurs from 0.6 to 2.9 MHz cost about 40 s a corner, and the second lock run with
the weak pump 0.2 s. The goal of 300 s a corner is not met.

| Part | tt | ss | ff |
|---|---|---|---|
| pump mismatch, 20 seeds ranked and 4 full sweeps | 205 | 126 | 147 |
| pump share and enable | 74 | 93 | 77 |
| oscillator, 16 bands and start | 185 | 197 | 227 |
| detector | 9 | 11 | 14 |
| divider | 16 | 18 | 16 |
| preset | 0 | 0 | 0 |
| all block runs | 489 | 445 | 481 |
| noise runs | 71 | 72 | 94 |
| task lock, nominal pump and pump at 0.2 | 0 | 0 | 0 |
| task spur | 52 | 55 | 96 |
| task jitter | 5 | 5 | 6 |
| task spread | 2 | 2 | 2 |
| all tasks | 59 | 63 | 106 |
| whole bench | 619 | 580 | 680 |

## Figures

The clean-clone CI run of revision 2cbfcdc, with the window measured on transistors by the bench's own window run
(up_s 69.7, 94.8 and 54.9 ps and down_s 96.3, 123.6 and 76.5 ps at tt, ss and ff), gave these figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst fractional spur | −47.2 dBc at 1.20 MHz | −47.6 dBc at 1.20 MHz | −43.6 dBc at 1.80 MHz |
| Cold start to lock, worst of 34 targets | 5.868 µs at 6.124 GHz | 5.868 µs at 5.343 GHz | 5.868 µs at 5.756 GHz |
| the same with the pump at 0.2 | 6.600 µs | 6.260 µs | 6.584 µs |
| Phase at lock, farthest of 34 targets from its settled value | 1.93 ps | 1.89 ps | 2.35 ps |
| the same with the pump at 0.2 | 5.58 ps | 2.02 ps | 6.44 ps |
| Spread profile, worst of 36 settings (CI run of dc6d0d7) | 0.98 % | 0.94 % | 1.18 % |
| Phase margin | 67.2° | 66.7° | 57.2° |
| Integer-mode jitter (estimate) | 2.09 ps | 2.24 ps | 1.88 ps |
| Fractional-mode jitter (estimate) | 3.81 ps | 3.54 ps | 3.79 ps |
| Whole bench, CPU seconds | 638 | 581 | 584 |

The table below is from the runs of 97bf2f1 and 871fd38 made
while the window's block run was not yet in the bench. The figures of the model's tasks from the same runs, with the spur figures at tt and ss from the spur task of
871fd38 run by hand. The phase window's block run is not yet in the `model` bench, so every run wrote
`window.up_s` = 0.05 ns and `window.down_s` = 0.10 ns, an estimate, into its parameter file through a change that
was not committed. With both offsets anywhere from 0 to 0.3 ns the lock task on the same files gives 5.83 to
5.89 µs and a phase at lock within 2.4 ps, and 6.24 to 7.39 µs and 6.9 ps with the pump at 0.2.

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase margin | 67.2° | 66.7° | 57.2° |
| Worst fractional spur | −47.2 dBc at 1.20 MHz | −47.7 dBc at 1.20 MHz | −42.8 dBc at 1.80 MHz |
| its word and record start after lock | N = 25.004800, 1576 µs | N = 24.004800, 1576 µs | N = 19.992800, 3 µs |
| Integer-mode jitter (estimate) | 2.09 ps | 2.24 ps | 1.87 ps |
| shares of ring, converter, pump, reference, filter (%) | 18.3, 60.4, 0.5, 0.4, 20.3 | 22.4, 56.0, 0.6, 0.7, 20.3 | 14.4, 64.8, 0.5, 0.3, 20.0 |
| Fractional-mode jitter (estimate) | 3.79 ps | 3.54 ps | 3.81 ps |
| Filter noise at vctrl, 1 MHz | 10.1 nV/√Hz | 12.4 nV/√Hz | 8.0 nV/√Hz |
| Cold start to lock, worst of 34 targets | 5.868 µs at 6.124 GHz | 5.836 µs at 5.665 GHz | 5.868 µs at 5.756 GHz |
| the same with the pump at 0.2 | 6.628 µs at 6.354 GHz | 6.252 µs at 5.665 GHz | 6.672 µs at 6.262 GHz |
| Phase at lock, farthest of 34 targets from its settled value | 1.93 ps | 1.77 ps | 1.54 ps |
| the same with the pump at 0.2 | 6.75 ps | 2.30 ps | 4.44 ps |
| Spread profile, worst of 36 settings | 1.02 % | 1.02 % | 1.21 % (N = 20, 1000 ppm, 30.0 kHz) |

At most targets lock rises 2.05 µs (512 tc cycles) after the last cycle that the window flagged, and at the others
on the count rule. The worst target locks on the count rule at tt and ff, 2.07 and 2.23 µs after its last flagged
cycle, and on the run of clean cycles at ss. Before the
spur words from 0.6 to 2.9 MHz and the corrected reading, the same tt file gave −47.9 dBc at 61 kHz (N = 22.999756,
revision 09e1f0f by hand).

## Build and reuse

`make model` builds `build/model/ilona_model`, and `make test-model` runs the unit tests on the hand-written case
`tests/cases/model_synthetic.json`. The tests of the lock task run the program `ilona_model` beside the test
program and fail when it is missing, so `make model` must come first. The build needs Eigen 3, FFTW 3 and nlohmann-json (the Debian packages
libeigen3-dev, libfftw3-dev and nlohmann-json3-dev) and Verilator, which builds ilona_ctrl with `--x-initial-edge`
so that flops whose asynchronous reset starts low are reset at time zero.

The analog blocks form the library `build/model/libilona_analog.a` with the headers in `model/`. A bench includes
`loop.hpp`, calls `Loop::advance` with the logic's outputs, and clocks its own logic with the returned edge of
ref_clk or tc. On a divided rise, `ClockEdge::outside` must be driven onto the logic's `outside` input before the
rising edge of tc is evaluated. `controller.hpp` wraps the Verilated ilona_ctrl for that purpose, with its register port driven
after a falling reference edge.
