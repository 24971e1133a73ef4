Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan and
worked concrete cases through it by hand. The table keeps each finding that held, with the case that fails, how
much it costs, what was changed, and the test or run that covers it. Findings R1 to R12 come from the first review.
S1 to S3 come from a second reading of the plan and the specification, checked where possible by the shortest
simulation that shows them. V1 to V7 come from the review of the first closed loop on its netlists, benches and
waveforms, W1 to W4 from a review of the revised plan, and X1 to X14 from a review of the loop at every corner, its pump at the crossings of the specification's ranges, its controller on cases of its own and its model on words, targets and spread settings outside its fixed lists. Y1 to Y13 come from a review of the signed-off release (revision ed4800f) on a
clean-clone CI run alone, on its netlists and benches, and on runs outside CI: the pump over 80 seeds of its own and
with its amplifier and idle buffer cut open, the controller on cases of its own, the model on words, targets,
spread settings and pump scales outside its lists, and the project tried as a new user would. Z1 to Z6 come from a
review of the plan's second release. U1 to U5 come from a review of the phase-true lock (revision 1d03e59) on a
clean-clone CI run alone, on the window cell's netlist and on runs outside CI: the window with doubled wires and at
the crossings, its hold races over mismatch seeds, the logic bench's band overrides at 16 reference phases, shorter
lock runs, the model with a mismatched pump and long spread runs, and ring stops. T1 comes from a closed-loop run of
the controller at both ends of SPREAD_RATE's range. A part that is not built yet names the test that it will get, and its case
stands in ``signoff/pending`` until that test runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A sequencer clocked by tc, which only a running ring makes, never sees the enable after reset, and a disable
       stops the logic that must enable the ring again. A stalled tc leaves lock asserted.
     - Blocks start-up and relock
     - Enables, preset, band 8 and N = 24 come from the reference domain. The tc domain stays in reset until tc is
       seen toggling, and a heartbeat watchdog drops lock and restores the start state.
     - ``logic`` bench cases cold_start, disable_enable and tc_stall around the model, and the Icarus reset test with
       tc held still (``reset_unknowns``).
   * - R2
     - Band search aimed at NINT times the reference and kept the lower band, so a word with a large fraction needed
       vctrl outside the window, and cal_fail judged at vpre refused a word the ring covers.
     - Blocks lock at the ends of the range
     - Search runs the modulator at the programmed word over 128 reference cycles, a fifth decision keeps the nearer
       band, and cal_fail rises only when the closed loop at band 0 or 15 fails to lock.
     - ``model`` bench task lock at every corner (4.975 GHz, 6.4 GHz, a word in the top third of a step and one
       midway between two bands, each with its settled vctrl), and ``logic`` bench cases band15_inside and
       band15_above.
   * - R3
     - A binary bank with a 2.3 to 1 span has a top step of 10 to 11 % at ss, so 12 % of fine tuning overlaps the
       next band by far less than 30 %.
     - Blocks band overlap
     - Fifteen graded thermometer segments with equal frequency ratios, band 0 placed from the ff run.
     - ``ring`` bench, ``overlap_pct``, ``f_low_ghz`` and ``f_high_ghz`` at every corner and with doubled wire loads.
   * - R4
     - C1/C2 of 12 with the C3 pole and the sampling delay leaves 33 to 49 degrees of phase margin.
     - Costs margin
     - C1/C2 near 30 and the R3 C3 pole near 200 MHz. With 40 uA, 5.5 kohm, 30 pF, 1 pF, 4 kohm and 0.2 pF the
       linear loop with half a reference period of delay has 53 to 63 degrees for a gain of 2.5 to 5 GHz/V and
       passives at 0.8 to 1.2 times their value.
     - ``model`` bench ``phase_margin_deg`` at every corner, and the ``loop`` bench's ``model_error_pct``, which
       compares the model with the transistor settling run on a 20 ps step at every corner (1.38, 1.60 and 4.40 %
       at tt, ss and ff in the CI run of 38a8d55).
   * - R5
     - With tc as the counters' only output the load either takes a word computed in the same prescaler cycle or
       comes one edge late, so 24 followed by 27 counts 27. A free-running B counter raises its terminal count again
       on a load edge.
     - Blocks the count and fractional lock
     - Look-ahead load decode, tc a flop rising on the load edge, the B counter holding at its terminal state, and
       load taking priority in the modulus flop.
     - ``divider`` bench with A and B from a sequencer on its own tc, every ratio from 16 to 29 and every change of
       B, at a short and a long output delay.
   * - R6
     - Spread subtracted from the fraction alone wraps at NINT 20 and FRAC 0 and sweeps 5 % up.
     - Blocks spread
     - Spread applies to the whole word, split into integer and fraction every cycle.
     - ``model`` bench task spread and ``logic`` bench cases spread_20 and spread_25_lsb, on the mean N of every
       window against the triangle and 16 to 29 on every cycle.
   * - R7
     - A configuration that crosses by a bare toggle loses a second write inside one divided period and can tear
       the fraction.
     - Blocks lock after register writes
     - Shadow registers, a commit bit and a request and acknowledge snapshot, with a pending write retried.
     - ``logic`` bench cases burst_search and burst_locked, and the register test of ``make test-rtl``.
   * - R8
     - Without dither the MASH is periodic on words such as 1/16 and 17/32, and the worst fractional spur reaches
       -25 dBc.
     - Blocks the fractional spur
     - The modulator input LSB is held at 1 in fractional mode.
     - Verilator test of the modulator (mean and range), and the ``model`` bench's spur sweep over 64 fixed words
       at the worst pump seed (``frac_spur_dbc``).
   * - R9
     - The random pump budget left out the systematic error that adds to every seed.
     - Blocks the random mismatch row
     - Random sigma at most (8 % - s)/3, with the units of all four matched groups counted and the instance count
       carried into the loop's CPU time.
     - ``pump`` bench printing the error at both window ends, the ``pump_mismatch`` bench over 20 fixed seeds, and
       the ``loop`` bench printing its FinFET count and CPU time per simulated nanosecond.
   * - R10
     - A model error taken from the preset start measures the preset's frequency error, and at N = 25.6 the
       modulator's pattern buries the 20 ps step.
     - Blocks model agreement
     - The settling run is integer at N = 25, and the step response is recorded only after it has settled. A short
       fractional run gives the per-cycle counts.
     - ``loop`` bench records the residual and 100 cycles after the step. The comparison with the model is not
       built yet.
   * - R11
     - The loop bench repeated the model bench before a deck of over 30 minutes, and could exceed an hour with
       several hundred pump units.
     - Costs CI time
     - The loop bench measures only the block figures it needs, and its form follows from a timed slice of the
       whole deck at ss.
     - The timed slice in the README and the per-bench CPU minutes of a whole CI run.
   * - R12
     - During band search the ring can run far above 7 GHz, where a failing prescaler feeds the search false counts.
     - Blocks lock at ff
     - The prescaler must divide correctly at band 15 and 0.45 V at every corner.
     - ``ring`` bench, ``prescaler_miscounts``, at every corner.
   * - S1
     - Locked at 5.0 GHz, a commit of 5.5 GHz leaves the band as it was and vctrl at its rail, about 3.6 % slow.
       Each window counts 61 or 62, the loss-of-lock threshold of 4 is never crossed, and lock stays high. A target
       1 % above band 15 counts 63 or 64 and raises lock where cal_fail belongs.
     - Wrong frequency with lock asserted
     - Lock detection also sums the signed count error since lock, and drops lock and searches again, or raises
       cal_fail at band 0 or 15, once the sum passes 3.
     - ``logic`` bench cases commit_away (a commit that changes the word opens the loop and searches again) and
       band15_above (the sum of count errors raises cal_fail).
   * - S2
     - After enable is cleared and set again without a commit, or after a tc stall, the divided domain restarts
       at its reset ratio of 24 while the registers hold 20, and the PLL locks at 6.0 GHz with lock high.
     - Wrong frequency after a restart
     - The reference domain keeps the last committed snapshot, resends it after every divided-domain reset, and
       band search waits for its acknowledge.
     - ``logic`` bench case restart, which checks the output frequency against 5.0 GHz after relock.
   * - S3
     - At ss the loop closes with the reference nearly a period ahead, up stays on for most of several cycles and
       vctrl overshoots to about 0.55 V, so the ring at band 15 runs above 7 GHz, where the divider is not checked.
       A divider that drops edges there keeps up on and latches the loop high.
     - Can latch the loop at a rail
     - The whole divider must count correctly on the ring at band 15 with vctrl at the pump's upper limit at every
       corner. The prescaler alone reaches far above the ring's top, and the ring bench runs the whole divider
       there (0 miscounts at every corner in the CI run of 38a8d55, at 8.99, 7.29 and 10.73 GHz).
     - ``prescaler`` bench ``fmax_ghz``, ``ring`` bench ``f_b15_top_ghz`` (band 15 at 0.6 V), and ``ring`` bench
       ``top_miscounts`` with the whole divider on the ring at band 15 and the pump's upper limit.
   * - V1
     - The transistor run enabled the pump 50 ps before closing, and the pump's bias needs over 100 ns to start, so
       the judged cycles pumped almost nothing and the sign test passed on noise.
     - Judges nothing
     - The transistor run starts from an operating point with bias and pump enabled and the detector held, closes
       on the first judged reference edge, and judges every cycle over 20 ps on sign and on its charge against the
       pump current times the error.
     - ``loop`` bench ``judged_cycles``, ``wrong_sign``, ``wrong_charge`` and ``worst_charge_ratio``, with unit tests
       that catch a halved or doubled charge and a swapped sign.
   * - V2
     - The filter was sized for 3.6 GHz/V, while the ring gave up to 8.9 GHz/V and the loop crossed over at 6 to 10
       MHz with under 50 degrees near the top of the window.
     - Costs phase margin, misses the 5 MHz loop
     - The converter's control device was made linear (degenerated slvt) and the filter recomputed for a 5 MHz
       crossover (R1 3.2 kohm, C1 50 pF, C2 0.85 pF, R3 3.2 kohm, C3 0.17 pF).
     - ``model`` bench ``phase_margin_deg`` and ``crossover_mhz`` at every corner, and the design tables of the
       loop filter's reference page.
   * - V3
     - The settling runs settle a few ps early, and the idle sources share charge with vcp at every switch-on.
     - Costs spur and fractional linearity
     - The offset is printed at every corner, and the pump's leakage and shared charge come from pump-only runs
       into the model.
     - ``loop`` bench ``static_offset_ps``, ``model`` bench parameter file (``pump.leak_a``, ``pump.share_c``) and
       ``frac_spur_dbc``.
   * - V4
     - 24 units a group give the pump's up/down difference a sigma near 5.8 %.
     - Blocks the random match row
     - 96 units in each of the four groups, each over 75 mV of degeneration: rms 2.88 % over the seeds, worst
       4.91 % at tt.
     - ``pump_mismatch`` bench ``mismatch_pct`` over 20 fixed seeds (row pump_match_random).
   * - V5
     - Nothing in CI guards the whole divider at band 15 with vctrl at the pump's upper limit.
     - Unguarded case
     - The locked row divider_top_count holds it.
     - ``ring`` bench ``top_miscounts``, with ``top_vctrl_v``, ``top_ring_ghz`` and ``top_cycles_judged``.
   * - V6
     - Over the fixed seeds the pump current at vpre ranges from 0.5 to 89 uA, because the bias and the pump's
       mirror rest on a few small devices in weak inversion.
     - Blocks lock in a real sample
     - The bias's core and mirrors in groups of 24 degenerated units and the pump's sink bias in 24 diode units:
       15.2 % at tt, and 54.1° of phase margin at ff with the lowest-current seed.
     - ``pump_mismatch`` bench ``current_spread_pct`` (row pump_current_random), and the ``model`` bench's
       phase margins of the lowest and highest current seeds.
   * - V7
     - The converter's noise, which the ISF at the stage outputs can't see, was 13 to 15 dB above the ring's own.
     - Blocks jitter
     - Converter diodes at a quarter of the ring's bias devices and a degenerated control device, about 8 dB
       quieter at 1 MHz. The model carries the converter's noise through the ring's gains from vbn and vbp.
     - ``model`` bench ``jitter_int_ps`` with each source's share.
   * - W1
     - During band search the biased pump dragged vctrl about a band step from vpre through the preset.
     - Blocks band search
     - The detector has a hold input that keeps it in reset while the preset is asserted, and the model takes the
       preset's source resistance.
     - ``hold`` bench (detector, pump, filter and bias with the divided clock 5 % fast), and the ``logic`` bench's
       check of vctrl at vpre through every search.
   * - W2
     - The integer part reached N two or three cycles before the fraction's carries, so every crossing of an
       integer under spread stepped the phase by about 0.5 ns.
     - Blocks the spread profile
     - The integer part passes through a delay equal to the modulator's latency.
     - ``logic`` bench case spread_24_05, the spread test of ``make test-rtl``, and the ``model`` bench task spread.
   * - W3
     - The model bench can't repeat every block run and a settling run within its first budget.
     - Costs CI time
     - The pump's offset and leakage come from pump-only runs and the band table from one transient a band.
     - The ``model`` bench's CPU minutes a corner in the README.
   * - W4
     - A pump of 150 units a group would take the transistor deck to about 1,100 FinFETs.
     - Costs CI time
     - The transistor run takes about 50 points an oscillator cycle, and its FinFET count and CPU rate are printed:
       1,029 FinFETs with the 96-unit pump, 7.2 to 9.2 CPU s per simulated ns, 20 to 26 CPU minutes a corner.
     - ``loop`` bench ``finfet_count`` and ``cpu_s_per_ns``.
   * - X1
     - At slow devices, 100 °C and 0.665 V the replica amplifier's n-input pair worked in triode near 0.45 V. Its gain
       fell to 14.6 dB (8.7 dB with the passives at 0.8) and the mismatch reached 5.14 % at that crossing.
     - Misses pump_match at a crossing
     - The pair works into slvt pmos diodes and two mirrors drive vbp, so vbp may sit below the inputs. The least
       gain over 0.25 to 0.45 V is 31.7 dB (ss, passives at 0.8), the least phase margin 42.7° (ff) and the
       start-up at most 356 ns (ss at −40 °C).
     - ``pump`` bench rows pump_match, pump_match_cold, pump_match_hot_low, pump_match_fast_passives and
       pump_match_slow_passives; gain, phase margin and start-up from ``benches/dev/pump_dev.py`` (pump reference
       page, section Replica amplifier).
   * - X2
     - The idle up node rested at the supply and the idle down node at ground, so the off switches leaked 69 nA at
       100 °C and each switch-on shared +1.86 fC (up) and −1.33 fC (down) with vcp.
     - Costs offset, spur and fractional linearity
     - Idle gates steer each source into vidle, which a unity-gain buffer holds at vcp. The leakage falls to 0.4 nA
       and the down charge to 0.12 fC at most. The up charge falls about sixfold, to −0.30 fC, not the tenfold asked:
       an ideal buffer left it unchanged, and it equals about 7 ps of up current, below what the bench resolves.
     - ``pump`` bench ``share_up_fc``, ``share_down_fc`` and ``idle_leak_na`` at every corner and crossing; ``loop``
       bench ``static_offset_ps`` and ``ref_spur_dbc``; the ``model`` bench's ``pump.share_c`` and ``pump.leak_a``.
   * - X3
     - The preset divider's 2.2 kΩ was sized for 31 pF, and with C1 at 50 pF (60 pF at ss) vctrl was still 28 mV
       short at the controller's 512 ns at ss.
     - Risks a wrong band at ss
     - The divider's halves are 1 kΩ each (0.5 kΩ of source), so vctrl reaches 1 % of vpre from a cold enable
       within 467 ns at ss and 293 ns at ss with the passives at 0.8. The model's cold start begins with every filter
       node at 0 V and fails otherwise.
     - ``benches/dev/pump_dev.py`` preset runs at every corner and crossing (pump reference page, section Preset
       source); ``model`` bench task lock; ``hold`` bench ``held_shift_mv``.
   * - X4
     - A reference that stopped while locked was never flagged, because the window counts saturated and the tc
       watchdog ran on the reference clock.
     - Blocks loss-of-lock
     - While locked, a window still open 72 tc cycles after it began drops lock and raises loss_of_lock from the tc
       domain, within 75 tc cycles of the last reference edge, and a new search starts.
     - ``logic`` bench case ref_stall (eight 10 µs stops).
   * - X5
     - The two halves of FRAC reached the shadow word separately, so a commit between them took a half-written word,
       and over 36 write spacings one torn word reached the modulator.
     - Blocks a clean word update
     - FRAC_LO is staged until FRAC_HI is written, a commit copies the registers into a committed copy that nothing
       else changes, and one transfer is sent per commit (a later commit replaces one still waiting).
     - ``logic`` bench cases commit_between_halves and word_spacing (36 spacings).
   * - X6
     - Stopping the spread at a word with FRAC 0 cleared the fraction's carries while the integer pipeline still
       carried spread words, so the phase stepped by 3.5 VCO cycles at 24.0.
     - Costs a phase hit at each spread stop
     - The fractional-mode flag is delayed with its word, the carries run out, and the first stage's residue is
       rounded. The worst step is +0.25 VCO cycles at 24.0 and −0.17 at 20.0.
     - ``logic`` bench cases spread_stop_24 and spread_stop_20.
   * - X7
     - Lock was judged on windows of 64 ± 1, a ±1.6 % tolerance, so a band override 1.6 % outside reach raised lock.
     - Costs the meaning of lock
     - Lock needs eight consecutive windows of 63 to 65 that together count 512 ± 1 (±0.2 %).
     - ``logic`` bench case override_near_reach (0.5, 0.8, 1.1 and 1.6 % above band 15 and below band 0); the
       ``model`` bench's ``lock_time_us``.
   * - X8
     - The jitter left out the filter's resistors (about 0.97 ps at tt) and counted the pump's noise over the sum of
       the up and down pulses.
     - Understates jitter_int
     - R1 and R3 from a ``.noise`` run of the filter at the corner are the fifth source, and the pump's on-time is
       the overlap of up and down.
     - ``model`` bench ``jitter_int_ps`` with five shares; unit tests of a known resistor noise (``make test-model``,
       ``tests/test_noise.py``).
   * - X9
     - The fractional spur came from one 262 µs record, and the line finder skipped the first 30 kHz, so a −40 dBc
       tone at 15 kHz read −142 dBc.
     - Understates frac_spur
     - Records of 524 µs at 1.9 kHz, the line finder from 9.5 kHz, and the eight worst runs carried on to 2.1 ms
       after lock.
     - ``model`` bench ``frac_spur_dbc``; unit test with −40 dBc tones at 15 and 230 kHz (``make test-model``).
   * - X10
     - The spread profile was judged at 5000 ppm alone, with an error floor of about 80 ppm.
     - Misses spread_profile at shallow depths
     - The floor was the measurement's: 64-cycle windows carry the modulator's phase at their ends. Windows of 512
       cycles, and the worst over 1000, 2500 and 5000 ppm at 30, 31.5 and 33 kHz on four words.
     - ``model`` bench ``spread_error_pct``.
   * - X11
     - Lock time was judged at three targets, and 115 targets gave a worse figure.
     - Understates lock_time
     - The worst over 32 targets from 4.975 to 6.4 GHz and two more, each a cold start from an empty filter.
     - ``model`` bench ``lock_time_us`` with ``lock_target_ghz``.
   * - X12
     - The logic bench's parameter file predated the pump of unit groups.
     - The logic was judged around another pump
     - The file is written again by ``make model-case`` from the final design, and the logic bench was run on it.
     - ``make model-case``; ``logic`` bench.
   * - X13
     - The pump_mismatch seeds were drawn in netlist order, so an added device reshuffled every offset.
     - Costs margin on pump_match_random
     - Each device's offset comes from a generator seeded by the seed number and a SHA-256 of its instance name, and
       the bench prints the rms and 3σ of the mismatch and the current beside the worst.
     - ``pump_mismatch`` bench; ``tests/test_blocks.py``.
   * - X14
     - A whole CI run took 5.3 CPU hours with time-outs of one and a half to two times each bench's CPU time.
     - Risks every landing
     - Every time-out is at least four times the bench's CPU minutes at its slowest corner, the ring bench runs only
       what a row reads at doubled wire loads, and the planted pump fault no longer runs into time-outs. The whole
       run stays above three CPU hours: 7.32 in the clean-clone CI run of 38a8d55 beside other runs, about 5.6 from
       the benches' figures alone, and it stands in ``signoff/pending`` as ci_cpu_hours.
     - CPU minutes of each bench per corner and of a whole CI run, in the README.
   * - Y1
     - Over 80 seeds of its own at tt the pump's random mismatch has an rms of 2.92 % and a 3σ of 8.95 %, one seed at
       8.42 %, where the project's 20 seeds give 2.33 % and a worst of 4.29 %. The replica amplifier adds 0.87 % rms
       (its offset has σ 21 mV), which no figure reported.
     - Costs yield on pump_match_random
     - Groups of 128 units with 112 mV of degeneration on the sinks and 75 mV on the sources (the most that the
       source's headroom at 0.45 V, 100 °C and 0.665 V allows), and a replica amplifier of eight-unit pairs with
       degenerated mirrors. Over 100 seeds the mismatch has an rms of 2.38 % and a 3σ of 7.44 %, the worst seed
       5.34 %, and the amplifier's offset a σ of 9.2 mV (largest 32.6 mV), against 21 mV.
     - ``pump_mismatch`` bench over seeds 1 to 100, rows pump_match_random and pump_match_3sigma, with the
       amplifier's offset printed (pump reference page, section Random mismatch).
   * - Y2
     - The idle buffer that holds vidle at vcp has 1.4 dB of loop gain at ss and an offset σ of 30 mV, so each
       switch-on shares 2.7 fF times that offset (−0.55 fC on seed 2011 at tt, about 12 ps of static offset).
     - Costs static offset and spur on most seeds
     - A two-stage buffer: a pair of sixteen units a side into degenerated loads, and an 80 µA output stage that
       carries a whole source's current. Its loop gain is 35.4 dB or more over the window at every corner and
       crossing, its offset has a σ of 5.5 mV over 100 seeds (largest 16.3 mV), and that seed shares 0.18 fC up and
       0.16 fC down at switch-on, 0.06 fC more than the nominal pump.
     - ``pump_mismatch`` bench (worst vidle − vcp and that seed's shared charge), ``benches/dev/pump_dev.py`` at every
       corner and crossing for the loop gain (pump reference page, section Idle buffer).
   * - Y3
     - Lock was a frequency count through a synchroniser, so an override 0.30 % beyond reach raised it for 4.6 µs,
       and it rose on the controller's schedule whatever the loop did (at ss with the pump at 0.2 of its current the
       phase settled 0.13 µs after lock rose).
     - Costs the meaning of lock
     - A phase window beside the detector (``phasewin``, 72 FinFETs) samples up and dn on the prescaler's edges and
       flags a cycle whose reference leads by more than the prescaler's last cycle (4 VCO cycles) plus up_s or lags
       by more than its first cycle (5 or 4 VCO cycles) less down_s. Its narrowest side (late, B = 0, ss, 6.4 GHz)
       is 501 ps, 1.6 times the modulator's swing of 2 VCO cycles, and every other side at least 1.69 times. Lock needs 512 consecutive clean tc cycles beside the count rule, and may rise on
       any tc edge. A persistent error of 0.1 % crosses the window in at most about 452 cycles at 4.975 GHz.
     - ``logic`` bench case override_beyond_reach (0.1 to 2 % beyond band 0 and band 15, integer and fractional
       words, 24 runs, longest clean run 255 cycles); the ``model`` bench's ``lock_phase_ps`` (phase at lock against
       its settled value, worst over 34 targets, within 10 ps) and ``lock_time_weak_pump_us``; the model test of the
       weak pump (``make test-model``); the ``loop`` bench's ``window_outside_cycles`` on transistors; ctrl_tb
       (``make test-rtl``).
   * - Y4
     - The sequencer timed out on the registered lock, so a lock raised on the timeout's window opened the loop
       3.9 ns later with cal_fail.
     - Costs a false lock pulse
     - The timeout acts one tc cycle after the 16th window end and gives way to a lock raised on that edge or the
       next.
     - ``logic`` bench cases timeout_window_search and timeout_window_override (a weak pump and a swept enable
       phase put lock on that window end and on the edge after it); ctrl_tb's race at four offsets.
   * - Y5
     - loss_of_lock was a gate of flops of both domains and could glitch, rst_n was released unsynchronised, and the
       snapshot bus was left to the asynchronous clock groups.
     - Risks a glitch, a metastable release and an untimed bus
     - loss_of_lock is one flop on tc with an asynchronous set from the reference domain's stall flop, released
       only while the tc domain is held in reset. rst_n is released on the reference's falling edge and through two
       flops on tc. The snapshot bus has a maximum delay of 6800 ps (a reference cycle and two tc periods) and
       ``outside`` its input delays against tc.
     - Icarus reset test (``reset_unknowns``); ``flow`` bench rows; ``logic`` bench cases tc_stall and ref_stall
       within their limits.
   * - Y6
     - Every commit restarted the spread, so a depth or rate change at the bottom of a 5000 ppm swing stepped the
       word up by 5000 ppm.
     - Costs a frequency step that a receiver sees
     - Spread settings of a commit (enable, step, rate) wait for the word's next top crossing and take effect there
       with the accumulator at zero. A stop of the spread ends at the top too.
     - ``logic`` bench cases depth_cut_at_bottom and rate_change_at_bottom (largest step of the word one step of
       the triangle), spread_stop_24 and spread_stop_20; spread_tb.
   * - Y7
     - The low 12 bits of a new word entered the modulator one tc cycle apart from the high bits, so every word
       change fed one mixed word.
     - Low
     - The high bits are registered beside the low ones.
     - ``logic`` bench case commit_sweep (64 commits at every eighth of the tc cycle, no mixed word); spread_tb.
   * - Y8
     - No fixed spur word put its spur between 244 kHz and 3.9 MHz, and the line finder took the highest bin
       without correcting a tone between bins (−0.83 dB at half a bin).
     - Understates frac_spur by about 1 dB
     - 131 words, with spurs at 0.6, 1.2, 1.8, 2.4 and 2.9 MHz on both sides of every integer part, and a line
       reading corrected between bins.
     - ``model`` bench ``frac_spur_dbc``; unit tests with tones at a quarter, a half and three quarters of a bin
       (``make test-model``).
   * - Y9
     - The 20 % agreement row passes a model pump from 0.62 to 1.55 times the transistors'.
     - Costs confidence in the model
     - The locked stretch row model_agreement_tight holds the same figure at 5 %.
     - ``loop`` bench ``model_error_pct`` at every corner.
   * - Y10
     - No command runs the PLL at a chosen frequency and spread, the README never names the model, ``make plots``
       needs matplotlib that nothing installs, and the model's command line accepts a bad seed and writes into the
       working folder.
     - Costs every new user
     - Not built yet. It comes with the second release's run command.
     - Tests of the run command's bad inputs, a README that opens with a quick start.
   * - Y11
     - The datasheet has no supply pins, no ref_clk or rst_n, no field widths, no programming example or start-up
       timing, and its doubled-wire table contradicts its own rows.
     - Costs an integrator
     - Not built yet. It comes with the second release's datasheet.
     - Read at review.
   * - Y12
     - A clean-clone CI run alone took 87.5 minutes of wall time and 5.8 CPU hours, so a loaded or two-core machine
       can't land a change.
     - Costs every landing
     - Open. The benches' simulation was cut (attempt 1 of ci_cpu_hours): the CI run of 4066629 alone took 60 minutes
       and 5.58 CPU hours, and no simulated bench is within its budget yet. No run on two cores was made.
     - A clean-clone CI run alone and one on two cores; ci_cpu_hours in ``signoff/pending``.
   * - Y13
     - The pump bench's disabled operating point fails to converge at tt, 100 °C and 0.665 V.
     - Low
     - The amplifier's nmos mirror and the buffer's first-stage output are held while disabled, and every run sets
       abstol to 10 pA (failure notes on the Newton stalls and the idle node). The pump bench converges at
       every point of the three corners, tt at 100 °C and 0.665 V among them.
     - ``pump`` bench at tt, ss and ff with the rows' crossings, and ``make crossings``, which runs the pump at
       tt, 100 °C and 0.665 V as pump-tt_hot (crossings reference page).
   * - Z1
     - At 1 MHz the sweep is faster than the resolution bandwidth squared, so the triangle loses little to its
       turns and a cubic profile loses to it; the plan's limits took B as the noise bandwidth.
     - A goal row was out of reach
     - Corrected in the plan: c from 0.15 to 0.3 chosen at 100 kHz, goals of 14 and 13 dB at 1 MHz and 21 and
       22.5 dB at 100 kHz. Not built yet.
     - ``model`` spectrum task ``emi_reduction_db`` at both resolutions.
   * - Z2
     - The plan's CPU budgets summed to 184 CPU minutes before the build, and its faults line was below its own
       bench budgets.
     - The three-hour budget could not close
     - Corrected in the plan: a table of every bench and fault summing to 172 CPU minutes. The README's CPU table gives
       every bench's and fault's CPU beside it from the CI run of 4066629 (263 CPU minutes of rows, 66 of faults).
     - A clean-clone CI run with each bench's and fault's CPU.
   * - Z3
     - A change of the center bit steps the word by half the depth, and a commit restarted the spread.
     - The word jumps or drifts
     - Spread settings take effect at the next top crossing (built with Y6). The center bit and its band search
       come with the spread modes, not built yet.
     - ``logic`` bench depth_cut_at_bottom (built); a mode change at the bottom turn (with the spread modes).
   * - Z4
     - Band 15 at ss has 53 mV of supply to spare, where a regulator needs 100 to 130 mV.
     - A regulator would cost the range at ss
     - Corrected in the plan: the supply pushing is measured first. Not built yet.
     - ``ring`` bench pushing figures.
   * - Z5
     - A 1.5 ps jitter goal can't come from the converter alone.
     - Goal was not budgeted
     - Corrected in the plan: a budget by source. Not built yet.
     - ``model`` bench ``jitter_int_ps`` by source.
   * - Z6
     - The tracking error under the steepest slope is about 3.4 ps with c = 0.5, center spread at W = 25.6 must be
       clipped, and the turn entry overflows the step register above W = 23.1 for c above 0.41.
     - Low
     - Corrected in the plan: c at most 0.3 and center-spread rows at W = 25.5, 22 and 20.1. Not built yet.
     - ``model`` spread task with its tracking error.
   * - U1
     - A band override 0.01 to 0.045 % beyond reach raises lock, and lock stays high for 34 to 118 µs while the
       phase slips through the window again and again, because a flagged cycle is ignored once locked. Only the
       drift rule ends it.
     - Costs the meaning of lock on a slipping loop
     - A cycle flagged outside the window while locked counts as drift on the next window end: lock falls,
       loss_of_lock rises, and the loop searches again or raises cal_fail at band 0, 15 or under override. The
       flag waits for the window end so that a stopped reference is still caught as missing. A false lock below
       the window's resolution now ends within its pass. In the logic bench 88 of the 128 runs at 0.02 and 0.03 %
       locked, the longest for 2.54 µs (0.29 of its pass), each ending with loss_of_lock and cal_fail. The RTL that ignores the
       flag fails the same case with a lock of 41.6 µs (7.15 passes).
     - ``logic`` bench override_beyond_reach, RTL testbench ctrl_tb (0.025 % slip and one flagged cycle), and the
       model's lock and spread tasks, in which lock never falls at any corner.
   * - U2
     - The run of 512 clean cycles is not pinned: with 256 only the two timeout_window cases fail, and the run's
       comment sizes it on the first pass across the window, which the count rule already outlasts.
     - A gate that no case holds
     - override_beyond_reach adds 0.02, 0.03, 0.05, 0.06 and 0.08 % at both ends of the range with 16 reference
       phases each. No lock rises at 0.05 % or above with the run of 512, where a run of 256 raised it in 50 of
       those runs. The comment in ilona_lockdet sizes the run on the pass that repeats after each slip.
     - ``logic`` bench override_beyond_reach.
   * - U3
     - 128 ring stops raise loss_of_lock 123 to 131 reference cycles later, so the datasheet's "within two windows"
       does not hold and the case's limit of 132 holds by one cycle.
     - Low
     - tc_stall stops the ring 128 times (N = 21 and 23.37, every heartbeat phase, 0 to 3.5 ns after the divided
       rise) and gives 123 to 131 cycles. The datasheet gives that bound, and the limit's comment gives its reason.
     - ``logic`` bench tc_stall.
   * - U4
     - With doubled wires at ss, down_s grows from 124 to 166 ps, so the narrowest side (late, B = 0, 6.4 GHz) is
       459 ps, 1.47 times the modulator's swing, against 501 ps and 1.60 on the window's page. The loop bench read
       no B = 0 cycle.
     - Low
     - The Phase window page gives the doubled-wire sides at every corner. The model prints the largest phase
       error of a locked cycle over its side for B = 0 and B ≠ 0 in its lock and spread tasks at every corner
       (at most 63.6 % of the side, spread_window_b0_pct at ss, on the block parameters of the CI run of 2dc819c), and the loop page says why the model's
       margin stands in for the transistor loop's.
     - ``blocks.window_run`` with wire_ring and wire_div at 2; ``model`` lock and spread tasks.
   * - U5
     - The pump, hold and model detector runs leave out the window's input inverters on up and dn, which the loop
       deck carries.
     - Low
     - Every run of the detector carries the same loads.
     - ``pump``, ``hold`` and ``model`` benches.
   * - T1
     - SPREAD_RATE's top clamp of 4167 gives 8334 divided cycles a period, 29.998 kHz.
     - Low (80 ppm)
     - The clamp is 4166 (8332 cycles, 30.005 kHz).
     - ``logic`` bench spread_rate_range.
