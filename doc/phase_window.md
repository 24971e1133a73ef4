# Phase window

The phase window (`cells/phasewin.spice`) tells the lock detector when a divided cycle arrives too far from its
reference edge. It sits beside the detector in `ilona_top` as `xwin pre_out up dn tc outside vdd vss phasewin`,
clocked by the prescaler output like the counters. On every rising edge of pre_out two flops shift up along. On the
edge at which tc is high, which is the first prescaler edge after the load edge, a third flop loads outside. outside
is set when up was high two edges earlier (the reference came early) or when dn is high and up still low (the
reference has not come yet), and it holds otherwise through a select on the flop's D input. The controller raises
lock only after 512 consecutive tc cycles with outside low, beside its count rule, so a band override just beyond
the ring's reach, which counts well enough, no longer raises lock, and it drops lock on the window end after any
cycle flagged while locked.

The window is a whole number of VCO cycles plus a few gate delays at every corner and frequency, like the
modulator's phase swing at the detector, which a MASH 1-1-1 keeps within two VCO cycles. It therefore needs no
delay line whose delay would move over the corners.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | prescaler output (pre_out), the counters' clock |
| up, dn | in | detector outputs, each loaded with one minimum inverter |
| tc | in | divided clock from the A counter's flop, high for the one prescaler cycle after the load edge |
| outside | out | the last divided cycle was outside the window, valid from one prescaler cycle after a tc edge until one prescaler cycle after the next |
| vdd, vss | | supply |

## Timing

Let E0 be the prescaler edge at which the counters load and tc rises, E−1 the edge before it and E1 the edge after
it. The last prescaler cycle of a count divides by 4, because A is greater than B, so E−1 comes 4 VCO cycles before
E0. The first cycle of the next count divides by T1, which is 5 when B is not zero and 4 when it is. With the VCO at
f, a cycle is flagged

- early, when the reference leads tc at the detector's inputs by more than 4/f + up_s, because up was then high at
  E−1;
- late, when the reference lags tc by more than T1/f − down_s, because dn is then high and up low at E1.

up_s and down_s are tc's delay after its clock edge and the detector's delay from the reference to up, plus the
setup of the flop path that reads up, less the cell's clock delay. The model takes them from the window run at its
corner (`window.up_s` and `window.down_s` in the parameter file).

outside changes 27 to 52 ps after E1 and holds until after the next E1, and the controller samples it on tc's
rising edge. It therefore has nearly a whole divided period of setup and no synchroniser. tc falls 25, 33 and 44 ps
after E1 at ff, tt and ss and reaches the select through two inverters, while the cell's own clock lags pre_out by
13.5, 17 and 22 ps, so the fall of tc is a hold margin of the same kind as the counters' own. While the detector is
held, up and dn are low and outside reads 0 from the first E1.

## Devices

The cell holds 72 FinFETs, every one a single fin except the clock input (two pmos fins and one nmos fin, as the
bcounter's input on pre_out). The three flops are the static transmission-gate flops of the counters with a local
clock buffer. up, dn and tc each drive one minimum inverter, so the detector's two outputs keep equal loads beside
the pump's switches, and up reaches the late side's OAI21 gate through a second inverter. Every local net carries
0.15 fF of wire, scaled by wire_div, and `ilona_top` puts 1 fF (also scaled) on outside like the other nets between
blocks. The benches that load pre_out with the counters (divider, ring, prescaler, the model's divider and
oscillator runs and the loop bench's oscillator runs) load it with the window's clock input too.

## Window at each corner

From the window run alone (`blocks.window_run` through a short script that builds a `blocks.Corner` at each corner
and leaves the pump's switches at the run's default of half the supply) on revision 59fd87d, schematic. The
resolution is half the final bracket of each edge. With single wire loads (wire_ring = wire_div = 1):

| Corner | up_s | down_s | Resolution | 4.975 GHz: early, late with B ≠ 0, late with B = 0 | 6.4 GHz: early, late with B ≠ 0, late with B = 0 | CPU |
|---|---|---|---|---|---|---|
| tt | 69.7 ps | 96.3 ps | 2.4 ps | 873.7, 908.7, 707.7 ps | 694.7, 684.9, 528.7 ps | 41.1 s |
| ss | 94.8 ps | 123.7 ps | 2.4 ps | 898.8, 881.4, 680.3 ps | 719.8, 657.6, 501.3 ps | 40.3 s |
| ff | 54.8 ps | 76.5 ps | 2.4 ps | 858.9, 928.6, 727.5 ps | 679.8, 704.8, 548.5 ps | 42.1 s |

With doubled wire loads (the same script with wire_ring = wire_div = 2, the case of the Doubled wire loads page):

| Corner | up_s | down_s | Resolution | 4.975 GHz: early, late with B ≠ 0, late with B = 0 | 6.4 GHz: early, late with B ≠ 0, late with B = 0 | CPU |
|---|---|---|---|---|---|---|
| tt | 83.9 ps | 124.8 ps | 2.4 ps | 887.9, 880.3, 679.3 ps | 708.9, 656.5, 500.2 ps | 55.5 s |
| ss | 113.4 ps | 166.0 ps | 2.4 ps | 917.4, 839.0, 638.0 ps | 738.4, 615.3, 459.0 ps | 59.9 s |
| ff | 66.0 ps | 97.0 ps | 2.4 ps | 870.0, 908.0, 707.0 ps | 691.0, 684.2, 528.0 ps | 52.3 s |

Only wire_div reaches this run, because its clock comes from a copy of the prescaler's output stage and not from
the ring. The doubled loads add 20 % to up_s and 27 to 34 % to down_s. Revision aa503e8 gave the same single-load
sides, with down_s at tt of 96.4 ps. Its CPU seconds were 29.8 to 32.9 s, and the higher figures above come from
running the single and doubled cases side by side on a shared machine.

The modulator's swing of two VCO cycles is 402 ps at 4.975 GHz and 312.5 ps at 6.4 GHz. The narrowest side is late
with B = 0 at 6.4 GHz and ss under both loads.

| Wire loads | Narrowest side | Ratio to the swing | Next narrowest |
|---|---|---|---|
| single | 501.3 ps | 1.60 | 1.69 (late with B = 0, 6.4 GHz at tt and 4.975 GHz at ss) |
| doubled | 459.0 ps | 1.47 | 1.59 (late with B = 0, 4.975 GHz at ss), then 1.60 (6.4 GHz at tt) |

Every early side and every late side with B ≠ 0 is at least 1.97 times the swing with doubled loads and 2.10 times
with single loads. The widest side, 928.6 ps (single loads, ff), stays below the five VCO cycles at 4.975 GHz
(1005 ps) on which the controller's run of 512 clean cycles is sized, and the widest with doubled loads is
917.4 ps.

## Window run

The window run places the detector, the window and the A counter (A = 4) on a 1.6 GHz clock (the prescaler's rate
at 6.4 GHz) that comes through a 100 Ω source and a copy of the prescaler's output stage. pre_out also carries the
other counters' clock inputs, tc the logic's clock root, outside the logic's input pin, and up and dn the pump's
switch FinFETs with every other terminal held at vpre. The reference comes through 50 Ω with one rising edge a tc
cycle. Each tc cycle is one trial: its lead is measured between the reference and tc at the detector's inputs, and
its flag is read half a prescaler cycle after E1. A probe run of one trial a side gives tc's and up's delays, from
which a second run places five trials a side 4.75 ps apart about each predicted edge. Further runs follow only
while a bracket is wider than 5 ps. The run fails when tc is high at any clock edge but E1, when outside changes
later than half a clock period after E1, when a flag or a side is out of order, and when up_s or down_s falls
outside zero to a third of the clock period.

Trials 20 ps either side of each edge, with the internal nodes saved, were read at tt, ss and ff. The first two
flops took up (inverted) at every edge where up was clear of its own edges, 20 to 38 ps after the clock edge, and
the flag changed only 27 to 52 ps after E1. The same trials at 1 ps and 3 ps steps gave the same flags 2 ps apart
about both edges at tt, so the run uses 3 ps steps.

## Transistor loop run

The loop bench reads outside in its transistor run at N = 25.6 for every closed cycle after the detector is
released, half a prescaler cycle after E1, after checking that tc is high at E1 alone and that outside changes
only just after E1. It prints the cycles flagged (`window_outside_cycles`), the cycles whose flag disagrees with
the window from its own window run by more than twice the resolution (`window_disagreements`), and the largest
error of a cycle as a share of the window at 6.4 GHz on its side (`window_worst_share`, with `window_worst_error_ps`
and `window_worst_limit_ps`). `locked` requires at least ten cycles read and none flagged.

The figures below come from `signoff sim signoff/ilona.toml loop --corner C` on revision 9d30a01 (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Closed cycles read | 10 | 10 | 10 |
| Cycles flagged outside | 0 | 0 | 0 |
| Flags against the window | 0 | 0 | 0 |
| Largest error (divided edge early) | −252.9 ps | −295.4 ps | −261.1 ps |
| Window on that side | 684.8 ps | 657.5 ps | 704.7 ps |
| Largest error as a share of the window | 0.37 | 0.45 | 0.37 |
| up_s, down_s of the bench's own window run | 69.8, 96.4 ps | 94.8, 123.7 ps | 54.9, 76.5 ps |
| locked | 1 | 1 | 1 |
| FinFET instances | 1132 | 1132 | 1132 |
| CPU seconds: window run | 29.6 | 29.2 | 30.6 |
| CPU seconds: transistor run, per simulated ns | 515.8, 9.6 | 402.8, 8.0 | 604.6, 11.3 |
| Whole bench: CPU minutes | 29.0 | 24.4 | 34.4 |

Every cycle that the bench judged had B other than zero (N of 25, 26 and 27 at N = 25.6), so each late side it
read is the one with T1 = 5. The late side with B = 0, the window's narrowest, was never read in the transistor
loop. A transistor run can't hold such a cycle cheaply, because the modulator gives the B = 0 words (24 and 28)
only rarely at 25.6 and each extra divided cycle costs about 40 CPU seconds (9.6 CPU s a simulated ns at tt). The
model's lock and spread tasks stand in for it. At every corner they print the largest phase error of any locked
cycle as a share of its own side, for cycles with B = 0 (`lock_window_b0_pct`, `spread_window_b0_pct`) and with
B ≠ 0 (`lock_window_b_pct`, `spread_window_b_pct`), with the error and the side in ps in a note. Lock falls on the
window end after any flagged cycle, so these shares are the lock's margin in the model.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_window_b0_pct | 57.3 | 57.9 | 55.2 |
| lock_window_b_pct | 45.9 | 46.3 | 46.5 |
| spread_window_b0_pct | 61.3 | 63.6 | 59.9 |
| spread_window_b_pct | 46.7 | 47.9 | 47.1 |

These come from the model of revision e6f5355 on the block parameters of the clean-clone CI run of revision
2dc819c (single wire loads), and the model bench of the clean-clone CI run of 69dc2db printed the same figures. The lock task holds 34 cold starts for 4 µs after lock and the pump at 8 % mismatch
either way at four words for 20 µs, and the spread task 36 settings for 100 µs. The largest share, 63.6 % at ss
(−327.6 ps against a side of 515.0 ps), leaves the cycle 1.57 times inside its side. The model was not run with
doubled wires. The same error against that side with the doubled down_s of 166.0 ps (472.7 ps) would be 69 %, a
figure worked from the two runs and not simulated.

The flag stayed low through every run once the detector was released, as it must in lock, and it changed only once,
from its operating point to 0 at the first E1 while the detector was held. A repeat of the tt transistor run of
revision 11b752d (the first cell, whose shift register and select are the same) with the window's internal nodes
saved showed its first two flops taking up (inverted) at every one of 64 prescaler edges after the release that lay
clear of an up edge, and tc high for one prescaler cycle (785 to 789 ps, five VCO cycles) after each load edge.

The window adds 74 FinFETs to the transistor run (72 in the cell and the logic pin's inverter on outside), 7 % of
the 1058 before. The same bench at tt on the revision before the cell (09e1f0f) took 33.9 CPU minutes with 592.3 s
in the transistor run (11.0 s a simulated ns), against 29.0 minutes and 515.8 s after it. The machine was shared
with other runs, which moved these times by more than the cell's share, so the CPU figures of the two revisions
can't be compared closer than that.

## Divider, ring and prescaler benches

The window's clock input adds a two-by-one-fin inverter to pre_out beside the counters' three. The figures moved
by no more than the benches' own resolution against the CI run of 38a8d55 in the README. The divider and ring runs
are of revision 9d30a01 and the prescaler run of 11b752d, whose stand-in load on pre_out is the same (schematic).

| Figure | Before | With the window |
|---|---|---|
| Divider miscounts at 7.0 GHz, ss (single, doubled wires) | 0, 0 | 0, 0 |
| mc_margin_ps, ss (single, doubled wires) | 195.0, 162.1 ps | 194.3, 161.4 ps |
| Prescaler miscounts at band 15 and 0.45 V, tt | 0 | 0 (41 cycles) |
| Whole divider at the pump's upper limit, tt: miscounts, cycles, vctrl, ring | 0, 17, 0.6988 V, 8.991 GHz | 0, 17, 0.69885 V, 8.9914 GHz |
| Prescaler highest input frequency, ss (single, doubled wires) | 20.69, 16.91 GHz | 20.69, 16.91 GHz |

## What was run

- The window run alone at tt, ss and ff on revision 59fd87d, with single and with doubled wire loads (above).
- The window run alone at tt, ss and ff on revision aa503e8, and its trials at 1 ps and 3 ps steps at tt.
- The loop bench at tt, ss and ff with the cell, and at tt on the revision before it.
- The divider bench at ss, the ring bench at tt and the prescaler bench at ss (above).
- The model bench at tt on revision 9d30a01, which wrote `window.up_s` of 69.7 ps and `window.down_s` of 96.3 ps
  into the parameter file and gave its rows the figures of the README.

The model's window shares above are from its lock and spread tasks on the block parameters of an earlier CI run,
as stated there. The crossings were not run for the cell. The doubled wire loads reached it only in the window run
alone and in the divider and prescaler rows above, and the loop and model benches were not run with them. The ff
corner of the divider bench was not run again. The pump and hold benches, the model's detector run and the loop
bench's settling run carry the window's input inverters on up and dn from revision d45cabd on (the pump's reference
page gives their effect at tt).
