# ilona-spread datasheet

ilona-spread turns a 250 MHz reference, driven through 50 ohm, into a 4.975 to 6.4 GHz transmitter clock on the
ASAP7 models at 0.70 V ± 5 % from −40 to 100 °C. The figures below are pre-layout: every analog block is simulated
from its SPICE netlist with estimated wire loads of 0.15 fF on local nets and 1 fF between blocks. Nothing is
drawn, so no extracted figure exists and no area is given. Corners are tt (0.70 V, 25 °C, passives × 1.0), ss
(0.665 V, 100 °C, × 1.2) and ff (0.735 V, −40 °C, × 0.8).

## Interface

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 250 MHz reference through 50 ohm, 25 ps edges |
| clk_out | out | output clock into a fan-out-of-four load |
| tc | out | divided clock, the clock of the controller logic |
| a0 a1 a2, b0 b1 | in | divider word, N = 4A + B from 16 to 29, registered on tc |
| seg0 to seg14 | in | band code, thermometer, segment i on when i is at least the band |
| en, en_osc, en_cp | in | bias, oscillator and pump enables, active high |
| preset, preset_b | in | ties the filter to vpre (0.35 V) while asserted |
| vctrl | analog | control voltage, window 0.25 to 0.45 V |

## Rows of the specification

Source is the bench and the run, all from the schematic. Worst is over tt, ss and ff.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| band_low | at most 4.97 GHz | 4.783 GHz | ff | ring, whole sign-off run |
| band_high | at least 6.4 GHz | 6.820 GHz | ss | ring, whole sign-off run |
| band_overlap | at least 30 % | 151.8 % | ss | ring, whole sign-off run |
| band_top_count | 0 cycles | 0 | every corner | ring, whole sign-off run |
| divider_count | 0 cycles | 0 | every corner | divider, whole sign-off run |
| pump_match | at most 3 % | 0.209 % | ss | pump, whole sign-off run |
| lock_tt | 1 | 1 | tt | loop, `signoff sim signoff/ilona.toml loop --corner tt` |
| ref_spur | at most −35 dBc | −70.1 dBc | ss | loop settling run, `signoff sim` at each corner |
| lock_corners | 1 | 0 | ss and ff | loop, `signoff sim` at each corner |
| pump_match_random, model_agreement, power, frac_spur, jitter_int, lock_time, phase_margin, logic and flow rows | | not measured yet | | see `signoff/pending` |

Rows reported with doubled wire loads on the ring and divider nets (stretch rows, schematic, whole sign-off run):

| Figure | Nominal wires, worst | Doubled wires, worst |
|---|---|---|
| Band 0 at 0.25 V | 4.783 GHz at ff | 4.774 GHz at ff |
| Band 15 at 0.45 V | 6.820 GHz at ss | 6.615 GHz at ss |
| Least band overlap | 151.8 % at ss | 161.6 % at ss |
| Prescaler highest input frequency | 20.75 GHz at ss | 16.90 GHz at ss |
| Modulus-control margin | 195.0 ps at ss | 162.1 ps at ss |
| Divider miscounts | 0 | 0 |

## Plots

![Band tuning at tt](plots/tuning_tt.png)

![Settling run at tt](plots/lock_tt.png)

The plots are made by `make plots` (`tools/plots.py`) from the run folders of a sign-off run.
