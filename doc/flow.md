# Layout flow of the controller logic

The controller `ilona_ctrl` is taken from its SystemVerilog in `rtl/` to a routed, filled and extracted layout on
the ASAP7 standard cells by the stock OpenROAD-flow-scripts flow of the kit's asap7 platform (`$FLOW_HOME`). The
project keeps only its own configuration, constraints and scripts in `flow/`. Nothing of `$FLOW_HOME` is copied
into the repository, and the flow works in a folder that it is given, never among the sources.

| File | Contents |
|---|---|
| `flow/config.mk` | design configuration for the stock Makefile |
| `flow/ilona_ctrl.sdc` | clocks, clock groups, derates and port constraints, in ps and fF |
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
| NUM_CORES | 2 (`JOBS` for `make flow`) | |

The slow corner is the platform's WC list (SS libraries, 0.63 V, 100 °C) and the fast corner its BC list (FF
libraries, 0.77 V, 0 °C), both wider than the supply window of the analog blocks. TMPDIR is set to /tmp for abc's
scratch files.

## Clocks

| Clock | Port | Period | Source |
|---|---|---|---|
| ref_clk | ref_clk | 4000 ps | the 250 MHz reference |
| tc | tc | 1400 ps | the divided clock from the A counter's flop |

The shortest tc period comes from band 15 at the pump's upper limit at ff, where the ring bench's whole-divider run
measured 10.729 GHz (README, Transistor benches, revision 0cb1fae). Divided by the smallest ratio, 16, that is
1.491 ns, and 5 % less is 1.417 ns, which is rounded down to 1400 ps. Both clock ports have a 20 ps transition.

The two clocks are asynchronous groups. Every path between them ends on one of the registers below, none of which
needs a timed relation between the clocks.

| Endpoint | Launched by | Reason |
|---|---|---|
| `regs.request_sync[0]`, `window.seen[0]`, `start.release_sync` (clear) | ref_clk | first stages of synchronisers on tc, the last one the divided-domain reset, asserted at once and released through two flops |
| `regs.nint`, `frac`, `step`, `rate`, `band`, `band_override`, `spread`, `mode_change` | ref_clk | the snapshot, held still from a reference cycle before request rises until ack returns, and taken two tc cycles after request |
| `start.heartbeat` (clear from rst_n) | rst_n on ref_clk | a free-running count whose top bit is only watched for changes |
| `regs.ack_sync[0]`, `start.beat_sync[0]`, `start.closed_sync[0]`, `start.lock_sync[0]` | tc | first stages of synchronisers on ref_clk |
| `loss_of_lock` | both | timed against each clock from that clock's own flops, see below |

The list is from a report of the routed design with the clock groups left out, which found no other crossing.
`check_setup` of the final timing reports no unconstrained endpoint.

## Constraints

| Ports | Clock | Max | Min | Load or driver | Reason |
|---|---|---|---|---|---|
| rst_n, reg_we, reg_addr, reg_wdata | ref_clk | 2000 ps | 0 ps | BUFx2_ASAP7_75t_R | a host on the reference edge, half the period for the host and the wires |
| a[2:0], b[1:0] | tc | 85 ps | 20 ps | 2 fF | the counters' timing at the load edge, below |
| en_bias, en_osc, en_cp, preset, preset_b, hold | ref_clk | 2000 ps | 0 ps | 5 fF | static controls of the analog blocks, half the period |
| seg[14:0], band[3:0], lock, cal_fail | tc | 700 ps | 0 ps | 5 fF | band code and flags, half the period |
| loss_of_lock | ref_clk and tc | 2000 ps, 700 ps | 0 ps | 5 fF | an OR of a flop on each clock |

Every cell and net delay is derated by 0.95 early and 1.05 late (`set_timing_derate` in the SDC), in the flow and in
the final timing alike.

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
routed logic drives a and b 126 ps (fast, earliest) to 296 ps (slow, latest) after tc reaches its port, inside the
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

From `signoff sim signoff/ilona.toml flow --out FOLDER` on revision 8cb6918, whose RTL is that of 98895d0, on two
cores. The flow has no corner of its own, so signoff names the run tt.

| Figure | Slow | Fast | Bench figure |
|---|---|---|---|
| Worst setup slack | 85.5 ps | 454.5 ps | setup_slack_ns = 0.0855 |
| Worst hold slack | 50.1 ps | 22.6 ps | hold_slack_ns = 0.0226 |
| Detailed-route violations | | | route_violations = 0 |
| Cells, taps and fill left out | | | cells = 5744 |
| Core area | | | core_area_um2 = 1412.5 |
| Utilisation | | | utilisation_pct = 54.5 |

| Path | Slow | Fast |
|---|---|---|
| Worst setup | `window.count[6]` to `bandcal.known[7]`, the search's two-window sum, +85.5 ps | `lockdet.lock` to output `loss_of_lock`, +454.5 ps |
| Worst hold | `spread.fractional[1]` to `spread.frac_enable`, +50.1 ps | `spread.word[28]` to `spread.whole[14]`, +22.6 ps |
| Worst recovery | tc-domain reset to `regs.rate[7]`, +776.8 ps | the same, +1082.0 ps |
| Worst on the reference clock | `reg_addr[1]` to `regs.commit_rate[0]`, +1378.6 ps setup; `closed_sync`, +57.0 ps hold | `reg_we` to `regs.commit_rate[11]`, +1689.4 ps setup; `closed_sync`, +25.6 ps hold |
| a and b, setup | `b[1]`, arrival 300 ps, +1015.4 ps | `b[0]`, arrival 150 ps, +1165.0 ps |
| a and b, hold | `a[1]`, arrival 244 ps, +264.3 ps | arrival 126 ps, +146.0 ps |

The clock trees give 22 to 32 ps of setup skew on the slow corner and 12 to 18 ps on the fast one. The OpenROAD
steps took 26.3 CPU minutes (user and system, of which 21.1 in detailed routing) and the whole bench 15 minutes on
two cores beside other work on the machine, against 6 in the plan's budget; `minutes` is 75. The run of revision
af7e10e, before the controller gained its committed copy, staged FRAC_LO and lock history, gave +59.4 ps setup and
+21.0 ps hold with 5140 cells in 1243.4 µm², and took 17.6 CPU minutes.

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
