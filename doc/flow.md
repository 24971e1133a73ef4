# Layout flow of the controller logic

The controller `ilona_ctrl` is taken from its SystemVerilog in `rtl/` to a routed, filled and extracted layout on
the ASAP7 standard cells by the stock OpenROAD-flow-scripts flow of the kit's asap7 platform (`$FLOW_HOME`). The
project keeps only its own configuration, constraints and scripts in `flow/`. Nothing of `$FLOW_HOME` is copied
into the repository, and the flow works in a folder that it is given, never among the sources.

| File | Contents |
|---|---|
| `flow/config.mk` | design configuration for the stock Makefile |
| `flow/ilona_ctrl.sdc` | clocks, crossings, derates and port constraints, in ps and fF |
| `flow/run.sh` | runs the stock flow to `finish` in a work folder, then the final timing and the figures |
| `flow/timing.tcl` | final timing of the routed database at one corner, through the stock Makefile's `run` target |
| `benches/measure_flow.py` | reads the timing summaries and the flow's metrics, prints the figures |

The `flow` bench of `signoff/ilona.toml` runs `sh flow/run.sh` in its run folder, and `make flow` runs the same
script into `build/flow`. `make check` runs the flow once, as the bench.

## Flow

The script runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=FOLDER finish`, which
synthesises with Yosys (slang front end), floorplans, places, builds both clock trees, routes globally and in
detail with timing repair after each of these steps, fills, and writes the final database, the merged GDS and the
parasitics extracted by OpenRCX (`6_final.spef`). It stops there. The flow's `make drc` is not run, and its
`make lvs` fails as installed, so the layout is not compared with the netlist.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the sources are SystemVerilog |
| CORNER | WC | synthesis maps on the slow libraries |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the WC and BC NLDM lists | every repair step sees both corners |
| ABC_CLOCK_PERIOD_IN_PS | 1400 | the tc period, which binds, rather than the first period in the SDC |
| ADDER_MAP_FILE | empty | the platform's full-adder map ripples the spread accumulator past the tc period (failure note flow-adder-ripple) |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 50 %, 1, 2 µm | |
| PLACE_DENSITY | 0.60 | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps, 20 ps | repair aims past zero, so the final timing keeps a margin |
| DETAILED_ROUTE_ARGS | the stock arguments and `-no_pin_access` | global routing has already run pin access and kept the access points in the database |
| NUM_CORES | 2 (`JOBS` for `make flow`) | |

The slow corner is the platform's WC list (SS libraries, 0.63 V, 100 °C) and the fast corner its BC list (FF
libraries, 0.77 V, 0 °C), both wider than the supply window of the analog blocks. TMPDIR is set to /tmp for abc's
scratch files.

The stock scripts run pin access twice, once ahead of global routing and again at the start of detailed routing,
and both find the same access points. The detailed router is told to take them from the database instead. The
flow's tools also run with jemalloc preloaded (Debian package libjemalloc2, which the script requires) and with
`OMP_WAIT_POLICY=PASSIVE`, so idle OpenMP threads sleep rather than spin. None of the three changes the layout,
as the run time section below shows.

## Clocks

| Clock | Port | Period | Source |
|---|---|---|---|
| ref_clk | ref_clk | 4000 ps | the 250 MHz reference |
| tc | tc | 1400 ps | the divided clock from the A counter's flop |

The shortest tc period comes from band 15 at the pump's upper limit at ff, where the ring bench's whole-divider run
measured 10.729 GHz (README, Transistor benches, revision 0cb1fae). Divided by the smallest ratio, 16, that is
1.491 ns, and 5 % less is 1.417 ns, which is rounded down to 1400 ps. Both clock ports have a 20 ps transition.

The clocks are asynchronous. Every path from tc to ref_clk is a false path, and every path from ref_clk to tc has a
maximum delay of 6800 ps and no hold check. The endpoints are these.

| Endpoint | Launched by | Timing |
|---|---|---|
| `regs.ack_sync[0]`, `start.beat_sync[0]`, `start.closed_sync[0]` | tc | false path, first stages of synchronisers on ref_clk |
| `regs.request_sync[0]`, `window.seen[0]` | ref_clk | 6800 ps, first stages of synchronisers on tc |
| `start.release_sync` (clear) | ref_clk | 6800 ps, the divided-domain reset, asserted at once and released through two flops on tc |
| `start.flag.flop` (set and clear), the flop of loss_of_lock | ref_clk | 6800 ps, released only while the divided domain is held in reset, where D equals the forced value |
| `regs.nint`, `frac`, `step`, `rate`, `band`, `band_override`, `spread`, `mode_change` | ref_clk | 6800 ps, the snapshot, taken without synchronisers |
| `reset.ref_reset_n`, `reset.beat_sync` (clear from rst_n) | rst_n | false path, the reset synchronisers, which release on their own clock |

The snapshot bus is the one that needs the bound. Its last bit to change, the step, is written one reference cycle
before request rises. request passes two flops on tc, and the tc side takes the snapshot on the third tc edge after
request rises. The copy therefore has one reference cycle and two of the shortest tc cycles, 4000 + 2 × 1400 =
6800 ps, from the launching reference edge to the capturing tc edge. The snapshot then holds still until ack has
come back through its own synchroniser, more than two reference cycles after the capture, so it needs no hold check.
The other paths meet the same bound with room to spare. The list is from an OpenSTA report of the routed design of
revision 3597443 with the false paths left out, which found no other crossing. `check_setup` of the final timing
reports no unconstrained endpoint.

## Constraints

| Ports | Clock | Max | Min | Load or driver | Reason |
|---|---|---|---|---|---|
| rst_n, reg_we, reg_addr, reg_wdata | ref_clk | 2000 ps | 0 ps | BUFx2_ASAP7_75t_R | a host on the reference edge, half the period for the host and the wires; rst_n is a false path |
| outside | tc | 1050 ps | 370 ps | BUFx2_ASAP7_75t_R | one prescaler cycle after the edge that raised tc, below |
| a[2:0], b[1:0] | tc | 85 ps | 20 ps | 2 fF | the counters' timing at the load edge, below |
| en_bias, en_osc, en_cp, preset, preset_b, hold | ref_clk | 2000 ps | 0 ps | 5 fF | static controls of the analog blocks, half the period |
| seg[14:0], band[3:0], lock, loss_of_lock, cal_fail | tc | 700 ps | 0 ps | 5 fF | band code and flags, half the period |

Every cell and net delay is derated by 0.95 early and 1.05 late (`set_timing_derate` in the SDC), in the flow and in
the final timing alike.

### Phase window flag

`outside` comes from a flop of the phase window cell on the prescaler's output, the clock of the A counter's flop
that drives tc. It changes on the prescaler edge after the load edge that raised tc, one prescaler cycle of 4 or 5 VCO
cycles later, and holds until one prescaler cycle after the next. The window flop and tc's flop take the same edge
in the same family, so their clock-to-output delays largely cancel at the ports. The input delays are then

- max = the longest prescaler cycle plus a clock-to-output at ss: 5 / 4.975 GHz + 40.0 ps = 1045 ps, set as 1050 ps,
- min = the shortest prescaler cycle, 4 / 10.729 GHz = 372.8 ps, with the flag's clock-to-output taken as no
  shorter than tc's own, set as 370 ps.

The max combines the slowest ring with the shortest tc period of the SDC, which can't occur together, so it is
pessimistic by the difference. The 40.0 ps is the counters' tc delay at ss from the counter timing runs below.

### Divider word

The counters take A and B on the load edge, a rising edge of the prescaler's output, and tc rises from the A
counter's flop a delay d after that same edge. Relative to tc the next capture therefore comes one tc period less d
later, and the word must not change until the counters' hold after the load edge that came d before tc. The output
delays are then

- max = d + setup, at ss: 40.0 + 41.0 = 81.0 ps, set as 85 ps,
- min = d − hold, at ff: 23.2 − 1.2 = 22.0 ps, set as 20 ps.

Both are rounded outwards to 5 ps. At tt and ss the min would be 28.1 and 36.8 ps, so ff is the smallest. The
figures come from `benches/dev/counter_timing.sp`, a deck of the A and B counters and the modulus flop with the
divider bench's block nets, clocked through copies of the prescaler's three output stages at 571 ps (7.0 GHz over
4) with 20 ps input edges. tc carries the two inverter loads of the divider bench. The word moves from one value to
another with 20 ps edges at a chosen time, and the counters' state (A, B and mc) is read half a period after the
judged load edge; a node between 20 % and 80 % of the supply counts as wrong. `benches/dev/counter_timing.py` finds
the judged edge from a run without a change, then bisects the change time to 0.5 ps, once for setup (the new word
must be taken) and once for hold (the old word must be kept), for two patterns in which every bit rises or every bit
falls: (A, B) from (0, 0) to (7, 3), and back. d is measured from the clock's half-swing rise at the counters to
tc's. Each corner took 50 runs, outside CI, with

```
python3 benches/dev/counter_timing.py CORNER FOLDER
```

on revision af7e10e (schematic, estimated wire loads; 0.665 V at 100 °C for ss, 0.735 V at −40 °C for ff).

| Corner | Pattern | d | Setup | Hold |
|---|---|---|---|---|
| tt | rise | 30.3 ps | 22.3 ps | 2.1 ps |
| tt | fall | 30.2 ps | 32.2 ps | −4.1 ps |
| ss | rise | 40.0 ps | 31.1 ps | 3.2 ps |
| ss | fall | 40.0 ps | 41.0 ps | −3.8 ps |
| ff | rise | 23.4 ps | 17.0 ps | 1.2 ps |
| ff | fall | 23.2 ps | 25.2 ps | −3.8 ps |

The divider bench's `tc_delay_ps` is larger (79.6 ps at tt), because it counts from the clock ahead of the
prescaler. That bench proves the counters right with the word arriving 50 ps and 900 ps after tc at 7.0 GHz. The
routed logic drives a and b 126 ps (fast, earliest) to 300 ps (slow, latest) after tc reaches its port, inside the
window of 1315 ps to −20 ps that the output delays leave.

## Final timing

`flow/timing.tcl` opens the routed database `6_final.odb` in a fresh OpenROAD session with one corner's libraries,
reads the committed SDC and the flow's `6_final.spef`, propagates the clocks and writes `timing_CORNER.rpt` (units
and worst slack, for the bench) and `timing_CORNER_paths.rpt` (the worst paths of every group, the a and b paths,
clock skew, `check_setup` and slew and capacitance violators) to the flow's reports folder. It runs at slow and at
fast. `setup_slack_ns` and `hold_slack_ns` are the worst over both corners, recovery and removal included.
`route_violations` is the detailed router's count in the flow's metrics (`5_2_route.json`), which must agree with
the violations listed in `5_route_drc.rpt`. A missing report or line, an unreadable value or a failed step makes
the bench exit non-zero.

## Results

From the flow bench of the clean-clone CI run of revision dc6d0d7, on two cores. The flow has no corner of its
own, so signoff names the run tt.

| Figure | Slow | Fast | Bench figure |
|---|---|---|---|
| Worst setup slack | 96.3 ps | 315.2 ps | setup_slack_ns = 0.0963 |
| Worst hold slack | 50.6 ps | 21.8 ps | hold_slack_ns = 0.0218 |
| Detailed-route violations | | | route_violations = 0 |
| Cells, taps and fill left out | | | cells = 5859 |
| Core area | | | core_area_um2 = 1439.0 |
| Utilisation | | | utilisation_pct = 54.9 |

| Path | Slow | Fast |
|---|---|---|
| Worst setup | `window.count[3]` to `bandcal.first_count[4]`, the band search's count, +96.4 ps | input `outside` to `lockdet.clean[2]`, +315.2 ps |
| Worst hold | `regs.request_sync[0]` to `regs.request_sync[1]`, +50.6 ps | the same, +21.7 ps |
| Worst recovery | tc-domain reset to `regs.rate[5]`, +902.0 ps | the same to `regs.rate[8]`, +1146.7 ps |
| Worst on the reference clock | `reg_addr[0]` to `regs.commit_depth[2]`, +1404.7 ps setup; `start.beat_sync[1]`, +53.5 ps hold | `reg_we` to `regs.commit_depth[2]`, +1713.5 ps setup; `start.beat_sync[1]`, +23.9 ps hold |
| a and b, setup | `b[0]`, arrival 300 ps, +1014.9 ps | `b[0]`, arrival 150 ps, +1164.7 ps |
| a and b, hold | `a[0]`, arrival 244 ps, +263.5 ps | `a[0]`, arrival 126 ps, +145.8 ps |

An OpenSTA session on the routed netlist of revision 3597443 and its parasitics with the same SDC and libraries,
run outside the bench (it gave the same worst slacks as that revision's flow bench), timed the new constraints. The snapshot bus's worst path, `regs.snap_frac[19]`
through the comparator to `regs.mode_change`, arrives 652 ps after its reference edge at slow and 315 ps at fast,
+6270 and +6553 ps inside its 6800 ps. `outside` has +305 and +341 ps of setup and +278 and +316 ps of hold, and
the output loss_of_lock +333 and +520 ps of setup and +297 and +151 ps of hold at slow and fast. The reference
domain's reset, released on the falling edge, has +1439 ps of recovery at slow.

The clock trees give 27 to 50 ps of setup skew on the slow corner and 15 to 23 ps on the fast one. The reference
tree's larger figure comes from the inverter ahead of the falling-edge flop of the reset synchroniser. The OpenROAD
steps took 19.5 CPU minutes (user and system, of which 14.4 in detailed routing) and the whole bench 12.0 minutes of
wall time on two cores in `signoff sim signoff/ilona.toml flow` on the same RTL, beside the model bench. The run of revision 8cb6918, before the reset
synchronisers, the flop of loss_of_lock, the clean run and the spread's settings at the top, gave +85.5 ps setup
and +22.6 ps hold with 5744 cells in 1412.5 µm², and took 26.3 CPU minutes.

## Run time

The table gives the CPU time (user and system) of each stage, read from the flow's logs, for
`signoff sim signoff/ilona.toml flow` on revision d0b730b and on revision 33fd660, which carries the pin-access,
allocator and thread-wait settings above. Both ran on two cores while other simulations held most of the machine's
eight cores, which inflates every figure by an unknown amount of up to a few tens of per cent, so differences under
about 10 % between the two runs are noise. Both runs gave the same figures (the bench's figures in Results), and
their routed DEF files are identical byte for byte.

| Stage | d0b730b | 33fd660 |
|---|---|---|
| Synthesis | 18 s | 16 s |
| Floorplan, taps and power grid | 23 s | 21 s |
| Placement | 65 s | 61 s |
| Clock trees | 23 s | 28 s |
| Global routing | 128 s | 102 s |
| of which pin access | 98 s | 74 s |
| Detailed routing | 874 s | 764 s |
| of which pin access | 104 s | none |
| Fill, merge and final report | 40 s | 38 s |
| Final timing, make and the bench script | 34 s | 42 s |
| Whole bench, CPU | 1205 s | 1071 s |
| Whole bench, wall | 13 min 28 s | 11 min 9 s |

A second pair, 33fd660 and then d0b730b, run later on a less loaded machine, took 1004 s (10 min 32 s) and
1157 s (11 min 11 s), with global routing at 101 and 128 s and detailed routing at 717 and 822 s, and again the
same figures and DEF. The settings therefore take 130 to 150 s, about 12 %, off the bench.

The detailed router's four iterations took 333, 287, 108 and 21 s on d0b730b and 323, 289, 115 and 20 s on
33fd660, with 1327, 73, 36 and 0 violations left after each. They cost the same with every setting here, and the
first two alone take about 610 s, more than the bench's budget of 10 CPU minutes. The planted
fault's run on 33fd660 took 974 s and 9 min 46 s and gave the same layout and figures as that of the CI run of
69dc2db.

The settings were first tried on single steps of the stock Makefile (`do-5_1_grt`, `do-5_2_route`), from the
clock-tree and global-route databases of the CI run of 69dc2db, with the configuration of d0b730b.

| Trial | CPU | Result |
|---|---|---|
| Global routing, glibc's allocator, two threads | 125 s | reference route guides |
| The same, `OMP_WAIT_POLICY=PASSIVE` | 120 s | identical route guides |
| The same, jemalloc | 92 s | identical route guides |
| Detailed routing, `-no_pin_access`, one thread, glibc's allocator | 742 s | the same wire length on every layer, vias and violations after every iteration as the CI run |
| Its first iteration with jemalloc, one thread | 274 s against 297 s | the same 1327 violations |
| Global routing with repair margins of 250 ps (setup) and 60 ps (hold), which inserted 526 buffers and resized 51 cells after pin access, then detailed routing with and without `-no_pin_access`, one thread each, jemalloc | 853 s and 776 s | identical routed DEF |

The last trial shows that the access points kept in the database follow the cells that the repair steps insert
and move after pin access. One thread takes about a tenth off the detailed router's CPU time but lengthens the
bench by about 5 minutes of wall time, and the flow and its planted fault run one after the other in CI, so the
flow keeps two.

## Planted fault

`tests/faults/word_output_delay_as_arrival.patch` writes the word's max output delay as the time after tc by which
the counters need the word (1400 − 85 ps) in place of the counters' own 85 ps. The logic must then drive a and b
within 85 ps of tc, which is less than the tc tree's latency alone, and flow_setup fails.

## Not done

- No LVS and no DRC of the layout by KLayout.
- The logic's power is taken from the synthesised netlist in the loop bench, not from this layout, so it has no
  clock tree or wire capacitance.
- The ports are placed by the flow's pin placer without regard to the analog blocks, and the routed a and b delays
  above are not carried back into the loop decks.
