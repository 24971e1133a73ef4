# ilona-spread

ilona-spread is a spread-spectrum clock generator for the transmitter of a serial link. It is a fractional-N
charge-pump PLL on the ASAP7 FinFET models at 0.70 V ± 5 % from −40 to 100 °C, and it turns a 250 MHz reference
into a 4.975 to 6.4 GHz clock with a programmable down-spread. A tri-state detector drives a replica-biased pump
into a third-order passive filter. A voltage-to-current converter lightly starves a three-stage ring whose 15
graded capacitor segments a stage set one of 16 bands. A pulse-swallow divider with a 4/5 TSPC prescaler counts
exactly N = 4A + B edges, B = 0 included, because modulus control is one flop on the prescaler output that is set
at the start of a cycle and cleared by the B counter alone. The controller logic (`ilona_ctrl`) holds the register
block, start-up, band search by frequency count, lock detection, the MASH 1-1-1 modulator and the triangular spread.
Every analog block is a hand-written SPICE subcircuit in `cells/`, and the logic is SystemVerilog in `rtl/`.

```
 ref ─50Ω─► pfd ─up/dn─► cp ─► lpf ─vctrl─► v2i ─vbn/vbp─► ring ─► outbuf ─┬─► clk_out (FO4 load)
             ▲  ▲ hold          ▲ preset                    ▲ seg[14:0]     │
             │ tc               │            bias ─► ibias, vpre            ▼ clk_pre
          acounter ◄─ prescaler 4/5 ◄─────────────────────────────────────┘
           ▲   │ load       ▲ mc
   a[2:0] ─┘   └─► bcounter ─► mcretime
   b[1:0] ──────────┘
   ilona_ctrl: registers and start-up on the reference; search, lock, MASH 1-1-1 and spread on tc
```

The loop model in `model/` is an event-driven C++ simulator of the whole PLL around the Verilated `ilona_ctrl`. It
takes its parameters from block runs at the same corner and gives the rows that a transistor run can't reach in CI:
cold start with band search, fractional spur, jitter, spread and phase margin.

## Results

Every row of the specification was run in the clean-clone CI run of revision 3a2f745 on 2026-12-23 (`.ci/run`,
which runs `signoff run signoff/ilona.toml`), and the tables give its figures unless they name another run. Figures
that no row reads come from the logs of that run's benches or from the `signoff sim` runs named beside them.
Transistor figures are from the schematic (netlists with
estimated wire loads; nothing is drawn). Model figures are from the C++ model on parameters from schematic block
runs at the same corner. ngspice devices are silent in transient, so every jitter figure is an estimate from the
ring's impulse sensitivity and `.noise` of ring, converter, pump and reference path, and the flicker noise is
BSIM-CMG's default, because the ASAP7 cards set no noise parameters.

### Transistor benches

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.25 V | at most 4.97 GHz | 3.121 | 2.100 | 4.555 | ring |
| Highest frequency, band 15 at 0.45 V | at least 6.4 GHz | 8.319 | 6.879 | 9.682 | ring |
| Least band overlap, share of the step | at least 30 % | 263 | 184 | 372 | ring |
| Largest band step | plan 7 % at ss | 5.95 % | 7.33 % | 4.53 % | ring |
| Tuning over the window, least to greatest band | plan at least 12 % | 18.9 to 21.6 % | 18.1 to 21.2 % | 19.4 to 21.4 % | ring |
| Prescaler miscounts at band 15, 0.45 V | 0 | 0 | 0 | 0 | ring |
| Whole divider on band 15 at the pump's upper limit, N stepped over 16 to 29: miscounts | 0 | 0 | 0 | 0 | ring |
| vctrl of that run, where the up current falls to 1 % of its value at vpre | reported | 0.6988 V | 0.6627 V | 0.7341 V | ring |
| Ring frequency in that run, divided cycles judged | reported | 8.991 GHz, 17 | 7.294 GHz, 17 | 10.729 GHz, 18 | ring |
| Divider miscounts, N stepped over 16 to 29 at 7.0 GHz | 0 | 0 | 0 | 0 | divider |
| Systematic pump mismatch over 0.25 to 0.45 V | at most 3 % | 0.088 % | 1.346 % | 0.028 % | pump |
| Detector reset pulse | plan 30 to 60 ps | 42.1 ps | 54.0 ps | 33.1 ps | pump |
| Systematic pump mismatch at the crossings: ss at −40 °C, ss with passives × 0.8 | at most 3 % | | 0.062 %, 5.141 % (missed) | | pump |
| Systematic pump mismatch at the crossings: ff at 100 °C and 0.665 V, ff with passives × 1.2 | at most 3 % | | | 1.425 %, 0.023 % | pump |
| vctrl held at vpre, detector held, divided clock 5 % fast | at most 5 mV | 0.0018 mV | 0.1236 mV | 0.0008 mV | hold |
| Random pump mismatch, worst of 20 seeds | at most 8 % | 4.91 % | | | pump_mismatch |
| Pump current at vpre, largest departure over 20 seeds | at most 30 % | 15.2 % | | | pump_mismatch |

The ring, pump and pump_mismatch figures were first measured on revision 0cb1fae, which brought in the pump of
96-unit groups and the bias of 24-unit groups, and the CI run of 3a2f745 gave the same figures. The crossing and
hold rows are from that CI run. The pump's upper limit lies 1.2, 2.3 and 0.9 mV below the supply at tt, ss and ff.
Seed 6 gives the worst random mismatch (at 0.32 V), seed 18 the lowest current (34.06 µA) and seed 2 the highest
(45.88 µA), against 39.81 µA nominal. The systematic mismatch at ss, 1.35 %, lies at the top of the window (0.45 V),
against 0.21 % for the earlier pump of 24 units. With the passives 20 % low at ss the pump current rises to 62.8 µA
and the mismatch to 5.14 % at 0.45 V, where the replica amplifier's n-input pair has too little headroom to hold
vrep to vcp (design review X1). This crossing row stands open in `signoff/pending` until the amplifier is redesigned.
The hold bench releases the detector's hold after 60 ns with the preset still on: vctrl then falls by 10.6 to 11.9
mV in 40 ns, so the held figures rest on the hold and not on an idle pump.

### Closed loop on transistors

The loop bench takes the two-run form of the specification, because the whole deck costs about 8 to 10 CPU seconds
per simulated nanosecond and a transistor settling run of 1.6 µs would take over three hours a corner. Its rows are
from the CI run of 3a2f745, and the figures that no row reads from the bench's logs in the `signoff run --release`
run of the same revision, which repeated every row's figure. The circuits are those of revision 0cb1fae (the pump of
96-unit groups).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked (settled, every count right, every judged charge right) | 1 | 1 | 1 | 1 |
| Settling run: static phase offset, divided edge early | reported | −2.22 ps | −6.70 ps | −3.51 ps |
| Settling run: vctrl ripple at 250 MHz | reported | 4.1 µV | 48.3 µV | 6.4 µV |
| Reference spur, ripple and fitted gain | at most −35 dBc | −86.4 | −65.6 | −82.3 |
| Model against the settling run on a 20 ps step | at most 20 % | 1.19 % | 1.54 % | 3.86 % |
| Transistor run at N = 25.6: cycles that counted the modulator's word | every cycle | 11 of 11 | 10 of 10 | 11 of 11 |
| Transistor run: cycles judged on charge, failed | 0 failed | 8, 0 | 9, 0 | 8, 0 |
| Transistor run: worst charge against pump current times error | within 10 % and 15 ps of current | 1.03 | 0.81 | 1.05 |
| Transistor run: frequency error at its start | reported | −0.15 % | −0.23 % | −0.10 % |
| Transistors' supply power at 6.4 GHz | reported | 1.94 mW | 1.24 mW | 3.08 mW |
| Synthesised logic's power at 6.4 GHz, typical library | reported | 0.307 mW | 0.307 mW | 0.307 mW |
| Power, transistors plus logic | at most 12 mW at tt | 2.25 mW | 1.54 mW | 3.39 mW |
| Logic pins annotated from the replay, of 13,557 | reported | 100 % | 100 % | 100 % |
| FinFET instances, CPU seconds per simulated ns | reported | 1,029, 10.0 | 1,029, 8.8 | 1,029, 10.7 |
| CPU seconds: ring runs, settling run, transistor run, logic's power | reported | 203, 906, 538, 47 | 170, 866, 445, 48 | 315, 948, 576, 82 |
| Whole bench: CPU minutes, wall minutes | reported | 31.1, 23.1 | 28.4, 22.3 | 34.9, 25.4 |

The worst charge ratio of 0.81 at ss is a cycle of 30 ps error, where the fixed 15 ps allowance of the tolerance
dominates. The logic's share comes from the synthesised netlist (not placed) with the typical library and the
model's tt parameters, so it is the same at every corner. The CPU seconds of the release run are 10 to 24 % above
those of the runs of revision 0cb1fae (171, 731 and 440 s at tt, 8.2 s per ns) with the same decks and steps,
because the settling run and the transistor run now run side by side with the other benches on a loaded machine
(about ten processes on eight cores). In the CI run the bench took 27.7, 25.4 and 31.1 CPU minutes.

### Model

The rows are from the CI run of 3a2f745, and the `signoff run --release` run of the same revision printed the same
figures. The crossover, bandwidth, seed and jitter-share figures are from `signoff sim signoff/ilona.toml model
--corner C` on revision 0cb1fae, whose rows the later runs repeated to the last digit given.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Phase margin, least over the window and the bands in use | at least 50° | 67.2° | 66.8° | 57.2° |
| Crossover, closed-loop bandwidth at mid-window | plan 5 MHz at tt | 5.02, 7.23 MHz | 5.96, 9.25 MHz | 4.30, 6.19 MHz |
| Phase margin with the lowest-current and highest-current seed | reported | 66.1°, 67.9° | 67.8°, 65.6° | 54.1°, 59.9° |
| Worst fractional spur, 64 words, worst pump seed | at most −30 dBc | −45.1 | −48.3 | −42.7 |
| Integer-mode jitter, 10 kHz to 100 MHz (estimate) | at most 5 ps | 1.85 ps | 1.99 ps | 1.66 ps |
| of which ring, converter, pump, reference | reported | 0.88, 1.60, 0.21, 0.13 | 1.05, 1.65, 0.25, 0.18 | 0.70, 1.49, 0.19, 0.10 |
| Fractional-mode jitter (estimate, stretch) | at most 20 ps | 3.70 ps | 3.39 ps | 3.73 ps |
| Cold start to lock with band search, worst case | at most 10 µs | 4.584 µs | 4.588 µs | 4.588 µs |
| Spread profile against its triangle (stretch) | at most 5 % | 1.94 % | 1.56 % | 2.02 % |

The phase margin of the lowest-current seed shows what the random pump current does to the loop: with the pump
and bias of unit groups it is 54.1° at ff, where the pump of 24 units and its bias gave 5.9°. The lock time is set by the controller's own sequence (three
windows of preset settling, five search decisions of two windows, four lock windows), so it is the same at every
corner.

### Loop dynamics before and after

The landed filter (5.5 kΩ, 30 pF, 1 pF, 4 kΩ, 0.2 pF) was sized for 3.6 GHz/V, while the landed converter gave 0.3 to
8.9 GHz/V over the window. Its linear loop crossed over at 6 to 10 MHz mid-window with a closed-loop bandwidth of 10
to 18 MHz, and its least margin was 54.0°, 50.3° and 28.4° at tt, ss and ff. The converter now has a degenerated
control device (3.2 to 7.0 GHz/V over every band in use) and quieter diodes, and the filter is R1 3.2 kΩ, C1 50 pF,
C2 0.85 pF, R3 3.2 kΩ, C3 0.17 pF. The model gives 5.10 MHz at tt mid-window with 67.3° at least, and 58.0° at ff.
The loop filter's reference page (Loop filter) has the tables at each window end.

### Logic

| Figure | Limit | Value |
|---|---|---|
| Logic bench cases around the model | at least 7 | 16 |
| Cases failed | 0 | 0 |
| Outputs unknown after reset in Icarus, tc held still | 0 | 0 |
| Cell area of ilona_ctrl, Yosys on ASAP7 RVT cells at tt (not placed) | reported | 540 µm² |

The logic bench closes the loop around the model with the tt parameter file in `tests/cases/model_tt.json`, which
`make model-case` writes from a model bench run at tt.

### Layout flow of the logic

From the CI run of 3a2f745, which repeated the first run of the flow bench on revision af7e10e: the stock OpenROAD flow of the asap7 platform, timed
on the routed database with its extracted parasitics at the kit's slow and fast libraries with a 5 % derate. The
constraints and the counters' timing behind them are in the flow's reference page (Layout flow of the controller
logic).

| Figure | Limit | Value |
|---|---|---|
| Worst setup slack, slow and fast | at least 0 | 0.0594 ns (slow) |
| Worst hold slack, slow and fast | at least 0 | 0.0210 ns (fast) |
| Detailed-route violations | 0 | 0 |
| Cells (taps and fill left out), core area, utilisation | reported | 5140, 1243.4 µm², 54.9 % |

### CPU time

CPU minutes a corner against the plan, from the clean-clone CI run of revision 3a2f745 on eight cores. The loop,
model and flow benches print their own CPU time. For the deck benches ngspice prints none, so their figure is the
wall time of each run from its run folder's file times, an upper bound on its CPU time, because the machine ran
about ten processes on its eight cores for most of the run.

| Bench | Plan | tt | ss | ff | Time-out |
|---|---|---|---|---|---|
| ring, single and doubled wire loads (wall) | 8 | 10.7, 11.7 | 11.7, 10.1 | 12.2, 10.1 | 60 |
| prescaler, single and doubled wire loads (wall) | 10 | 3.3, 3.1 | 3.2, 3.1 | 3.1, 3.0 | 20 |
| divider, single and doubled wire loads (wall) | 10 | 3.9, 4.3 | 3.8, 3.8 | 4.4, 4.2 | 24 |
| pump, each point (wall) | 1 | 0.6 | 1.5, 0.5, 0.5 | 0.6, 0.8, 0.6 | 8 |
| hold (wall) | | 4.0 | 4.3 | 4.3 | 20 |
| pump_mismatch (wall) | 3 | 2.0 | | | 10 |
| model | 10 | 8.3 | 8.1 | 8.3 | 40 |
| loop | 25 | 27.7 | 25.4 | 31.1 | 160 |
| logic | 2 | under 0.1 | | | 5 |
| flow, one run on two cores | 6 | 17.6 | | | 75 |

Every time-out is at least four times the bench's time at its slowest corner. The whole CI run took 57 min 16 s of
wall time and 4.93 CPU hours (17,739 s of user and system time), of which the sign-off's benches took 31.5 minutes
and its five planted faults 24.0 minutes of wall time. That is over the three CPU hours within which a whole run is
to stay, so that it can finish on a two-core machine. The loop bench at every corner (84 CPU minutes), the ring's
doubled-wire point and the model bench rerun by the filter_c1_decade fault carry most of it.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. `signoff run signoff/ilona.toml`
runs every bench at the corners of the locked limits and prints one verdict on its last line. Only SIGNOFF PASS
is signed off. While rows of the specification are still open the run ends SIGNOFF OPEN, and every open row, part
and planted fault is listed with its reason in `signoff/pending`, which `make check` prints after the run. The
locked limits `signoff/ilona.limits.toml` are a copy of the specification's and are never edited.

Five planted faults, each a patch in `tests/faults/` that signoff applies to a copy, check that the rows catch a
designer's slip: the replica of the pump's down sink degenerated with the wrong resistor (pump_match), the filter's C1 a decade low
(phase_margin, a model row), the spread taken from the committed integer (logic_bench), the B counter's dec1
gate on c1 instead of c0b, which makes every word with B = 3 count 5A (divider_count), and the divider word's max
output delay in the flow's SDC written as the time by which the counters need the word (flow_setup).

`signoff run signoff/ilona.toml --release` was run once, on a clean clone of revision 3a2f745 on 2026-12-23 (57
min 10 s on eight cores). It ended SIGNOFF FAIL: 28 of the 29 spec items passed and all five planted faults were
caught, and the one failure is pump_match_fast_passives (5.14 % against at most 3 %), which the release bars do not
allow while it stands open without three recorded attempts. The lock item was not applicable in that clone, which
had no copy of the locked limits beside it to compare.

## Set-up

The build needs ngspice 45 with its XSPICE d_cosim model and `vlnggen`, Verilator 5, Icarus Verilog, Yosys with
read_slang, OpenSTA (`sta`), Python 3 with NumPy, GNU make and a C++17 compiler, Eigen, FFTW and nlohmann-json
(Debian packages libeigen3-dev, libfftw3-dev and nlohmann-json3-dev), the ASAP7 kit under `$PDK_ROOT`, and
OpenROAD-flow-scripts under `$FLOW_HOME` with its asap7 platform, OpenROAD and KLayout (for the flow bench and the
Liberty files).

```
make             # logic tests, d_cosim libraries, synthesis of ilona_ctrl, the model and the logic bench
make check       # the build, lint, unit tests, signoff run signoff/ilona.toml, then the open items
make crossings   # ring, divider and pump benches at the four crossings, outside CI (the Crossings page)
make wire2       # ring, prescaler, divider, loop and model with doubled wire loads, outside CI (the Doubled wire loads page)
make model-case  # the tt parameter file of the logic bench, from a model bench run at tt
make plots       # the datasheet plots in doc/plots from build/signoff/ilona, or RING_RUN, LOOP_RUN and MODEL_RUN
make flow        # the OpenROAD flow of ilona_ctrl into build/flow, as the flow bench runs it
```

`.ci/run` installs what it needs and runs `make check`.

## Loop bench

The bench runs these steps in its run folder. The ngspice decks of steps 1 to 4 include the corner's header and
netlist.

1. Ring runs of the oscillator with its buffer, the prescaler and the real counters (the same loads as the
   transistor run) find the band that the controller's search would pick for 6.25 GHz and for 6.4 GHz, and fit
   f(vctrl) at 0.25 V, vpre and 0.45 V in each band.
2. The settling run holds the transistor detector, pump, filter and bias, with an XSPICE controlled oscillator at
   the divided rate that follows the fitted curve divided by N = 25. It starts with the reference 20 ps late, runs
   300 reference cycles, and then steps the reference 20 ps later for 100 more cycles. The reference spur comes
   from the 250 MHz component of vctrl before the step and the fitted gain.
3. The model runs the same step from its own settled state, with parameters from short pump, detector and filter
   runs at the corner and the same fitted band, and `model_error_pct` is the largest difference of the two
   responses over the 100 cycles, each taken from its own residual, as a share of the step.
4. The transistor run is the whole loop on transistors at N = 25.6 with the MASH modulator in ngspice through
   d_cosim (Verilator). It starts from an operating point with bias and pump enabled and the detector held, and
   the hold is released 0.5 ns before the first judged reference edge. Every divider cycle must count 4A + B of the
   word loaded at its start, and every cycle with more than 20 ps of phase error must pump a charge of its sign
   within 10 % of the pump current times the error, plus 15 ps of that current for the detector's reset pulse and
   the switches' charge. The pump current comes from a DC run of the pump at the corner. `power_transistors_mw` is
   the supply power of `ilona_top` over the judged cycles.
5. The logic's power. The logic bench writes a stimulus (`logic_bench PARAMS --stimulus FILE`): every change of the
   controller's inputs, with its outputs after the change, in a run around the model on the tt parameter file at
   N = 25.6 (NINT 25, FRAC 0.6) with the spread at its full depth of 5000 ppm and a rate of 4000, from reset through
   lock and 2 µs more to the end of one triangle period of 32 µs. The synthesised netlist replays it in Icarus on
   the platform's cell models (`benches/logic/activity_tb.v`), compares its outputs with the RTL's before every new
   time, and dumps its nets and every cell's pins over the 32 µs. OpenSTA (`benches/logic_power.tcl`) reads the
   typical Liberty files of `build/lib`, the netlist, both clocks at 250 MHz (tc is 6.4 GHz divided by 25.6) and the
   dump, and `report_power` gives `power_logic_mw`. `power_mw` is the sum of the two shares, and
   `logic_annotated_pct` is the share of the netlist's pins that the dump annotates.

`locked` is 1 only when the settling run has settled, every cycle counted its word, no cycle lost its divided edge,
and every judged cycle passed on sign and charge.

The logic's share uses the typical library and the tt parameter file at every corner. The netlist is not placed, so
it has no clock tree and no wire capacitance, and the replay has no gate delays, so glitches are not counted. The
bench fails when the replay's outputs differ from the RTL's, when OpenSTA warns that the dump's clocks are off their
constraints, or when a report or figure is missing. The dump (about 300 MB) is deleted once OpenSTA has read it.

Step 5 runs beside the ring runs of the settle band. The settling run with the model comparison, and the fractional
branch (its band search and fit, the pump's DC run beside the probe run, then the transistor run) then run as two
processes, and the two ring runs of a fit at 0.25 and 0.45 V run side by side. Every ngspice run has one thread, so
the bench uses at most three cores and mostly two. CPU seconds are counted for each child process from its own
`wait4`, and `cpu_total_s` is the CPU time of the whole bench.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one analog block a file, and `ilona_top.spice`, which wires them |
| `rtl/` | the controller logic, one module a file |
| `flow/` | the OpenROAD flow's configuration, constraints and scripts for ilona_ctrl |
| `model/` | the C++ loop model and its analog library |
| `benches/` | the ngspice decks, the command benches (loop, model, pump_mismatch, logic, flow) and their measurement modules, and in `dev/` decks run outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement code, the model and the logic, `cases/` and the planted faults in `faults/` |
| `doc/` | datasheet, controller and model reference, layout flow, loop filter, crossings, doubled wire loads, design review, failures and attempts |

## Open items

`signoff/pending` lists what is not met. Today that is one row, pump_match_fast_passives (5.14 % at ss with the
passives 20 % low, against at most 3 %), whose cause is the replica amplifier's headroom described under Transistor
benches. No attempt at it is recorded yet. Every part, bench and planted fault of the specification is built. The
flow runs no LVS, because the flow's `make lvs` fails as installed. A whole CI run takes 4.9 CPU hours, over the
three that it is to stay within.
