Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan and
worked concrete cases through it by hand. The table keeps each finding that held, with the case that fails, how
much it costs, what was changed, and the test or run that covers it. Findings R1 to R12 come from the first review.
S1 to S3 come from a second reading of the plan and the specification, checked where possible by the shortest
simulation that shows them. A part that is not built yet names the test that it will get, and its case stands in
``signoff/pending`` until that test runs.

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
     - Logic bench cases for a cold start with a silent oscillator, disable and enable while locked, and a tc stall,
       and the Icarus reset test with tc held still (not built yet).
   * - R2
     - Band search aimed at NINT times the reference and kept the lower band, so a word with a large fraction needed
       vctrl outside the window, and cal_fail judged at vpre refused a word the ring covers.
     - Blocks lock at the ends of the range
     - Search runs the modulator at the programmed word over 128 reference cycles, a fifth decision keeps the nearer
       band, and cal_fail rises only when the closed loop at band 0 or 15 fails to lock.
     - Model cold starts at every corner for 4.975 GHz, 6.4 GHz and a word in the top third of a step, and
       logic-bench words just inside and just outside the reach of band 15 (not built yet).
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
     - Phase margin from the model at every corner, and the transistor step response against the model (not built
       yet).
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
     - Model and logic-bench cases at 5000 ppm for NINT 20 FRAC 0 and NINT 25 FRAC of one LSB (not built yet).
   * - R7
     - A configuration that crosses by a bare toggle loses a second write inside one divided period and can tear
       the fraction.
     - Blocks lock after register writes
     - Shadow registers, a commit bit and a request and acknowledge snapshot, with a pending write retried.
     - Logic-bench bursts of writes during search and while locked (not built yet).
   * - R8
     - Without dither the MASH is periodic on words such as 1/16 and 17/32, and the worst fractional spur reaches
       -25 dBc.
     - Blocks the fractional spur
     - The modulator input LSB is held at 1 in fractional mode.
     - Verilator test of the modulator (mean and range), then the model's spur sweep over a fixed list of words
       (not built yet).
   * - R9
     - The random pump budget left out the systematic error that adds to every seed.
     - Blocks the random mismatch row
     - Random sigma at most (8 % - s)/3, with the units of all four matched groups counted and the instance count
       carried into the loop's CPU time.
     - ``pump`` bench printing the error at both window ends, and the ``loop`` bench printing its FinFET count and
       CPU time per simulated nanosecond. The 20-seed mismatch bench is not built yet.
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
     - Logic-bench cases for a commit 10 % away while locked and a target just above band 15 (not built yet).
   * - S2
     - After enable is cleared and set again without a commit, or after a tc stall, the divided domain restarts
       at its reset ratio of 24 while the registers hold 20, and the PLL locks at 6.0 GHz with lock high.
     - Wrong frequency after a restart
     - The reference domain keeps the last committed snapshot, resends it after every divided-domain reset, and
       band search waits for its acknowledge.
     - Logic-bench restart case that checks the output frequency (not built yet).
   * - S3
     - At ss the loop closes with the reference nearly a period ahead, up stays on for most of several cycles and
       vctrl overshoots to about 0.55 V, so the ring at band 15 runs above 7 GHz, where the divider is not checked.
       A divider that drops edges there keeps up on and latches the loop high.
     - Can latch the loop at a rail
     - The whole divider must count correctly on the ring at band 15 with vctrl at the pump's upper limit at every
       corner. The prescaler alone reaches far above the ring's top, but the counters behind it are not yet run
       at that rate.
     - ``prescaler`` bench ``fmax_ghz`` and ``ring`` bench ``f_b15_top_ghz`` (band 15 at 0.6 V) are printed; a
       bench of the whole divider on the ring at band 15 and the pump's upper limit is not built yet.
