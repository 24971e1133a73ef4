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
| outside | in | tc | the detector's last comparison fell outside the phase window, steady at every rising edge of tc and 0 while hold is asserted |
| reg_we, reg_addr[2:0], reg_wdata[15:0] | in | ref_clk | register write port, taken on the rising edge of ref_clk while reg_we is high |
| en_bias, en_osc, en_cp | out | ref_clk | bias, oscillator and pump enables, all equal to CTRL.enable one cycle after the write |
| preset, preset_b | out | ref_clk | filter preset to vpre and its complement |
| hold | out | ref_clk | holds the detector in reset, always equal to preset |
| seg[14:0] | out | tc | band code, thermometer, segment i on when i is at least the band |
| a[2:0], b[1:0] | out | tc | divider word, N = 4A + B |
| band[3:0] | out | tc | band in use |
| lock, cal_fail | out | tc | status flags |
| loss_of_lock | out | tc | status flag, set from the reference domain when tc stops |

Every output comes from a flop. loss_of_lock falls on the tc edge where lock rises.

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
| 5 | SPREAD_RATE | triangle half-period in divided cycles, 3788 to 4166 (33.0 to 30.0 kHz in lock) | 4000 |
| 6 | BAND | band used under band override | 8 |

Values outside these ranges have the defined results below, so no register value can ask for a ratio outside
16 to 29.

| Write | Result |
|---|---|
| NINT below 19 or above 25, compared as 16 bits | held at 19 or 25 |
| SPREAD_DEPTH above 5000, compared as 16 bits | held at 5000 |
| SPREAD_RATE below 3788 or above 4166, compared as 16 bits | held at 3788 or 4166 |
| CTRL bits 15 to 4, FRAC_HI bits 15 to 8, BAND bits 15 to 4 | ignored |
| address 7 | ignored |
| FRAC_LO without a later write of FRAC_HI | no effect on the word |
| FRAC_HI without a write of FRAC_LO since the last one | the word takes the new high bits with the staged low half |
| CTRL spread enable and band override without the commit bit | no effect, because a commit takes them from its own write |
| commit while an earlier snapshot is being computed or transferred | its committed copy is sent once that transfer is acknowledged, and a later commit before then replaces it, so only the last of several such commits is sent |
| a word whose spread would go below 19.0 (NINT 19 with a small fraction and a deep spread) | the spread word is held at 19.0, which flattens the bottom of the triangle |

## Start-up

rst_n resets both domains at once and is released through a synchroniser in each. The reference domain leaves reset
on the first falling edge of ref_clk that samples rst_n high, so a write on the next rising edge is taken (failure
note rtl-reset-first-write). The tc
heartbeat leaves reset on the second rising edge of tc after rst_n rises. The rest of the tc domain stays in reset
until the reference domain releases it.

After reset every enable is low, preset and hold are asserted, the tc domain is held in reset with band 8 and
N = 24, and the reset snapshot (the reset values above) waits to be sent. Setting CTRL.enable raises en_bias, en_osc
and en_cp on the next reference cycle. The pump's bias stays enabled from then on, because it needs over 100 ns to
start.

The reference domain samples bit 3 of a four-bit counter on tc, which changes every 8 tc cycles. After two changes
of that heartbeat it releases the tc-domain reset. The reset is asserted asynchronously and released through two
flops on tc. The last committed snapshot is then sent again, and band search starts only when it has been
acknowledged, so a restart never runs at the reset ratio while the registers hold another word.

If the heartbeat does not change for 128 reference cycles (two windows) while the tc domain runs, the reference
domain asserts the tc-domain reset again and sets loss_of_lock asynchronously. Lock falls at once, preset and hold
are asserted, and band 8 and N = 24 return. The heartbeat's top bit changes every 8 tc cycles and reaches the
count through a synchroniser, so loss_of_lock follows a stopped ring by 123 to 131 reference cycles, as the logic
bench's 128 stops give. The domain is released again after two heartbeat changes, and loss_of_lock holds through
the search until lock rises. Clearing CTRL.enable returns to the reset state and clears
loss_of_lock within three reference cycles, with tc stopped or running.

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

Lock needs two things at once: the count rule and a run of 512 consecutive tc cycles with outside low since the loop
closed. It may rise on any tc edge where both hold, except one where a commit of a new word opens the loop.

The count rule asks for eight consecutive windows that each count 63, 64 or 65 and together count 512 ± 1.
Consecutive windows share their boundaries, so the sum of their counts is the count over 512 reference cycles and
carries the synchroniser's uncertainty of one count only once. The tolerance is one count in 512 (±0.2 %), and a
loop more than two counts in 512 (0.39 %) off its word can't meet it.

The run sees the phase. outside comes from the phase window beside the detector, which flags a comparison where the
reference leads the divided edge by more than 4 VCO cycles or lags it by more than 4 or 5. The modulator's phase
swing stays within ±2 VCO cycles, so a locked loop never leaves the window. A persistent frequency error e moves the
phase by e × 4 ns a cycle. The first pass after hold falls starts while the loop still slews towards its rail, and
the count rule outlasts it. The run must hold off the pass that repeats after each slip, on which the phase starts
again near zero and leaves on the same side, so that a clean run lasts about 5 × 201 ps / (e × 4 ns) cycles at
4.975 GHz (201 ps a VCO cycle). The run of 512 stops that pass from about 0.05 %, where a run of 256 would let it
through up to 0.1 %. The run is counted in registered samples, and lock rises on the edge after the 512th clean
sample.

Below that resolution a lock can rise, and the phase then crosses the window once before it slips. A cycle flagged
outside while locked therefore counts as drift on the next window end, so that a false lock lasts at most one pass
of the phase across the window and one window. The flag waits for the window end because a stopped reference flags
its cycles at once, and it must still be caught as a missing reference, which searches again at any band.

While locked, ilona_lockdet also keeps the signed sum of the count errors (count − 64, clipped to ±8) from the window
after lock rose. A phase-locked loop keeps that sum within the synchroniser's ±1.

| Event while locked | Condition | Result |
|---|---|---|
| loss | a window off by more than 4 that follows another such window or takes the sum past ±3 | lock falls, loss_of_lock rises, search again |
| missing reference | a window still open after 72 tc cycles | lock falls, loss_of_lock rises, search again |
| drift | the sum passes ±3 in smaller steps, or a cycle was flagged outside the phase window since the last window end | lock falls on the window end, loss_of_lock rises, search again or cal_fail |
| timeout | 16 window ends after closing without lock | search again or cal_fail |

The timeout acts on the tc edge after the 16th window end. A lock raised on that window end or on the edge after it
takes precedence, so the loop stays closed without cal_fail, search or lock pulse. A drift or a timeout raises
cal_fail instead of a new search when band override is set, or when the band is 0 or 15 and came from a search for
the word in use. cal_fail opens the loop: preset and hold are asserted and the band is kept. The next commit clears
cal_fail and searches again, and so does a tc-domain reset. loss_of_lock falls when lock rises again.

## Commits during operation

A snapshot that arrives during band search restarts the search with the new word. A snapshot that changes NINT or
FRAC while the loop is closed opens the loop and searches again, because a closed loop would otherwise follow a new
word with vctrl outside its window (the bands overlap by more than a step, so lock alone does not catch it). A
snapshot that changes only the spread settings is applied to the closed loop without a search, and the band counts
as not searched for that word. A snapshot that sets or clears band override, or changes BAND under override, starts
the sequence again.

## Spread

The spread runs while lock is high and CTRL.spread enable was committed. It starts at the top of its triangle when
lock rises. The spread settings of a snapshot (enable, depth through the step, and rate) wait for the word's next
top crossing, where the offset is back at zero, and take effect there, so no commit steps the word. A stop (enable
cleared or a depth of 0) also ends at the top, up to one triangle period (2R tc cycles) after its commit. When lock
falls the spread stops at once. The reference domain works out the step of the triangle with each commit, serially in
35 reference cycles, before the snapshot is sent:

step = ⌊W × D × 64 / (R × 15625)⌋

in units of 2^−36 of the ratio, with W the word {NINT, FRAC} in units of 2^−24, D the depth in ppm and R the
half-period. An offset grows by the step for R cycles and falls by it for R cycles, so the word sweeps from W down to
W × (1 − D × 10^−6) and back. The spread word is W less the offset truncated to 2^−24, and it is split into integer
and fraction every cycle. The subtraction is spread over two registers, and the high 17 bits of W are registered
beside the low 12, so both halves of a new word reach the modulator in the same cycle.

The fraction goes to the modulator, whose input LSB is held at 1 in fractional mode. The modulator runs in integer
mode, with its output held at 0, when FRAC is 0 and the spread is not running or has a depth of 0. The integer part
passes three registers, so that it reaches the divider word with its own fraction. A spread word therefore reaches A
and B four tc edges after it is registered. The flag that selects fractional mode passes two registers beside the
subtraction, so that the modulator changes mode with the first word of the new mode. ilona_divword clamps N to 16 to
29 as a backstop that register values cannot reach.

When the spread stops on a word with FRAC 0, the modulator still holds the carries of the last spread words, and the
integer delay still holds their integer parts. The stop comes at the top, where the last words lie within a step of W. The modulator clears its accumulators but lets its three carry
registers run out through the output, so both pipelines drain together over three cycles. The differenced stages
then sum to zero, and the first stage's residue is rounded to a whole VCO cycle on the way out, with one extra count
when it is at least one half. The phase left by the stop is therefore at most half a VCO cycle. Clearing the
carries at once, as the modulator did before, left N at the spread word's integer for several cycles after the stop
(results under Verification).

## Modules

| Module | Clock | Function |
|---|---|---|
| ilona_reset | ref, tc | rst_n synchronisers, released on the falling edge of ref_clk and on the second edge of tc for the heartbeat |
| ilona_regs | ref, tc | Write port, shadow registers with FRAC_LO staged, committed copy, step of the spread, snapshot kept and carried into tc by request and acknowledge |
| ilona_start | ref, tc | Analog enables, preset and hold, tc heartbeat and watchdog, release of the tc-domain reset, loss_of_lock |
| ilona_flag | tc | loss_of_lock's flop with asynchronous set and clear, the kit's cell in synthesis |
| ilona_window | ref, tc | Window of 64 reference cycles passed to tc as a toggle, tc count of each window, a window that does not end |
| ilona_seq | tc | Waits for the snapshot, runs the search, closes the loop, handles lock events, the timeout and cal_fail |
| ilona_bandcal | tc | Settling, four binary decisions and a fifth for the nearer band, or the override band |
| ilona_lockdet | tc | Lock on eight windows and a clean run of outside, loss, drift and a missing reference |
| ilona_spread | tc | Triangular down-spread on the whole word with its settings taken at the top, and the delay of its integer part |
| ilona_mash3 | tc | MASH 1-1-1 on the fraction, output −3 to +4, drained and rounded into integer mode |
| ilona_divword | tc | N = integer + modulator output, clamped to 16 to 29, registered, A = N[4:2] and B = N[1:0] |
| ilona_ctrl | ref, tc | Top level, and the band code decoded into seg[14:0] |

## Clock-domain crossings

| Signal | From | To | Crossing |
|---|---|---|---|
| rst_n | port | ref | asserted asynchronously, released through one flop on the falling edge |
| rst_n | port | tc | asserted asynchronously, released through two flops on tc, for the heartbeat |
| window toggle | ref | tc | two flops |
| request | ref | tc | two flops |
| snapshot, 70 bits | ref | tc | held still from before request rises until after acknowledge, taken without synchronisers within one reference cycle and two tc cycles |
| acknowledge | tc | ref | two flops |
| heartbeat | tc | ref | two flops |
| loop closed | tc | ref | two flops |
| tc-domain reset | ref | tc | asserted asynchronously, released through two flops on tc |
| loss_of_lock set and clear | ref | tc | asynchronous set and clear of the output flop, released only while the tc domain is held in reset |
| outside | phase window | tc | synchronous to tc, changes one prescaler cycle after a rising edge of tc |

The snapshot's step is written one reference cycle before request rises, and tc takes the copy on the third tc edge
after request rises. The layout flow's constraints bound the snapshot bus at 6800 ps for that reason (Layout flow of
the controller logic, Clocks). The set and clear of loss_of_lock come from two reference flops that never overlap.
The set (the stall flop) is released only when the divided domain is released after a stall, and the clear only
after enable, while that domain is still held in reset. D then equals the forced value, so a release inside the
flop's recovery window can't change the output.

## Simulation

ilona_flag holds the kit's DFFASRHQNx1_ASAP7_75t_R under `SYNTHESIS`, which both syntheses define, and a model with
both asynchronous controls for Verilator and Icarus (failure note rtl-set-clear-flop). A Verilator build of ilona_ctrl
must use `--x-initial-edge`. Without it, a reset held low from time zero gives no
edge on the derived tc-domain reset, and the tc-domain flops stay at zero instead of band 8 and N = 24 until tc
first moves. An event-driven simulator sees the edge from the unknown initial value.

## Verification

The Verilator testbenches in `tests/rtl/` are run by `make test-rtl`, and the Icarus reset test by
`make reset-test`, which prints `reset_unknowns` and fails when it is above 0.

| Testbench | Contents |
|---|---|
| mash_tb | the modulator's noise shaping, mean, range and period, the divider word, and the drain into integer mode after 997 to 1004 cycles, which must end within three cycles and leave the output's sum within half a cycle of the words fed |
| spread_tb | step, triangle top and bottom, 16 ≤ N ≤ 29, the modulator identity on the whole word and the mean N of every window against the triangle, at 20.0, 25 + 1 LSB and 24.05 with 5000 ppm, at 25.99 and at 19.05 (held at 19.0); at 20.0 with 5000 ppm, 1000 ppm committed at the bottom turn, a half-period of 3788 on the way down and a stop on the way down, once by the spread bit and once by a depth of 0: no change of the word above the steepest slope, each setting from the next top, the stop at the top in integer mode, and the sum of N less the words asked within half a VCO cycle; a commit of a new NINT and FRAC, with no word that mixes the old and new halves |
| regs_tb | writes on consecutive cycles, a commit during a transfer followed by another write, a commit between the FRAC halves, commits on consecutive cycles, a burst of 6000 writes with random spacing from a fixed seed at two tc periods in which every word taken in tc must be the state of a commit, the defined results of bad values, and the snapshot sent again after a tc-domain reset |
| ctrl_tb | ilona_ctrl with a stand-in oscillator whose frequency follows the band, locked when the target lies within 6 % of the band, and a stand-in phase window (below): reset and enable with tc still, cold start, a commit 10 % away while locked, a commit inside the band, the spread's mean N, a tc stall, disable and enable without a commit, a commit during the search, a target 1 % and 5 % above band 15, a target below band 0, band override, the lock rule, the timeout race, a reference stop, a disable during a tc stall, and the reset synchronisers |
| reset_tb (Icarus) | every output over 520 reference cycles with tc held still, through reset, after its release and after enable |

In ctrl_tb a locked loop puts each divided edge 100 ps after a reference edge, and its period is longer by a set
number of ps. The stand-in window compares each divided edge with the reference edge before it and flags a lead
above 4 VCO cycles or a lag above 4 (B = 0) or 5, one prescaler cycle after the edge. It takes the nearer side at
every slip, so each slip crosses the whole window, which is harsher than the detector. The lock rule's cases are:
21.0 with the period 4 ps long and 4 ps short (0.1 %), which must give no lock over 50 windows; the same 0.1 % with
outside held low, which must lock on the count rule alone; 1 ps long (0.025 %), which must lock; and outside held
high from the close, released, pulsed once 300 samples later and released, where lock must rise on the 513th edge
after the pulse. In the timeout race outside is released so that lock would rise 1 edge before, on, 1 edge after
and 2 edges after the 16th window end from the close, under override (band 11 at 20.0) and after a search (21.0).
The first three must lock and hold lock over 12 windows with no cal_fail and no search, and the last must give
cal_fail or a search with no lock at all. The reset cases assert rst_n between edges and check every domain at
once, release it after a rising edge, where a write on the next rising edge must be taken, and after a falling
edge, where it must be lost, and check that the heartbeat leaves reset on the second tc edge. Monitors check that
loss_of_lock is low after every edge that raises lock and that the internal resets are released only on their own
clock's edge.

The logic bench (`make logic-bench`, bench `logic` of the sign-off) closes the loop around the C++ model with the
tt parameter file of `tests/cases/model_tt.json`, and prints `cases`, `failures` and `reset_unknowns`. The model's
phase window flags every divided cycle, and the bench drives that flag onto outside before the rising edge of tc
that samples it. A parameter file without the window is refused, because outside tied low would leave the clean run
untested. Every case also checks that N before its clamp stays within 16 to 29 on every tc edge, that vctrl stays at
vpre through every search, and that hold equals preset.

| Case | Judged on |
|---|---|
| cold_start | oscillator silent until enable, lock, output frequency |
| disable_enable | start state without loss_of_lock, relock at the committed word |
| tc_stall | the ring stopped 128 times, at N = 21 and 23.37, at each of the heartbeat's 8 tc cycles and 0 to 3.5 ns after that cycle's divided rise in steps of 0.5 ns: loss_of_lock within 132 reference cycles, start state, relock |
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
| spread_stop_24, spread_stop_20 | 5000 ppm stopped while locked, twice by clearing the spread bit and twice by a depth of 0, 3 µs and 9.5 µs after lock, each run going on until the spread word is back at the word (at most 40 µs after the commit) and 2 µs beyond: the stop at a top crossing with no word change above one step of the triangle, word and offset still after it, the sum of N less the word asked four tc edges earlier, from lock to the end of the run, under half a VCO cycle, N back at the word, lock held |
| override_near_reach | band 15 on a ring whose band 15 tops out at 6.2 GHz and band 0 on a ring whose band 0 bottoms out at 5.0 GHz, each overridden with a word 0.5, 0.8, 1.1 and 1.6 % beyond its reach: lock never rises, cal_fail at the override band |
| override_beyond_reach | band 15 overridden for 25.0 and 24.6 and band 0 for 20.0 and 20.3, on rings scaled so that the band at the pump's limit of vctrl falls 0.02, 0.03, 0.05, 0.06 and 0.08 % short of the word at 16 reference phases each (the enable delayed 0 to 15 reference cycles), and 0.1, 0.2, 0.3, 0.5, 1 and 2 % short at one (344 runs): from the resolution of 0.05 % up lock never rises and the longest clean run while the loop is closed stays below 512; below it every lock falls with loss_of_lock within one pass of the phase across the window (its whole width with the late side of T1 = 5, over the error kept); cal_fail at the override band in every run, and the error kept before cal_fail at least 0.9 of the share |
| timeout_window_search, timeout_window_override | 22.0 after a search and under override of band 8, the pump's tables scaled from 0.1 down in steps of 0.002 until lock comes within half a window of the 16th window end after the close, and from there the enable also delayed 0 to 63 reference cycles: a lock on that window end and one on the edge after it are found, every lock from one edge before it holds for 12 windows with no cal_fail and no search, and every run without lock opens the loop on the edge after the window end, with cal_fail under override and for a search without it |
| depth_cut_at_bottom, rate_change_at_bottom | locked at 20.0 with 5000 ppm and a half-period of 4000, a commit of 1000 ppm or of a half-period of 3788 whose snapshot lands within 4 tc cycles of the bottom turn: no word change above one step of either triangle, the old triangle on to its top at its own depth, the new one from that top crossing with the offset at zero and then one new step, with the swing and period set |
| spread_rate_range | SPREAD_RATE written 0, 3787, 3788, 4166, 4167, 9999 and 65535 at 23.5 with 1000 ppm: every triangle period over 100 µs of lock, counted in divided cycles from one top crossing to the next, within 30 to 33 kHz at 250 MHz and twice the rate held |
| commit_sweep | 64 new words committed during band search, at phases in every eighth of the tc cycle, and one from lock, each with its own high 17 and low 12 bits: every word in the spread register is the word of a commit |

In ref_stall the bench delays every reference edge of the model by 10 µs and records the model's phase over the stop,
because the phase record's knots at a quarter reference period keep the model's steps short. Without them the model
integrates the 10 µs in one step with the pump's current of its first instant, drives vctrl far below ground and
counts no divided edge. Six cases (calibration_failure, band15_inside, band15_above, commit_beyond_band,
override_near_reach and override_beyond_reach) scale or narrow the model's bands to build a condition that the real
ring, whose bands reach every legal word, can't give. The two timeout_window cases weaken the pump to about 0.06 of
its current only to move lock onto the timeout's window end. The window ends move against the loop by about one tc
edge for each reference cycle of delay in the enable, because the loop starts from the enable and the windows from
reset.

Beyond the reach the clean run holds lock off on its own. A count rule of six or seven windows in place of eight
passes every case. A run of 256 in place of 512 fails override_beyond_reach, where lock rose in 50 of the 256 runs
at 0.05 to 0.08 % (14 of 16 phases at 0.05 % beyond band 15 at N = 25.0), and the two timeout_window cases, whose
sweep then finds no lock on the window end. The RTL that ignores outside once locked fails override_beyond_reach
too: its false locks below the resolution last up to 41.6 µs (7.15 passes), and 88 runs end without cal_fail
within 40 µs of the commit. These variants were built by hand from the RTL of revision d88d8dd and run on
`tests/cases/model_tt.json` of revision 1c47e14.

### Results

RTL testbenches (`make test-rtl`, Verilator) on revision dc6d0d7: 226 checks, none failed. The RTL of revision
09e1f0f fails the new spread cases (a word change of 1,676,042 LSB, 5000 ppm of 20.0, at the bottom turn, against
444 here, and one word 0x15abc456 that took the new high 17 bits with the old low 12), and with its timeout rule the
race on the window end itself raises lock and then cal_fail or a search.

| Case | Revision 70e261b |
|---|---|
| 0.1 % slow and fast at 21.0 | no lock over 50 windows, two searches again each |
| 0.1 % slow with outside held low | lock on the count rule |
| 0.025 % slow | lock |
| run after the last outside sample | lock on edge 513 |
| timeout race, lock 1 edge before, on and 1 edge after the 16th window end | lock held, no cal_fail, no search, with and without override |
| timeout race, lock 2 edges after | cal_fail under override, a search without, no lock |
| reference stop | loss_of_lock 32 tc cycles after the last reference edge |
| spread settings at the bottom turn | largest word change 444 LSB a cycle (the slope at a half-period of 3788 is 443), each setting from the next top |
| spread stop on the way down | at the top 5681 cycles after the commit, sum of N less the words asked −0.202 VCO cycles |

The figures below come from the logic bench of the clean-clone CI run of revision dc6d0d7, on
`tests/cases/model_tt.json` as `make model-case` wrote it from the model bench at tt on revision 21716ea, with the
phase window measured on transistors (up_s 69.7 ps, down_s 96.3 ps). They are the model's, and all 29 cases passed
in 8.1 CPU seconds with reset_unknowns 0.

| Case | CI run of dc6d0d7 |
|---|---|
| cold_start | lock 5.70 µs after enable, where outside tied low gave 5.67 µs |
| band15_inside | lock 6.43 µs after enable, where outside tied low gave 5.38 µs |
| tc_stall | loss_of_lock at most 131 reference cycles after the ring stopped (limit 132) |
| ref_stall | loss_of_lock 15 to 71 tc cycles after the last reference edge (limit 75), relock at most 5.76 µs after the reference returned |
| spread_stop_24, spread_stop_20 | stops 20.48 to 26.98 µs after their commits, 8 of 8 at a top crossing, largest word change 504 and 420 LSB a cycle (one step each), worst phase step −0.001 VCO cycles at each word |
| override_beyond_reach | no lock in 344 runs from the resolution of 0.05 % up, 88 false locks below it (the longest 2.54 µs), each ended with loss_of_lock, cal_fail at the override band in 344, longest clean run 187 to 232 cycles at 0.1 % and 9 to 12 at 2 %, error kept 0.98 to 1.02 of the share |
| timeout_window_search | lock on the 16th window end (pump at 0.060, enable delayed 51 cycles) and on the edge after it (0.058, 19 cycles), both held, over 419 runs |
| timeout_window_override | lock on the window end (pump at 0.060, 25 cycles) and on the edge after it (0.058, 16 cycles), both held, over 416 runs |
| depth_cut_at_bottom | snapshot on the bottom turn, 1000 ppm from the top crossing 4000 cycles later, largest word change 420 LSB (one step 420) |
| rate_change_at_bottom | snapshot on the bottom turn, tops 7576 cycles apart from the top crossing on, largest word change 443 LSB (one step 443 at 3788) |
| spread_rate_range | 7576 cycles a period (32.999 kHz) for 0, 3787 and 3788, and 8332 (30.005 kHz) for 4166, 4167, 9999 and 65535, the same timed |
| commit_sweep | 64 commits during search at every eighth of tc cycles of 3.35 to 5.03 ns and one from lock, no word in the spread register that no commit holds among 8515 |

With the RTL of revision 09e1f0f in the bench of revision 90c968d seven cases fail. Both spread stops end 0.17 µs after their
commits with a word change of 1,470,187 LSB at 24.0 and 1,225,574 at 20.0, both bottom-turn cases change the word
by 1,676,462 LSB, both timeout_window cases open the loop on the window end itself, and commit_sweep finds 64 words
during the search and one from lock that mix two commits. With outside tied low in `bench_top.sv` on revision
90c968d, override_beyond_reach raises lock in 12 of its 24 runs, all of those at 0.1 to 0.3 %, and the
timeout_window cases find no lock on the window end. These runs were made by hand.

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
| 2 to 6 | ref_clk, rst_n, tc, outside, reg_we |
| 7 | reg_addr |
| 8 | reg_wdata, hexadecimal |
| 9 | outputs, hexadecimal: en_bias, en_osc, en_cp, preset, preset_b, hold, lock, loss_of_lock, cal_fail, seg, a, b, band from bit 32 down |

outside changes 1 ps ahead of the rising edge of tc that samples it, and never ahead of the change before it. A
replay without gate delays would otherwise race the tc flops against it.

`benches/logic/activity_tb.v`, built by `make` into `build/logic/activity_tb.vvp` with the synthesised netlist and
the platform's RVT cell models, replays the stimulus in Icarus and dumps the netlist's nets and every cell's pins
over the span. Before each new time it compares the netlist's outputs with the RTL's and prints
`activity_mismatches`. OpenSTA then reads the dump with `read_vcd` (`benches/logic_power.tcl`).

In the loop bench's run at tt on revision 0bf2b1b the replay matched the RTL at all 38,472 comparisons, the dump
annotated all 13,557 pins, and `report_power` with the typical RVT libraries gave 0.307 mW, of which 0.239 mW is in
the 622 flip-flops and 0.068 mW in the combinational cells. The netlist has no clock tree and no wire loads, and the
replay has no gate delays, so the figure leaves out clock buffers, wires and glitches. These figures predate revision 8cb6918,
which added 97 flip-flops (719 in all) for the committed copy, the staged FRAC_LO, the lock rule's window history and
the fractional flag's delay. `make synth` on revision 70e261b maps 753 flip-flops in 622 µm², with the clean run,
the reset synchronisers, the spread's settings in use and the word's high bits, and the loop bench has not been run
on either revision. The netlist of revision 70e261b, with its hand-placed flop of loss_of_lock and the falling-edge
flop of the reset synchroniser, replayed the stimulus of `logic_bench PARAMS --stimulus FILE` in activity_tb with no
mismatch in 39,510 comparisons, from reset through lock and the whole triangle period. That replay was run by hand
with the dump cut to the span's last 63 ns, and no power figure was taken from it. With outside in the stimulus, on
revision 90c968d and the parameter file with the window added by hand, the same replay gave no mismatch in 39,632
comparisons. The window flags one divided cycle before lock in that run, and with the flag cleared in the stimulus
the replay gave 26,877 mismatches.
