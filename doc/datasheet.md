# ilona-spread datasheet

ilona-spread turns a 250 MHz reference, driven through 50 ohm, into a 4.975 to 6.4 GHz transmitter clock with a
programmable down-spread of 0 to 0.5 %, on the ASAP7 models at 0.70 V ± 5 % from −40 to 100 °C. The figures below
are pre-layout: every analog block is simulated from its SPICE netlist with estimated wire loads of 0.15 fF on
local nets and 1 fF between blocks. No analog block is drawn, so no extracted analog figure exists. The controller
logic alone is placed and routed, and its timing is from the extracted parasitics of that layout. Corners are tt (0.70 V,
25 °C, passives × 1.0), ss (0.665 V, 100 °C, × 1.2) and ff (0.735 V, −40 °C, × 0.8).

## Interface

The analog top level `ilona_top` and the controller `ilona_ctrl` are connected as in the table. The controller's
registers, reset values and the defined result of every bad value are in the controller's reference page
(Controller logic, section Registers).

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 250 MHz reference through 50 ohm, 25 ps edges |
| clk_out | out | output clock into a fan-out-of-four load |
| tc | out | divided clock, the clock of the controller's divided domain |
| outside | out | phase window flag into ilona_ctrl: the last divided cycle came more than about 4 VCO cycles from its reference edge, steady at every rising tc edge |
| a0 a1 a2, b0 b1 | in | divider word, N = 4A + B from 16 to 29, registered on tc |
| seg0 to seg14 | in | band code, thermometer, segment i on when i is at least the band |
| en, en_osc, en_cp | in | bias, oscillator and pump enables, active high |
| preset, preset_b | in | ties the filter to vpre (0.35 V at tt) while asserted |
| hold | in | keeps the detector in reset, asserted with the preset |
| vctrl | analog | control voltage, window 0.25 to 0.45 V |
| reg_we, reg_addr[2:0], reg_wdata[15:0] | in | register write port of ilona_ctrl, on the reference clock |
| lock, loss_of_lock, cal_fail, band[3:0] | out | status of ilona_ctrl, on tc |

## Registers

Writes land in shadow registers and take effect together on a commit (CTRL bit 3), which carries a snapshot into
the divided domain. Only CTRL.enable acts on its own write. Out-of-range values have the defined results given in
the controller's reference page (Controller logic, section Registers).

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 spread enable, 2 band override, 3 commit (not stored) | 0 |
| 1 | NINT | integer word, 19 to 25 | 24 |
| 2 | FRAC_LO | fraction, bits 15 to 0 | 0 |
| 3 | FRAC_HI | fraction, bits 23 to 16, in bits 7 to 0 | 0 |
| 4 | SPREAD_DEPTH | down-spread of the whole word in ppm, 0 to 5000 | 0 |
| 5 | SPREAD_RATE | triangle half-period in divided cycles, 3788 to 4166 (33.0 to 30.0 kHz in lock) | 4000 |
| 6 | BAND | band used under band override | 8 |

The output frequency is 250 MHz × (NINT + FRAC / 2^24), from 19.9 to 25.6 in use. FRAC_LO is staged and enters the
word with the write of FRAC_HI. A commit takes the registers as they stand at its own write into a committed copy,
which only the next commit changes, and sends that word once to the divided domain.

## Modes

| Mode | Set by | Behaviour |
|---|---|---|
| Disabled | CTRL.enable clear | every enable low, preset and hold asserted, the divided domain in reset |
| Start-up and band search | enable, or a commit that changes NINT or FRAC | preset holds vctrl at vpre and the detector is held while four binary decisions and a fifth for the nearer band count tc against the reference |
| Integer | FRAC 0, spread off | the modulator's output is held at 0 and the divider counts NINT |
| Fractional | FRAC not 0 | MASH 1-1-1 with its input LSB held at 1, N from 16 to 29 |
| Spread | CTRL.spread enable with a depth above 0, while locked | triangular down-spread of the whole word at 30 to 33 kHz |
| Band override | CTRL.band override | the BAND value is used without a search |
| Calibration failure | no lock at band 0 or 15, or under override | cal_fail rises, the loop is opened and the preset holds vctrl until the next commit |

## Operation

After enable the bias, converter, ring and pump start at once from the reference domain with the preset and hold
asserted, band 8 and N = 24. Once tc runs, the last committed word is sent to the divided domain and band search
counts tc against the reference over two windows of 64 reference cycles a decision, with vctrl held at vpre. The
loop then closes. Lock rises once the phase window beside the detector has passed 512 consecutive divided cycles and
the last eight windows counted 64 ± 1 cycles each and 512 ± 1 together (±0.2 %). A divided cycle outside the window
while locked drops lock on the next window end and raises loss_of_lock, with a new search or, at band 0, 15 or under
override, cal_fail. A commit that changes the word opens the loop and searches again. Spread runs while locked, and
a commit that changes only the spread settings takes effect at the word's next top crossing, so the word never
steps. If the loop at band 0 or 15 can't lock, cal_fail rises and the preset holds vctrl. A stopped tc drops lock
and raises loss_of_lock within 132 reference cycles, and a stopped reference drops lock and raises loss_of_lock
within 75 tc cycles.

### Lock figures

From the logic bench (the Verilated controller around the model on `tests/cases/model_tt.json`) on revision
e6f5355, and the same figures on the case file that `make model-case` remade on revision 92d2995. These are the
model's figures at tt.

| Figure | Measured | Run |
|---|---|---|
| Resolution: the smallest persistent frequency error that never raised lock | 0.05 % (none of 64 runs at 0.05 %, nor at 0.06 or 0.08 %) | override_beyond_reach, 4 words at both ends of the range, 16 reference phases a share |
| Below it: runs that raised a false lock | 88 of 128 at 0.02 and 0.03 % | override_beyond_reach |
| Longest false lock | 2.54 µs, 0.29 of one pass of the phase across the window | override_beyond_reach |
| Ring stopped to loss_of_lock | 123 to 131 reference cycles (limit 132) | tc_stall, 128 stops at N = 21 and 23.37 |
| Reference stopped to loss_of_lock | 15 to 71 tc cycles (limit 75) | ref_stall, 8 stops at N = 23.3 |

Every false lock ended with loss_of_lock and cal_fail at the override band. The model's lock and spread tasks held
lock from its rise to the end of every run at tt, ss and ff: 34 cold starts for 4 µs, the pump at 8 % mismatch
either way at 19.9, 20.0, 25.0 and 25.6 for 20 µs, and 36 spread settings for 100 µs. The largest phase error of a
locked cycle was at most 63.6 % of its side of the window (B = 0, spread at ss), and at most 47.9 % where B is not
zero. These model runs are of revision e6f5355 on the block parameters of the clean-clone CI run of revision
2dc819c.

## Rows of the specification

Every figure below is from the clean-clone CI run of revision 2cbfcdc (`.ci/run`, which runs `signoff run
signoff/ilona.toml`), the worst over tt, ss and ff unless the row names its own corner; the rows of the pump,
pump_mismatch, hold, loop and model benches, which the 128-unit pump changed, are from the clean-clone CI run of
revision 2dc819c. The power, logic, flow and spread_profile rows are from the clean-clone CI run
of revision dc6d0d7. Margin is to the limit, in
the row's unit. Source is the schematic (transistor benches with estimated wire loads), the model on schematic block
runs, or the routed logic. The doubled-wire rows are stretch rows of the same run.

| Row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| band_low | at most 4.97 GHz | 4.555 GHz | ff | 0.415 GHz | ring bench, schematic |
| band_high | at least 6.4 GHz | 6.879 GHz | ss | 0.479 GHz | ring bench, schematic |
| band_overlap | at least 30 % | 183.9 % | ss | 153.9 % | ring bench, schematic |
| band_top_count | 0 cycles | 0 | every corner | met | ring bench, schematic |
| divider_top_count | 0 cycles | 0 | every corner | met | ring bench, schematic |
| divider_count | 0 cycles | 0 | every corner | met | divider bench, schematic |
| pump_match | at most 3 % | 0.073 % | ss | 2.927 % | pump bench, schematic |
| pump_match_cold | at most 3 % | 0.009 % | ss at −40 °C | 2.991 % | pump bench, schematic |
| pump_match_hot_low | at most 3 % | 0.041 % | ff at 100 °C, 0.665 V | 2.959 % | pump bench, schematic |
| pump_match_fast_passives | at most 3 % | 0.517 % | ss, passives × 0.8 | 2.483 % | pump bench, schematic |
| pump_match_slow_passives | at most 3 % | 0.011 % | ff, passives × 1.2 | 2.989 % | pump bench, schematic |
| pump_match_random | at most 8 % | 5.34 % | tt, 100 seeds | 2.66 % | pump_mismatch bench, schematic |
| pump_match_3sigma | at most 8 % | 7.44 % | tt, 100 seeds | 0.56 % | pump_mismatch bench, schematic, mean and 3σ |
| pump_current_random | at most 30 % | 22.27 % | tt, 100 seeds | 7.73 % | pump_mismatch bench, schematic |
| preset_hold | at most 5 mV | 0.0006 mV | ss | 4.999 mV | hold bench, schematic |
| lock_tt, lock_corners | 1 | 1 | every corner | met | loop bench, schematic |
| model_agreement | at most 20 % | 4.32 % | ff | 15.68 % | loop bench, schematic settling run against the model |
| model_agreement_tight (stretch) | at most 5 % | 4.32 % | ff | 0.68 % | loop bench, schematic settling run against the model |
| ref_spur | at most −35 dBc | −86.9 dBc | ff | 51.9 dB | loop bench settling run, schematic |
| power | at most 12 mW | 2.488 mW | tt | 9.512 mW | loop bench: transistors 2.140 mW (schematic), logic 0.348 mW (synthesised netlist) |
| frac_spur | at most −30 dBc | −40.6 dBc | ff | 10.6 dB | model, 131 words, records to 2.1 ms |
| jitter_int | at most 5 ps | 2.25 ps (estimate) | ss | 2.75 ps | model, five sources |
| lock_time | at most 10 µs | 5.868 µs | every corner | 4.132 µs | model, worst of 34 targets from an empty filter, lock on the phase window and the count |
| phase_margin | at least 50° | 57.1° | ff | 7.1° | model |
| logic_cases, logic_bench, logic_reset | at least 7, 0, 0 | 29, 0, 0 | | met | logic bench |
| flow_setup | at least 0 ns | 0.0963 ns | slow | 0.0963 ns | flow bench, routed logic with extracted parasitics |
| flow_hold | at least 0 ns | 0.0218 ns | fast | 0.0218 ns | flow bench, routed logic with extracted parasitics |
| flow_route | 0 violations | 0 | | met | flow bench |
| jitter_frac (stretch) | at most 20 ps | 3.81 ps (estimate) | tt | 16.19 ps | model |
| spread_profile (stretch) | at most 5 % | 1.18 % | ff | 3.82 % | model, worst of 36 settings |
| prescaler_fmax (stretch) | at least 7.0 GHz | 20.69 GHz | ss | 13.69 GHz | prescaler bench, schematic |
| mc_margin (stretch) | at least 0 ps | 194.3 ps | ss | 194.3 ps | divider bench, schematic |
| band_low_wire2, band_high_wire2, band_overlap_wire2 (stretch) | as above | 4.547 GHz, 6.672 GHz, 195.3 % | ff, ss, ss | 0.423 GHz, 0.272 GHz, 165.3 % | ring bench, doubled wires |
| divider_count_wire2, prescaler_fmax_wire2, mc_margin_wire2 (stretch) | as above | 0, 16.91 GHz, 161.4 ps | ss | met, 9.91 GHz, 161.4 ps | divider and prescaler benches, doubled wires |

Every binding row is met. The jitter figures are estimates from the ring's impulse
sensitivity and `.noise` of ring, converter, pump, reference path and loop filter, with BSIM-CMG's default flicker noise because
the ASAP7 cards set no noise parameters. ngspice devices are silent in transient, so no noiseless run gives a random
jitter figure.

The logic's share of the power is OpenSTA's `report_power` on the synthesised netlist, not placed, with the typical
library and the switching activity of a gate-level replay of the 6.4 GHz word (N = 25.6) under the full 5000 ppm
spread, which annotates every one of its 15,385 pins. It leaves out the clock tree, the wires and glitches.

## Controller layout

The flow bench routes `ilona_ctrl` with the stock OpenROAD flow of the asap7 platform and times it at the slow and
fast corners with a 5 % derate. The figures are from the clean-clone CI run of revision dc6d0d7, whose
constraints bound the snapshot bus between the clock domains at 6800 ps and time the phase window's flag against tc. The layout flow's reference page has the constraints, the
counters' measured setup and hold behind the divider word's output delays, and the worst paths. The flow stops
short of LVS, because the flow's `make lvs` fails as installed.

| Figure | Value |
|---|---|
| Cells, taps and fill left out | 5859 |
| Core area | 1439.0 µm² |
| Utilisation | 54.9 % |
| tc period timed, from band 15 at ff over N = 16, less 5 % | 1400 ps |
| Reference period | 4000 ps |
| Worst setup slack, slow and fast | 96.3 ps, 315.2 ps |
| Worst hold slack, slow and fast | 50.6 ps, 21.8 ps |
| Divider word after tc at the logic's port, earliest (fast) to latest (slow) | 126 to 300 ps |

## Doubled wire loads

The ring, prescaler, divider, loop and model benches were run at tt, ss and ff on the final design with the ring and
divider wire loads doubled (`make -j4 wire2`, revision cfaa769). The single loads, and the doubled loads of the
ring, prescaler and divider, are from the clean-clone CI run of revision 4066629, whose cells and benches are the
same. Every row that these benches judge holds at doubled loads. The full tables are in the wire-load reference
(Doubled wire loads, Blocks and Loop and model).

| Figure | Single loads, worst | Doubled loads, worst |
|---|---|---|
| Band 0 at 0.25 V | 4.555 GHz at ff | 4.547 GHz at ff |
| Band 15 at 0.45 V | 6.879 GHz at ss | 6.672 GHz at ss |
| Least band overlap | 184.1 % at ss | 195.2 % at ss |
| Prescaler highest input frequency | 20.69 GHz at ss | 16.91 GHz at ss |
| Modulus-control margin | 194.3 ps at ss | 161.4 ps at ss |
| Divider miscounts | 0 | 0 |
| Locked | every corner | every corner |
| Reference spur | −86.6 dBc at ff | −86.4 dBc at ff |
| Model against the settling run | 4.39 % at ff | 4.70 % at ff |
| Phase margin | 57.1° at ff | 57.2° at ff |
| Worst fractional spur | −40.6 dBc at ff | −41.5 dBc at ff |
| Integer-mode jitter (estimate) | 2.25 ps at ss | 2.15 ps at ss |
| Cold start to lock | 5.87 µs | 5.87 µs |

The prescaler's speed margin over the divider bench's 7.0 GHz falls from 2.96 to 2.42 times at ss, the
modulus-control margin loses 33 ps at ss, and the band overlap grows because the doubled loads slow the top of each
band more than its bottom. Lock, jitter, lock time and the fractional spur move by less than their change between
corners, because the loop settles a few tens of millivolts higher on the same band, where the fitted ring gain is
within 7 % of its single-load value.

## Size

The logic routes into a core of 1439.0 µm² (Controller layout) and synthesises with Yosys to 622 µm² of ASAP7 RVT
cells at tt before placement (CI run of dc6d0d7). No analog block is drawn, so the analog area below is an estimate and binds nothing.
`python3 tools/area_estimate.py` writes the table from the cells: each FinFET takes its fins at a 27 nm pitch by its
length plus one 54 nm gate pitch, times four for wells, contacts and routing, and each designed capacitor takes an
assumed density, 30 fF/µm² for the 50 pF integrating capacitor as a thin-oxide MOS capacitor and 4 fF/µm² for the
others as metal fingers. Wire loads are left out. The loop's transistor deck holds 1,342 FinFET instances, 1,266 of
them in `ilona_top` and the rest in the bench's load and drivers.

| Cell | FinFET instances | Fins | Designed capacitance | Estimated area (um2) |
|---|---|---|---|---|
| pfd | 64 | 176 | none | 1.5 |
| cp | 676 | 1568 | 3.20 pF | 818.8 |
| lpf | 4 | 40 | 51.02 pF | 1922.0 |
| v2i | 10 | 316 | none | 3.1 |
| ring | 58 | 4202 | 0.42 pF | 155.4 |
| outbuf | 8 | 82 | none | 0.7 |
| bias | 128 | 710 | 0.30 pF | 82.3 |
| prescaler | 40 | 110 | none | 0.9 |
| acounter | 106 | 119 | none | 1.0 |
| bcounter | 68 | 76 | none | 0.6 |
| mcretime | 32 | 37 | none | 0.3 |
| phasewin | 72 | 74 | none | 0.6 |
| total | 1266 | | | 2987 |

The integrating capacitor sets the analog area, so the estimate moves almost in proportion to the density assumed
for it.

## Plots

![Band tuning at tt](plots/tuning_tt.png)

![Cold start and settling at tt](plots/lock_tt.png)

![Phase noise at tt](plots/phase_noise_tt.png)

![Output spectrum at tt](plots/spectrum_tt.png)

`make plots` (`tools/plots.py`) draws the plots from run folders as signoff leaves them, by default those of the
last sign-off run in `build/signoff/ilona`, or from one `signoff sim` folder a bench given as `RING_RUN`,
`LOOP_RUN` and `MODEL_RUN`. It fails when a file it reads is missing or garbled. The committed plots come from
the tt runs of the ring, loop and model benches in the clean-clone CI run of revision 38a8d55
(`make plots RUN=` that run's folder).

| Plot | Source | Contents |
|---|---|---|
| `tuning_tt.png` | schematic, ring bench | each band's frequency at 0.25, 0.35 and 0.45 V, with the output range shaded |
| `lock_tt.png`, left | model | cold start from an empty filter of the slowest of the 34 lock targets (6.124 GHz, lock 5.87 µs after enable): output frequency and band during the search under preset, then vctrl through acquisition |
| `lock_tt.png`, right | schematic pump, detector, filter and bias, fitted behavioural oscillator | the loop bench's settling run: phase error of every reference cycle and vctrl, with the reference 20 ps later from 800 ns |
| `phase_noise_tt.png` | model, estimate | L(f) at N = 25 of all sources and of each alone, with the rms jitter from 10 kHz to 100 MHz of each in the legend |
| `spectrum_tt.png` | model without device noise | output around 5.0 GHz (N = 20) without spread and with 5000 ppm down-spread |

The phase noise is an estimate from the ring's impulse sensitivity and `.noise` of the ring, converter, pump,
reference path and loop filter, with BSIM-CMG's default flicker noise because the ASAP7 cards set no noise parameters. Each curve
integrates to the jitter in its legend, which is the jitter task's printed figure, and `make plots` checks the two
against each other to 0.1 %. The spectrum is that of a run without device noise, so it shows the spread and the
modulator alone and says nothing of random jitter. Each point is the highest 7.6 kHz bin in 100 kHz. With the spread on,
the highest bin falls from 0 dBc to about −26 dBc across the 25 MHz below the carrier (read from the plot).
Outside the sweep the spread run stays below −50 dBc, and this floor is the modulator's, because the run holds no
device noise.
