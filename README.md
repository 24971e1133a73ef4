# ilona-spread

ilona-spread is a spread-spectrum clock generator for the transmitter of a serial link. It is a fractional-N
charge-pump PLL on the ASAP7 FinFET models at 0.70 V ± 5 % from −40 to 100 °C, and it turns a 250 MHz reference
into a 4.975 to 6.4 GHz clock with a programmable down-spread. A tri-state detector drives a replica-biased pump
into a third-order passive filter. A voltage-to-current converter lightly starves a three-stage ring whose 15
graded capacitor segments a stage set one of 16 bands. A pulse-swallow divider with a 4/5 TSPC prescaler counts
exactly N = 4A + B edges, B = 0 included, because modulus control is one flop on the prescaler output that is set
at the start of a cycle and cleared by the B counter alone. The controller logic (`ilona_ctrl`) holds the register
block, start-up, band search by frequency count, lock detection, the MASH 1-1-1 modulator and the triangular spread.
Lock sees the phase: a phase window beside the detector (`phasewin`), clocked by the prescaler, flags every divided
cycle that arrives more than about four VCO cycles from its reference edge, and lock needs 512 clean cycles in a row
beside the frequency count, so a persistent frequency error of 0.1 % or more never raises it.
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

Every row of the specification was run in the clean-clone CI run of revision 2cbfcdc on 2026-12-24 (`.ci/run`,
which runs `signoff run signoff/ilona.toml`), alone on eight cores with an empty HOME, and the tables give its
figures unless they name another run. The pump, pump_mismatch, hold, loop and model figures, which the 128-unit pump
changed, are from the clean-clone CI run of revision 2dc819c on the same day. Figures
that no row reads come from the logs of that run's benches or from the `signoff sim` runs named beside them.
Transistor figures are from the schematic (netlists with
estimated wire loads; nothing is drawn). Model figures are from the C++ model on parameters from schematic block
runs at the same corner. ngspice devices are silent in transient, so every jitter figure is an estimate from the
ring's impulse sensitivity and `.noise` of ring, converter, pump, reference path and loop filter, and the flicker noise is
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
| Systematic pump mismatch over 0.25 to 0.45 V | at most 3 % | 0.013 % | 0.073 % | 0.010 % | pump |
| Detector reset pulse | plan 30 to 60 ps | 41.9 ps | 53.9 ps | 33.1 ps | pump |
| Charge shared with vcp at switch-on, up and down | reported | −0.31, +0.02 fC | −0.28, +0.05 fC | −0.30, −0.04 fC | pump |
| Idle leakage into vcp at vpre, both switches off | reported | −0.40 nA | −0.36 nA | −0.44 nA | pump |
| Systematic pump mismatch at the crossings: ss at −40 °C, ss with passives × 0.8 | at most 3 % | | 0.009 %, 0.517 % | | pump |
| Systematic pump mismatch at the crossings: ff at 100 °C and 0.665 V, ff with passives × 1.2 | at most 3 % | | | 0.041 %, 0.011 % | pump |
| Modulus-control margin at 7.0 GHz, single and doubled wire loads | at least 0 ps (stretch) | | 194.3, 161.4 ps | | divider |
| Phase window: up_s, down_s (reference early beyond 4 VCO cycles plus up_s, late beyond the first prescaler cycle less down_s) | reported | 69.7, 96.3 ps | 94.8, 123.6 ps | 54.9, 76.5 ps | model (window run) |
| vctrl held at vpre, detector held, divided clock 5 % fast | at most 5 mV | 0.0005 mV | 0.0006 mV | 0.0004 mV | hold |
| Random pump mismatch, worst of 100 seeds (rms) | at most 8 % | 5.34 % (2.38 %) | | | pump_mismatch |
| Random pump mismatch, mean and 3σ over 100 seeds (pump_match_3sigma) | at most 8 % | 7.44 % | | | pump_mismatch |
| Pump current at vpre, largest departure over 100 seeds (rms, 3σ) | at most 30 % | 22.3 % (7.18 %, 22.7 %) | | | pump_mismatch |
| Replica amplifier's vrep − vcp over 100 seeds: sigma, largest | reported | 9.17, 32.6 mV | | | pump_mismatch |
| Idle buffer's vidle − vcp over 100 seeds: sigma, largest | reported | 5.49, 16.3 mV | | | pump_mismatch |
| Charge shared at switch-on by the seed of the largest vidle − vcp, up and down | within 0.5 fC | 0.183, 0.165 fC | | | pump_mismatch |

The pump's four groups grew from 96 to 128 units, its replica amplifier's pairs to eight units a side over
degenerated mirrors, and the node that the idle sources run into is held at vcp by a two-stage buffer (design review
Y1, Y2 and Y13; the pump's reference page has the design and the runs behind it). Over seeds 1 to 100 at tt the
mismatch has rms 2.38 % and 3σ 7.44 %, its worst 5.34 % (seed 40), where the 96-unit pump gave 3.45 % rms over the
first 40 of these seeds in scratch runs, one of them at 13.8 %. The replica amplifier's vrep − vcp has a sigma of
9.17 mV (largest 32.6 mV), and the idle buffer's vidle − vcp 5.49 mV (largest 16.3 mV, seed 22, whose shared charge
at switch-on is 0.183 fC up and 0.165 fC down against the nominal pump's 0.121 and 0.112 fC); these are from
`signoff sim signoff/ilona.toml pump_mismatch --corner tt` on the schematic of revision 1c47e14. With its feedback
input cut, the idle buffer has at least 35.4 dB of loop gain over the window at every corner and crossing, with at
least 72° of margin, and the amplifier at least 35.2 dB with at least 42.4° (`benches/dev/pump_dev.py` on revision
4e9e1a7). Pump and bias hold 804 FinFETs. Disabled, the pump draws 0.31 to 0.45 µA at 100 °C, the leakage of the
buffer's slvt output stage, and 5 to 15 nA at 25 °C and below. The hold bench releases the detector's hold after
60 ns with the preset still on, and vctrl then falls by 10.8 to 12.5 mV in 40 ns, so the held figures rest on the
hold and not on an idle pump. The hold bench runs on the sparse solver, because KLU held its step near 40 fs at ss
(failure note hold-klu-step).

### Closed loop on transistors

The loop bench takes the two-run form of the specification, because the whole deck costs about 10 CPU seconds per
simulated nanosecond and a transistor settling run of 1.6 µs would take over four hours a corner. Its figures are
from the clean-clone CI run of revision 4066629. The transistor run reads the phase window's flag at every closed cycle, and `locked`
also needs none of them flagged.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked (settled, every count right, every judged charge right) | 1 | 1 | 1 | 1 |
| Settling run: settled within 1 ps from | reported | 137 ns | 357 ns | 153 ns |
| Settling run: static phase offset, divided edge early | reported | −3.01 ps | −1.22 ps | −5.54 ps |
| Settling run: vctrl ripple at 250 MHz | reported | 2.6 µV | 2.2 µV | 3.9 µV |
| Reference spur, ripple and fitted gain | at most −35 dBc | −90.4 | −92.5 | −86.6 |
| Model against the settling run on a 20 ps step | at most 20 %, stretch 5 % | 1.91 % | 1.43 % | 4.39 % |
| Transistor run at N = 25.6: cycles that counted the modulator's word | every cycle | 11 | 10 | 11 |
| Transistor run: miscounted cycles | 0 | 0 | 0 | 0 |
| Transistor run: cycles judged on charge | reported | 8 | 9 | 8 |
| Transistor run: worst charge against pump current times error | within 10 % and 15 ps of current | 0.94 | 0.94 | 0.92 |
| Transistor run: closed cycles read from the phase window, flagged outside | none flagged | 10, 0 | 10, 0 | 10, 0 |
| Transistor run: largest detector error against the window at 6.4 GHz | reported | −253 of 685 ps | −296 of 658 ps | −261 of 705 ps |
| Transistor run: frequency error at its start | reported | −0.15 % | −0.25 % | −0.09 % |
| Transistors' supply power at 6.4 GHz | reported | 2.14 mW | 1.40 mW | 3.34 mW |
| Synthesised logic's power at 6.4 GHz, typical library (CI run of dc6d0d7) | reported | 0.348 mW | 0.348 mW | 0.348 mW |
| Power, transistors plus logic (CI run of dc6d0d7) | at most 12 mW at tt | 2.49 mW | 1.75 mW | 3.68 mW |
| Logic pins annotated from the replay | reported | 100 % | 100 % | 100 % |
| FinFET instances | reported | 1342 | 1342 | 1342 |
| CPU seconds per simulated ns, transistor run | reported | 12.3 | 11.0 | 14.1 |
| CPU seconds: ring runs | reported | 217 | 200 | 262 |
| CPU seconds: settling run | reported | 824 | 726 | 882 |
| CPU seconds: transistor run | reported | 660 | 553 | 755 |
| CPU seconds: window run | reported | 39 | 40 | 34 |
| CPU seconds: logic's power | reported | 79 | 75 | 95 |
| Whole bench: CPU minutes | reported | 34.0 | 30.4 | 37.6 |
| Whole bench: wall minutes | reported | 25.1 | 23.0 | 26.9 |

The settling run now takes xtrtol=3 and steps of up to 100 ps, and the ring fit runs stop after their last counted
edge, which took the bench from 54.3, 47.8 and 63.3 CPU minutes (CI run of 69dc2db) to 34.0, 30.4 and 37.6. The
per-cycle phase errors of the settling run moved by at most 0.18 ps at tt, and the model's error on the step by 0.7
points at tt (1.20 to 1.91 %), 0.16 at ss and 0.02 at ff. The pump's idle path moved the settling run's static offset at ss from −6.70 to −1.19 ps and its reference spur from
−65.6 to −92.0 dBc (CI runs of 3a2f745 and 2cbfcdc), because the off switches no longer leak into vcp at 100 °C.
The 128-unit pump and its two-stage idle buffer raise the deck from 1132 to 1342 FinFETs. Alone on the machine at
tt, the bench took 31.3 CPU minutes before (CI run of 2cbfcdc) and 36.6 after, 1071 s of it in the settling run
against 849 and 619 s in the transistor run against 542 (`signoff sim signoff/ilona.toml loop --corner tt` on
revision 1c47e14). The CPU figures of the table are from the CI run, beside every other bench, where each run's CPU
seconds grow by about half. Every judged cycle's charge has the sign of its phase error and is within 10 % of the
pump current times the error (at ff, −9.92 fC for −261 ps at 39 µA).
The logic's share comes from the synthesised netlist (not placed) with the typical library and the model's tt
parameters, so it is the same at every corner. The phase window adds 72 FinFETs to the deck and 2 more stand in for
the logic's pin on its flag. The logic's power rose from 0.337 to 0.350 mW with the controller's new flops. The CI
run of dc6d0d7 gives 0.348 mW, and every other figure of the table.

### Model

The rows and the figures beside them are from the model bench of the clean-clone CI run of revision 2dc819c (the
bench's logs in the run folder). The model reference page gives the tasks, their settings and records.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Phase margin, least over the window and the bands in use | at least 50° | 67.2° | 66.8° | 57.1° |
| Crossover, closed-loop bandwidth at mid-window | plan 5 MHz at tt | 5.01, 7.21 MHz | 5.94, 9.21 MHz | 4.28, 6.15 MHz |
| Phase margin with the lowest-current and highest-current seed | reported | 66.1, 67.9° | 67.7, 65.3° | 53.9, 60.6° |
| Worst fractional spur, 131 words, worst pump seed, records to 2.1 ms | at most −30 dBc | −44.8 | −46.4 | −40.6 |
| Offset and word of that spur | reported | 1.20 MHz, 25.0048 | 1.20 MHz, 24.0048 | 2.40 MHz, 19.9904 |
| Integer-mode jitter, 10 kHz to 100 MHz (estimate) | at most 5 ps | 2.09 ps | 2.25 ps | 1.88 ps |
| of which ring, converter, pump, reference, filter (share of the variance) | reported | 18.4, 60.5, 0.4, 0.4, 20.3 % | 22.5, 55.9, 0.5, 0.7, 20.4 % | 14.4, 65.1, 0.4, 0.3, 19.8 % |
| Fractional-mode jitter (estimate, stretch) | at most 20 ps | 3.79 ps | 3.52 ps | 3.78 ps |
| Cold start to lock from an empty filter, worst of 34 targets | at most 10 µs | 5.868 µs | 5.868 µs | 5.868 µs |
| Target of that worst lock | reported | 6.124 GHz | 5.343 GHz | 5.665 GHz |
| Phase at lock against its settled value, 192-cycle means, worst of 34 targets | within 10 ps | 1.93 ps | 1.89 ps | 1.69 ps |
| Cold start to lock with the pump at 0.2 of its current, worst of 34 targets | reported, later than the above | 6.600 µs | 6.260 µs | 6.584 µs |
| Phase at lock with the pump at 0.2 | reported | 5.85 ps | 2.11 ps | 4.36 ps |
| Spread profile against its triangle, worst of 36 settings (stretch; CI run of dc6d0d7) | at most 5 % | 0.98 % | 0.94 % | 1.18 % |
| Worst of 100 pump seeds at the corner, its mismatch over the window | reported | 40, 5.34 % | 26, 11.9 % | 40, 6.56 % |
| Whole bench: CPU minutes, wall minutes (CI run of 4066629, wall from the run folder's file times) | reported | 11.8, 12.8 | 12.8, 12.3 | 10.8, 12.1 |

The jitter carries five sources since the review of the loop at every corner: the filter's R1 and R3, from a
`.noise` run of the filter at the corner, add about 0.9 ps, a fifth of the variance, and the pump's on-time is now
the overlap of up and down. The fractional spur is the worst over records of 524 µs at 1.9 kHz for every word and
pump sign, and the eight worst runs carry on to 2.1 ms after lock. The 131 words put spurs at 0.6 to 2.9 MHz on both
sides of every integer part, where the earlier 64 words had none (design review Y8), and a tone between bins is read
within 0.2 dB; the worst spur is 0.7 to 2.5 dB higher than the earlier list gave. The spread profile is the worst over 1000, 2500
and 5000 ppm at 30, 31.5 and 33 kHz on four words. Its earlier floor of about 80 ppm was the measurement's, whose
64-cycle windows carried the modulator's phase at their ends, and windows of 512 cycles removed it (failure note
model-spread-window). The lock time is the worst over 32 targets from 4.975 to 6.4 GHz and two more, each a cold start
with every filter node at 0 V. Lock rises 512 cycles after the last cycle the phase window flagged, or on the
count rule where that comes later, so the lock time follows the loop: with the pump at 0.2 of its current the worst
lock comes 0.4 to 0.7 µs later. The lowest-current seed's phase margin is 53.9° at ff. The model takes the worst of the 100 seeds at each
corner from its own ranking: at ss that is seed 26, whose replica amplifier has the largest offset at tt (32.6 mV),
with 11.9 % of mismatch on the full grid, above the 8 % that binds at tt alone; the spur and lock rows hold with it.

### Loop dynamics before and after

The landed filter (5.5 kΩ, 30 pF, 1 pF, 4 kΩ, 0.2 pF) was sized for 3.6 GHz/V, while the landed converter gave 0.3 to
8.9 GHz/V over the window. Its linear loop crossed over at 6 to 10 MHz mid-window with a closed-loop bandwidth of 10
to 18 MHz, and its least margin was 54.0°, 50.3° and 28.4° at tt, ss and ff. The converter now has a degenerated
control device (3.2 to 7.0 GHz/V over every band in use) and quieter diodes, and the filter is R1 3.2 kΩ, C1 50 pF,
C2 0.85 pF, R3 3.2 kΩ, C3 0.17 pF. The model gives 5.10 MHz at tt mid-window with 67.3° at least, and 58.0° at ff.
The loop filter's reference page (Loop filter) has the tables at each window end.

### Logic

From the CI run of dc6d0d7.

| Figure | Limit | Value |
|---|---|---|
| Logic bench cases around the model | at least 7 | 29 |
| Cases failed | 0 | 0 |
| Outputs unknown after reset in Icarus, tc held still | 0 | 0 |
| Cell area of ilona_ctrl, Yosys on ASAP7 RVT cells at tt (not placed) | reported | 622 µm² |

The logic bench closes the loop around the model with the tt parameter file in `tests/cases/model_tt.json`, which
`make model-case` wrote from a model bench run at tt on revision 92d2995, with the phase window measured on
transistors. The model passes the window's flag to the controller. The six cases added
with the phase window are override_beyond_reach (overrides 0.1 to 2 % beyond band 0 and band 15, integer and
fractional words, never raise lock; the longest clean run was 255 cycles against 512), timeout_window_search and
timeout_window_override (a lock on the sequencer's timeout window holds, with no cal_fail and no search),
depth_cut_at_bottom and rate_change_at_bottom (a commit at the triangle's bottom takes effect at the next top, and
the word never steps by more than one step of the triangle), and commit_sweep (no word that mixes the halves of two
commits reaches the modulator). The spread_stop cases now wait for the stop at the top crossing, and their worst
phase step is −0.001 VCO cycles. Lock falls on the window end after any cycle that the phase window flags while
locked, so override_beyond_reach also overrides 0.02 to 0.08 % beyond reach at 16 reference phases each: no lock
rises from 0.05 % up, and below it every false lock falls within its pass with loss_of_lock (the datasheet's lock
figures). tc_stall stops the ring 128 times. spread_rate_range writes SPREAD_RATE below, at and above both ends of
its range, and every triangle period runs 7576 to 8332 divided cycles, 32.999 to 30.005 kHz in lock. The rules are
in the controller's reference page.

### Layout flow of the logic

From the CI run of dc6d0d7: the stock OpenROAD flow of the asap7 platform, timed
on the routed database with its extracted parasitics at the kit's slow and fast libraries with a 5 % derate. The
constraints and the counters' timing behind them are in the flow's reference page (Layout flow of the controller
logic).

| Figure | Limit | Value |
|---|---|---|
| Worst setup slack, slow and fast | at least 0 | 0.0963 ns (slow) |
| Worst hold slack, slow and fast | at least 0 | 0.0218 ns (fast) |
| Detailed-route violations | 0 | 0 |
| Cells (taps and fill left out), core area, utilisation | reported | 5859, 1439.0 µm², 54.9 % |

### CPU time

CPU minutes of every bench at every corner and of every planted fault, from the clean-clone CI run of revision
4066629 (`.ci/run` with an empty HOME, alone on eight cores), beside the budgets of the plan's Sign-off time table.
The loop and model benches print their CPU time (cpu_total_s) and pump_mismatch its cpu_s. Every ngspice deck ends
with a line that gives its ngspice process's user and system seconds (`benches/cpu_time.sh`), which leaves out the
few seconds of a deck's post-processing. The flow's figure is the sum of the CPU times in the stock flow's step logs.
The benches run side by side in CI, so each figure is higher than the same bench alone by up to half.

| Bench | Budget a corner | tt | ss | ff | Time-out |
|---|---|---|---|---|---|
| loop | 18 | 34.0 | 30.4 | 37.6 | 280 |
| model | 5 | 11.8 | 12.8 | 10.8 | 130 |
| ring, single and doubled wire loads | 6 | 8.7 + 2.2 | 8.8 + 2.5 | 9.7 + 2.2 | 90 |
| prescaler, single and doubled wire loads | 3 | 2.2 + 2.2 | 2.3 + 2.2 | 2.2 + 2.1 | 24 |
| divider, single and doubled wire loads | 4 | 5.4 + 4.9 | 5.4 + 4.8 | 6.1 + 5.3 | 45 |
| hold | 1.5 | 5.9 | 6.0 | 6.0 | 45 |
| pump, each point (corner; crossings) | 0.8 | 1.9 | 1.3; 1.7, 1.2 | 1.7; 1.5, 2.0 | 10 |
| pump_mismatch, one run | 1.7 | 2.9 | | | 80 |
| flow, one run on two cores | 10 | 13.9 | | | 120 |
| fault filter_c1_decade (model) | 5 | 11.1 | 12.3 | 10.1 | |
| fault bcounter_dec1_from_c1 (divider) | 4 | 4.7 | 4.7 | 5.0 | |
| fault pump_replica_degeneration (pump) | 0.8 | 1.5 | 1.1 | 1.3 | |
| fault word_output_delay_as_arrival (flow) | 10 | 14.5 | | | |

The logic bench and its fault print no CPU time (7.2 CPU s in the CI run of 69dc2db). Every time-out is at least
four times the bench's CPU minutes at its slowest corner. The run was green and ended SIGNOFF OPEN with exit status
0: 30 of 33 spec items passed, the three that failed are the second release's rows in `signoff/pending`, and 5 of 5
planted faults were caught. It took 60 min 21 s of wall time and 5.58 CPU hours (20,103 s of user and system
time), the rows 36.2 minutes and the faults 21.8, against 101 min 41 s and 9.77 CPU hours for revision 69dc2db.
The rows sum to 263 CPU minutes and the faults to 66, so the run is still over its three CPU hours and its 30
minutes (signoff/pending, ci_cpu_hours). What each bench's cut gave, what was tried and where the time goes are in
the attempt record for ci_cpu_hours.

The clean-clone CI run of revision dc6d0d7, alone on the same eight cores, was also green and ended SIGNOFF OPEN with
the same three rows failed and 5 of 5 faults caught, but took 1 h 46 min 31 s and 9.79 CPU hours (35,251 s). Its
benches are those of 4066629 but for one case of the logic bench, and each took longer on that day's host: the
pump's tt deck 148.5 CPU s against 114, the model bench at tt 17.9 CPU minutes against 11.8 and the loop bench at
tt 65.6 against 34.0. The table keeps the figures of 4066629.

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

`signoff run signoff/ilona.toml --release` has not been run on revision 2cbfcdc, so no release verdict is
recorded for it. The CI run of that revision ended SIGNOFF PASS with nothing open in `signoff/pending` but the
project's own rows (the CPU row and the parts of the design review not built yet), none of them a row of the
specification.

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
   the switches' charge. Every closed cycle's flag of the phase window is read at the next tc edge, and none may
be set. The pump current comes from a DC run of the pump at the corner. `power_transistors_mw` is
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
every judged cycle passed on sign and charge, and the phase window flagged no closed cycle.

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

`signoff/pending` holds no row of the specification: every row, part, bench and planted fault is built, and every
row was met in the CI run of 2cbfcdc. It holds the project's row ci_cpu_hours and the parts of the design review
not built yet (Y1, Y2, Y10, Y11, Y13 and the second release's Z1 and Z3 to Z6), and what else is not met stands here.

- A whole CI run takes more than the three CPU hours and 30 minutes within which it is to stay (section CPU time):
  5.58 CPU hours and 60 minutes alone (CI run of 4066629). The loop bench (102 CPU minutes over the three
  corners), the model bench twice (its rows and the planted C1 fault, 69), the ring and divider benches with their
  doubled-wire points (66, and 14 more for the divider fault) and the flow twice (28) carry most of it.
- The pump's shared up charge fell sixfold (−0.30 fC), not tenfold (design review X2).
- `make crossings` and `make -j4 wire2` ran to the end on the final design (Crossings and Doubled wire loads pages).
  The loop and model were not run at the crossings.
- The release run (`signoff run signoff/ilona.toml --release`) has not been made on this revision.
- The flow runs no LVS, because the flow's `make lvs` fails as installed.
