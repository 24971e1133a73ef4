# Controller logic

The controller `ilona_ctrl` runs on the divided clock tc, except for its register port and start-up, which run on
the reference so that they work before the ring does. The reference domain enables the analog blocks, holds the
preset, watches tc and keeps the committed register snapshot. The tc domain searches the band, closes the loop,
detects lock, runs the spread and the modulator, and drives the divider word and the band code. Every module is
one file in `rtl/`, and the whole is synthesisable SystemVerilog.

## Ports of ilona_ctrl

| Port | Direction | Clock | Description |
|---|---|---|---|
| ref_clk | in | | 250 MHz reference |
| rst_n | in | | asynchronous reset, active low |
| tc | in | | divided clock from the A counter |
| reg_we, reg_addr[2:0], reg_wdata[15:0] | in | ref_clk | register write port, taken on the rising edge of ref_clk while reg_we is high |
| en_bias, en_osc, en_cp | out | ref_clk | bias, oscillator and pump enables, all equal to CTRL.enable one cycle after the write |
| preset, preset_b | out | ref_clk | filter preset to vpre and its complement |
| hold | out | ref_clk | holds the detector in reset, always equal to preset |
| seg[14:0] | out | tc | band code, thermometer, segment i on when i is at least the band |
| a[2:0], b[1:0] | out | tc | divider word, N = 4A + B |
| band[3:0] | out | tc | band in use |
| lock, cal_fail | out | tc | status flags |
| loss_of_lock | out | tc, ref_clk | status flag, from a tc flop or from the tc watchdog, and low whenever lock is high |

All outputs come from flops except loss_of_lock, which is an OR of two flops masked by lock.

## Registers

A write lands in a shadow register, except that FRAC_LO waits in a staging register and enters the shadow word
with the next write of FRAC_HI. A write of CTRL with the commit bit set copies the shadow registers, with the spread
enable and band override bits of that same write, into a committed copy that nothing else changes. Every committed
copy is carried into tc as one snapshot. Only CTRL.enable acts on its own write. Software writes FRAC_LO before
FRAC_HI and commits after both.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 spread enable, 2 band override, 3 commit (not stored) | 0 |
| 1 | NINT | integer word, 19 to 25 | 24 |
| 2 | FRAC_LO | fraction, bits 15 to 0, staged until FRAC_HI is written | 0 |
| 3 | FRAC_HI | fraction, bits 23 to 16, in bits 7 to 0 | 0 |
| 4 | SPREAD_DEPTH | depth in ppm of the whole word, 0 to 5000 | 0 |
| 5 | SPREAD_RATE | triangle half-period in divided cycles, 3788 to 4167 (33.0 to 30.0 kHz in lock) | 4000 |
| 6 | BAND | band used under band override | 8 |

Values outside these ranges have the defined results below, so no register value can ask for a ratio outside
16 to 29.

| Write | Result |
|---|---|
| NINT below 19 or above 25, compared as 16 bits | held at 19 or 25 |
| SPREAD_DEPTH above 5000, compared as 16 bits | held at 5000 |
| SPREAD_RATE below 3788 or above 4167, compared as 16 bits | held at 3788 or 4167 |
| CTRL bits 15 to 4, FRAC_HI bits 15 to 8, BAND bits 15 to 4 | ignored |
| address 7 | ignored |
| FRAC_LO without a later write of FRAC_HI | no effect on the word |
| FRAC_HI without a write of FRAC_LO since the last one | the word takes the new high bits with the staged low half |
| CTRL spread enable and band override without the commit bit | no effect, because a commit takes them from its own write |
| commit while an earlier snapshot is being computed or transferred | its committed copy is sent once that transfer is acknowledged, and a later commit before then replaces it, so only the last of several such commits is sent |
| a word whose spread would go below 19.0 (NINT 19 with a small fraction and a deep spread) | the spread word is held at 19.0, which flattens the bottom of the triangle |

## Start-up

After reset every enable is low, preset and hold are asserted, the tc domain is held in reset with band 8 and
N = 24, and the reset snapshot (the reset values above) waits to be sent. Setting CTRL.enable raises en_bias, en_osc
and en_cp on the next reference cycle. The pump's bias stays enabled from then on, because it needs over 100 ns to
start.

The reference domain samples bit 3 of a four-bit counter on tc, which changes every 8 tc cycles. After two changes
of that heartbeat it releases the tc-domain reset. The reset is asserted asynchronously and released through two
flops on tc. The last committed snapshot is then sent again, and band search starts only when it has been
acknowledged, so a restart never runs at the reset ratio while the registers hold another word.

If the heartbeat does not change for 128 reference cycles (two windows) while the tc domain runs, the reference
domain asserts the tc-domain reset again. Lock falls at once, loss_of_lock rises, preset and hold are asserted,
and band 8 and N = 24 return. The domain is released again after two heartbeat changes. Clearing CTRL.enable
returns to the reset state without raising loss_of_lock.

## Missing reference

The tc domain watches the reference through the window toggle. While lock is high every window ends after 64 ± 1
tc cycles, so a window still open after 72 tc cycles is taken as a stopped reference. Lock falls, loss_of_lock
rises, and the tc domain starts a new search, which waits for window ends. loss_of_lock rises at most 75 tc cycles
after the last reference edge, 72 for the window and 3 for the synchroniser of the toggle. While lock is low a
window counts as missing only when it reaches 255 tc cycles, the top of its counter. Such a window is not reported,
so a search or lock count in progress goes on with the next whole window, and no flag is raised.

Only the tc domain can act while the reference is stopped. Lock, loss_of_lock, cal_fail, the band and the divider
word change on tc. The reference domain keeps its state, so the enables stay on, preset and hold stay low, and
register writes are not taken. The detector then sees divided edges alone and pumps vctrl down. When the reference
returns, preset and hold are asserted within three reference cycles, the search settles for three window ends
after the first one and runs, and loss_of_lock falls when lock rises again. A divided clock that stops is caught by
the reference domain's watchdog instead.

## Count windows

The reference domain toggles a flop every 64 reference cycles. The tc domain synchronises the toggle with two flops
and counts tc cycles between its changes, so a window count carries an uncertainty of one cycle. The window that
ends first after a tc-domain reset is partial and is not reported, and so is the window around a missing reference.
A locked loop counts 64 ± 1 in every window, spread or not.

## Band search

Band search runs the modulator at the programmed word with the spread off, with preset and hold asserted. It first
waits for three window ends, which gives the preset at least 512 ns to bring vctrl to vpre. Each decision then
counts tc over two windows (128 reference cycles, 0.8 % a count) and compares the count with 128.

| Decision | Band counted | Result |
|---|---|---|
| 1 to 4 | the band found so far with the next lower bit set, starting at 8 | the bit is kept when the count is at most 128 |
| 5 | the band above the result if the fourth bit was kept, otherwise the result itself | the nearer of the pair to 128 is kept, the lower on a tie |

The fifth decision is skipped when the first four end at band 15. A search takes 10 to 13 windows, at most
3.4 µs, and the loop is then closed. Preset and hold fall together within three reference cycles of the tc
domain closing the loop.

Under band override the search is skipped. The BAND value is applied, the same three window ends pass with the
preset asserted, and the loop is closed.

## Lock detection

Lock rises when eight consecutive windows each count 63, 64 or 65 and together count 512 ± 1. Consecutive windows
share their boundaries, so the sum of their counts is the count over 512 reference cycles and carries the
synchroniser's uncertainty of one count only once. The tolerance is one count in 512 (±0.2 %), and a loop more than
two counts in 512 (0.39 %) off its word can't raise lock. A single window of 64 ± 1 allows ±1.6 %, and with the band
held and vctrl at a rail a loop 1.6 % off its word counted 63 or 64 often enough to raise lock on four such windows.
The eight windows take four more than that rule did, 1.02 µs on every lock.

While locked, ilona_lockdet also keeps the signed sum of the count errors (count − 64, clipped to ±8) from the window
after lock rose. A phase-locked loop keeps that sum within the synchroniser's ±1.

| Event while locked | Condition | Result |
|---|---|---|
| loss | a window off by more than 4 that follows another such window or takes the sum past ±3 | lock falls, loss_of_lock rises, search again |
| missing reference | a window still open after 72 tc cycles | lock falls, loss_of_lock rises, search again |
| drift | the sum passes ±3 in smaller steps | lock falls, loss_of_lock rises, search again or cal_fail |
| timeout | 16 window ends after closing without lock | search again or cal_fail |

A drift or a timeout raises cal_fail instead of a new search when band override is set, or when the band is 0 or 15
and came from a search for the word in use. cal_fail opens the loop: preset and hold are asserted and the band is
kept. The next commit clears cal_fail and searches again, and so does a tc-domain reset. loss_of_lock falls when
lock rises again.

## Commits during operation

A snapshot that arrives during band search restarts the search with the new word. A snapshot that changes NINT or
FRAC while the loop is closed opens the loop and searches again, because a closed loop would otherwise follow a new
word with vctrl outside its window (the bands overlap by more than a step, so lock alone does not catch it). A
snapshot that changes only the spread settings is applied to the closed loop without a search, and the band counts
as not searched for that word. A snapshot that sets or clears band override, or changes BAND under override, starts
the sequence again.

## Spread

The spread runs while lock is high and CTRL.spread enable was committed. It starts at the top of its triangle when
lock rises and returns to the top with every new snapshot. The reference domain works out the step of the
triangle with each commit, serially in 35 reference cycles, before the snapshot is sent:

step = ⌊W × D × 64 / (R × 15625)⌋

in units of 2^−36 of the ratio, with W the word {NINT, FRAC} in units of 2^−24, D the depth in ppm and R the
half-period. An offset grows by the step for R cycles and falls by it for R cycles, so the word sweeps from W down to
W × (1 − D × 10^−6) and back. The spread word is W less the offset truncated to 2^−24, and it is split into integer
and fraction every cycle. The subtraction is spread over two registers.

The fraction goes to the modulator, whose input LSB is held at 1 in fractional mode. The modulator runs in integer
mode, with its output held at 0, when FRAC is 0 and the spread is not running or has a depth of 0. The integer part
passes three registers, so that it reaches the divider word with its own fraction. A spread word therefore reaches A
and B four tc edges after it is registered. The flag that selects fractional mode passes two registers beside the
subtraction, so that the modulator changes mode with the first word of the new mode. ilona_divword clamps N to 16 to
29 as a backstop that register values cannot reach.

When the spread stops on a word with FRAC 0, the modulator still holds the carries of the last spread words, and the
integer delay still holds their integer parts. The modulator clears its accumulators but lets its three carry
registers run out through the output, so both pipelines drain together over three cycles. The differenced stages
then sum to zero, and the first stage's residue is rounded to a whole VCO cycle on the way out, with one extra count
when it is at least one half. The phase left by the stop is therefore at most half a VCO cycle. Clearing the
carries at once, as the modulator did before, left N at the spread word's integer for several cycles after the stop
(results under Verification).

## Modules

| Module | Clock | Function |
|---|---|---|
| ilona_regs | ref, tc | Write port, shadow registers with FRAC_LO staged, committed copy, step of the spread, snapshot kept and carried into tc by request and acknowledge |
| ilona_start | ref, tc | Analog enables, preset and hold, tc heartbeat and watchdog, release of the tc-domain reset |
| ilona_window | ref, tc | Window of 64 reference cycles passed to tc as a toggle, tc count of each window, a window that does not end |
| ilona_seq | tc | Waits for the snapshot, runs the search, closes the loop, handles lock events, cal_fail and the spread enable |
| ilona_bandcal | tc | Settling, four binary decisions and a fifth for the nearer band, or the override band |
| ilona_lockdet | tc | Lock on eight windows, loss, drift and a missing reference |
| ilona_spread | tc | Triangular down-spread on the whole word, and the delay of its integer part |
| ilona_mash3 | tc | MASH 1-1-1 on the fraction, output −3 to +4, drained and rounded into integer mode |
| ilona_divword | tc | N = integer + modulator output, clamped to 16 to 29, registered, A = N[4:2] and B = N[1:0] |
| ilona_ctrl | ref, tc | Top level, and the band code decoded into seg[14:0] |

## Clock-domain crossings

| Signal | From | To | Crossing |
|---|---|---|---|
| window toggle | ref | tc | two flops |
| request | ref | tc | two flops |
| snapshot, 70 bits | ref | tc | held still from before request rises until after acknowledge, taken without synchronisers |
| acknowledge | tc | ref | two flops |
| heartbeat | tc | ref | two flops |
| loop closed, lock | tc | ref | two flops |
| tc-domain reset | ref | tc | asserted asynchronously, released through two flops on tc |

Only the snapshot bus crosses without synchronisers, so its paths from ref to tc carry no timing requirement.

## Simulation

A Verilator build of ilona_ctrl must use `--x-initial-edge`. Without it, a reset held low from time zero gives no
edge on the derived tc-domain reset, and the tc-domain flops stay at zero instead of band 8 and N = 24 until tc
first moves. An event-driven simulator sees the edge from the unknown initial value.

## Verification

The Verilator testbenches in `tests/rtl/` are run by `make test-rtl`, and the Icarus reset test by
`make reset-test`, which prints `reset_unknowns` and fails when it is above 0.

| Testbench | Contents |
|---|---|
| mash_tb | the modulator's noise shaping, mean, range and period, the divider word, and the drain into integer mode after 997 to 1004 cycles, which must end within three cycles and leave the output's sum within half a cycle of the words fed |
| spread_tb | step, triangle top and bottom, 16 ≤ N ≤ 29, the modulator identity on the whole word and the mean N of every window against the triangle, at 20.0, 25 + 1 LSB and 24.05 with 5000 ppm, at 25.99 and at 19.05 (held at 19.0) |
| regs_tb | writes on consecutive cycles, a commit during a transfer followed by another write, a commit between the FRAC halves, commits on consecutive cycles, a burst of 6000 writes with random spacing from a fixed seed at two tc periods in which every word taken in tc must be the state of a commit, the defined results of bad values, and the snapshot sent again after a tc-domain reset |
| ctrl_tb | ilona_ctrl with a stand-in oscillator whose frequency follows the band, locked when the target lies within 6 % of the band: reset and enable with tc still, cold start, a commit 10 % away while locked, a commit inside the band, the spread's mean N, a tc stall, disable and enable without a commit, a commit during the search, a target 1 % and 5 % above band 15, a target below band 0, and band override |

ctrl_tb expected loss_of_lock with cal_fail for the target 1 % above band 15, because lock used to rise there and
then drift. Under the lock rule of eight windows lock never rises 1 % off its word, so the test now expects cal_fail
with loss_of_lock low.
| reset_tb (Icarus) | every output over 520 reference cycles with tc held still, through reset, after its release and after enable |

The logic bench (`make logic-bench`, bench `logic` of the sign-off) closes the loop around the C++ model with the
tt parameter file of `tests/cases/model_tt.json`, and prints `cases`, `failures` and `reset_unknowns`. Every case
also checks that N before its clamp stays within 16 to 29 on every tc edge, that vctrl stays at vpre through every
search, and that hold equals preset.

| Case | Judged on |
|---|---|
| cold_start | oscillator silent until enable, lock, output frequency |
| disable_enable | start state without loss_of_lock, relock at the committed word |
| tc_stall | loss_of_lock within two windows and the synchroniser, start state, relock |
| calibration_failure | cal_fail at band 0 with the ring scaled out of reach, loop open, vctrl at vpre |
| band15_inside, band15_above | lock just inside the reach of band 15, cal_fail 1 % above it |
| burst_search, burst_locked | the divided domain's word equal to the registers after bursts of writes with random spacing |
| spread_20, spread_25_lsb, spread_24_05 | mean N of every window against the triangle at 5000 ppm |
| band_override, band_override_out_of_reach | lock at the override band, cal_fail where it can't reach |
| commit_away, commit_beyond_band | a commit 10 % away while locked drops lock, searches again and relocks at the new word |
| restart | commit of N = 20, lock, enable cleared and set without a commit, output at 5.0 GHz after relock |
| ref_stall | the reference stopped for 10 µs while locked at 23.3, at 8 points 8 reference cycles apart in its window: loss_of_lock within 75 tc cycles of the last reference edge, lock low and loss_of_lock high until the reference returns, preset after it, relock |
| commit_between_halves | locked with FRAC 0x123456, FRAC_LO of 0x78abcd, a commit, FRAC_HI and a commit: the first commit sends the old whole word and the second the new one |
| word_spacing | four words at each of 36 spacings (0 to 30 idle cycles between the halves, 0 to 40 before the commit): every snapshot in tc is the word of a commit later than the last one sent and written before it arrives, and the last commit arrives |
| spread_stop_24, spread_stop_20 | 5000 ppm stopped while locked, twice by clearing the spread bit and twice by a depth of 0, 3 µs and 9.5 µs after lock: the sum of N less the word asked four tc edges earlier, from lock to 2 µs after the stop, under half a VCO cycle, lock held |
| override_near_reach | band 15 on a ring whose band 15 tops out at 6.2 GHz and band 0 on a ring whose band 0 bottoms out at 5.0 GHz, each overridden with a word 0.5, 0.8, 1.1 and 1.6 % beyond its reach: lock never rises, cal_fail at the override band |

In ref_stall the bench delays every reference edge of the model by 10 µs and records the model's phase over the stop,
because the phase record's knots at a quarter reference period keep the model's steps short. Without them the model
integrates the 10 µs in one step with the pump's current of its first instant, drives vctrl far below ground and
counts no divided edge. Five cases (calibration_failure, band15_inside, band15_above, commit_beyond_band and
override_near_reach) scale or narrow the model's bands to build a condition that the real ring, whose bands reach
every legal word, can't give. A lock rule of seven windows in place of eight is not caught by any case, because
seven windows still reject 0.5 %. A rule of six windows raises lock at 0.5 % above band 15 and fails
override_near_reach.

### Results

From `signoff sim signoff/ilona.toml logic` on revision 322014e (Verilated RTL around the loop model on the tt
parameter file), and for the earlier figures the same bench with the RTL of revision 6fc7ebd.

| Case | Revision 322014e | RTL of revision 6fc7ebd |
|---|---|---|
| ref_stall, loss_of_lock after the last reference edge | 16 to 71 tc cycles (limit 75), relock at most 5.62 µs after the reference returned | lock high through the whole stop in 5 of 8 stops |
| commit_between_halves | 3 commits, 3 transfers, the old whole word first | the word 0x12abcd taken between the halves |
| word_spacing, words in tc that no commit holds | 0 of 75 transfers, 145 commits | 2 |
| spread_stop_24, worst phase step | +0.253 VCO cycles | −1.148 |
| spread_stop_20, worst phase step | −0.165 VCO cycles | −2.457 |
| override_near_reach, runs that raised lock | 0 of 8 | 8 of 8 |
| cold_start, lock after enable | 5.66 µs | 4.64 µs |

Every one of the 22 cases passed on revision 322014e. The lock of cold_start and the other relocks take 1.02 µs
longer than before, the four windows that the lock rule adds. The model's lock task
(`build/model/ilona_model tests/cases/model_tt.json --task lock --seed 1`) gives a worst lock time of 5.868 µs at
4.975 GHz, where it gave 4.588 µs at 5.23 GHz on revision 6fc7ebd. Its search now picks band 6 at vctrl 0.379 V for
4.975 GHz where it picked band 7 at 0.326 V. Both lie inside the control window, and the cause of the changed
decision was not traced. The model bench at tt (`signoff sim signoff/ilona.toml model --corner tt`)
on revision f63985d, with its own block runs, gave lock_time 5.612 µs and spread_profile 2.20 %, against 4.588 µs
and 1.94 % in the CI run of revision 3a2f745, and met every one of its rows.

## Power

The loop bench takes the logic's power from a locked run of the logic bench at N = 25.6 (NINT 25, FRAC 0.6) with
the spread at 5000 ppm and a rate of 4000, the busiest normal operation of the modulator and the spread generator.
`logic_bench PARAMS --stimulus FILE` runs that case alone and writes every change of ilona_ctrl's inputs with its
outputs after the change, from reset to the end of one triangle period (32 µs) that starts 2 µs after lock. The
file's first line holds the span's start and stop, and every further line one change.

| Field | Contents |
|---|---|
| 1 | time in fs |
| 2 to 5 | ref_clk, rst_n, tc, reg_we |
| 6 | reg_addr |
| 7 | reg_wdata, hexadecimal |
| 8 | outputs, hexadecimal: en_bias, en_osc, en_cp, preset, preset_b, hold, lock, loss_of_lock, cal_fail, seg, a, b, band from bit 32 down |

`benches/logic/activity_tb.v`, built by `make` into `build/logic/activity_tb.vvp` with the synthesised netlist and
the platform's RVT cell models, replays the stimulus in Icarus and dumps the netlist's nets and every cell's pins
over the span. Before each new time it compares the netlist's outputs with the RTL's and prints
`activity_mismatches`. OpenSTA then reads the dump with `read_vcd` (`benches/logic_power.tcl`).

In the loop bench's run at tt on revision 0bf2b1b the replay matched the RTL at all 38,472 comparisons, the dump
annotated all 13,557 pins, and `report_power` with the typical RVT libraries gave 0.307 mW, of which 0.239 mW is in
the 622 flip-flops and 0.068 mW in the combinational cells. The netlist has no clock tree and no wire loads, and the
replay has no gate delays, so the figure leaves out clock buffers, wires and glitches. These figures predate revision 8cb6918,
which added 97 flip-flops (719 in all) for the committed copy, the staged FRAC_LO, the lock rule's window history and
the fractional flag's delay, and the loop bench has not been run on it.
