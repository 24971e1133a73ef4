# Loop model

The loop model is an event-driven simulator of the whole PLL around the Verilated controller `ilona_ctrl`. Its
events are reference edges, oscillator edges found from the integrated phase, divided edges after the measured
divider delay, and the detector's up and down pulses. Between events the filter is a linear system, which is
integrated exactly with its matrix exponential. The oscillator is silent while its enable is low and for its
measured start time after, and the pump delivers its measured enable transient. Every parameter comes from block
runs at one corner, written to one parameter file by the `model` bench.

## Parameter file

The parameter file is JSON. Every figure is in SI units. Tables against vctrl share the grid of their section.
The model refuses a file with a missing key, a non-monotonic grid, or a table whose length does not match its grid.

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
| `oscillator.bands_hz` | 16 rows, the output frequency of each band over the grid, with the loop's loads |
| `oscillator.start_s` | time from the oscillator's enable to its first full-swing edge |
| `divider.delay_s` | from the divider's input edge that ends a cycle to the rising edge of tc |
| `noise.offset_hz` | offset grid of the noise tables |
| `noise.ring_dbc_hz` | free-running phase noise of the ring's own devices, from the impulse sensitivity and `.noise` |
| `noise.converter_dbc_hz` | free-running phase noise from the converter, its `.noise` at vbn and vbp times the ring's gain from each line |
| `noise.pump_a2_hz` | pump and bias output current noise at vpre, one-sided |
| `noise.reference_dbc_hz` | the reference receiver, detector and divider, referred to the reference |

## Tasks

`ilona_model PARAMS --task NAME [--seed N]` runs one task and prints its figures as `name = value` lines. Every
task prints `model_cycles_per_cpu_s`, its speed in reference cycles per CPU second. A failure exits non-zero.

| Task | Figures |
|---|---|
| `margin` | `phase_margin_deg`, the least over the whole control window in every band in use and for the nominal, low and high pump seeds, with `crossover_mhz` at tt mid-window |
| `lock` | `lock_time_us`, the worst cold start with band search of 4.975 GHz, 6.4 GHz, a word in the top third of a band step and a word midway between two bands, and each case's settled vctrl |
| `spur` | `frac_spur_dbc`, the worst fractional spur over a fixed list of at least 64 words, with the worst pump seed |
| `jitter` | `jitter_int_ps` and `jitter_frac_ps`, 10 kHz to 100 MHz, each source's share printed by itself |
| `spread` | `spread_error_pct`, the largest departure of the mean frequency of each window from the triangle |
| `step` | the phase error of every reference cycle after a 20 ps step of the reference, from the model's own settled state, written as CSV |

ngspice devices are silent in transient, so the noise tables come from `.noise` and the impulse sensitivity, and
every jitter figure of the model is an estimate. The ASAP7 model cards set no noise parameters, so the flicker
noise is the device model's default and is not calibrated.
