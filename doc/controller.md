# Controller logic

The controller logic runs on the divided clock tc, except for its register port and start-up, which run on the
reference so that they work before the ring does. Only the modulator (`rtl/ilona_mash3.sv`) and the divider word
(`rtl/ilona_divword.sv`) are written so far. The other modules are described here as they must be built.

## Ports of ilona_ctrl

| Port | Direction | Clock | Description |
|---|---|---|---|
| ref_clk | in | | 250 MHz reference |
| rst_n | in | | asynchronous reset, active low |
| tc | in | | divided clock from the A counter |
| reg_we, reg_addr[2:0], reg_wdata[15:0] | in | ref_clk | register write port |
| en_bias, en_osc, en_cp | out | ref_clk | bias, oscillator and pump enables |
| preset, preset_b | out | ref_clk | filter preset to vpre |
| hold | out | ref_clk | holds the detector in reset while the preset is asserted |
| seg[14:0] | out | tc | band code, thermometer, segment i on when i is at least the band |
| a[2:0], b[1:0] | out | tc | divider word, N = 4A + B |
| band[3:0] | out | tc | band in use |
| lock, loss_of_lock, cal_fail | out | tc | status flags |

## Registers

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 spread enable, 2 band override, 3 commit |
| 1 | NINT | integer word, 19 to 25 |
| 2 | FRAC_LO | fraction, bits 15 to 0 |
| 3 | FRAC_HI | fraction, bits 23 to 16 |
| 4 | SPREAD_DEPTH | depth in ppm, 0 to 5000, larger values held at 5000 |
| 5 | SPREAD_RATE | triangle half-period in divided cycles, 3788 to 4167 |
| 6 | BAND | band override value |

## Modules

| Module | Clock | Function |
|---|---|---|
| ilona_regs | ref | Write port, shadow registers, and the snapshot of a commit carried into tc by request and acknowledge |
| ilona_start | ref | Analog enables and preset from reset, tc heartbeat watchdog, release of the divided-domain reset |
| ilona_window | ref | Count window of 64 reference cycles, passed to tc as a toggle |
| ilona_seq | tc | Band search, loop closing, lock, spread, search again after loss of lock |
| ilona_bandcal | tc | Binary search over four bits and a fifth window that keeps the nearer band |
| ilona_lockdet | tc | Lock after 4 windows of 64 ± 1 cycles, loss of lock after 2 windows off by more than 4 |
| ilona_mash3 | tc | MASH 1-1-1 on the fraction, input LSB held at 1 in fractional mode, output −3 to +4, 0 in integer mode |
| ilona_divword | tc | N = NINT + modulator output, clamped to 16 to 29, registered, A = N[4:2] and B = N[1:0] |
| ilona_spread | tc | Triangular down-spread of 0 to 5000 ppm on the whole word {NINT, FRAC} |
| ilona_ctrl | both | Top level, and the band code decoded into seg[14:0] |

The modulator registers its carries in a pipeline, so a word reaches A and B two tc cycles after it is applied.

## Lock detection

A window count within 64 ± 1 does not prove phase lock. With the band held and vctrl at a rail, a loop that runs
a few percent slow still counts 61 or 62 a window, which the loss-of-lock threshold of 4 does not catch, and a
target just above the reach of band 15 counts 63 or 64 and would raise lock. ilona_lockdet therefore also keeps
the signed sum of the count errors since lock. A phase-locked loop keeps that sum within the synchroniser's ±1, so
when its magnitude exceeds 3 lock falls, loss of lock rises and ilona_seq searches again, or raises cal_fail when
the search ends at band 0 or band 15 and the sum still grows. The logic bench must hold a case that commits a new
word 10 % away while locked, and a case with a target 1 % above band 15, and both must end with lock low.

## Restart

The reference domain keeps the last committed snapshot, NINT, FRAC and the spread settings. After every release
of the divided-domain reset (enable cleared and set again, or a tc heartbeat that stopped for two windows) it sends
that snapshot again, and band search starts only once the snapshot has been acknowledged. A restart must never
fall back to the reset ratio of N = 24 while the registers hold another word. The logic bench must hold a restart
case that commits N = 20, locks, clears and sets enable without a commit, and checks the output frequency against
5.0 GHz after relock.
