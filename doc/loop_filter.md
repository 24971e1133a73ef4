# Loop filter

The loop filter is a third-order passive network between the pump output (vcp) and the converter input (vctrl).
R1 and C1 set the stabilising zero, C2 filters the pump pulses, and R3 with C3 adds a second pole against the
reference ripple. It is sized for a 5 MHz crossover at tt in the middle of the control window, with the 40 µA pump,
for band 11 at vpre (the band that band search picks for 6.25 GHz at tt). The zero lies near 1 MHz, so that the
lowest crossover in the window (3.2 MHz, ff at 0.25 V) still sees most of its phase lead. The pole of C1 and C2
lies near 60 MHz, and R3 and C3 place the second pole near 290 MHz. C3 is a fifth of C2, so its loading moves the
first pole little.

| Part | tt | ss (passives +20 %) | ff (passives −20 %) |
|---|---|---|---|
| R1 | 3.2 kΩ | 3.84 kΩ | 2.56 kΩ |
| C1 | 50 pF | 60 pF | 40 pF |
| C2 | 0.85 pF | 1.02 pF | 0.68 pF |
| R3 | 3.2 kΩ | 3.84 kΩ | 2.56 kΩ |
| C3 | 0.17 pF | 0.204 pF | 0.136 pF |

The landed filter (R1 5.5 kΩ, C1 30 pF, C2 1.0 pF, R3 4 kΩ, C3 0.2 pF) was sized for 3.6 GHz/V. Its converter
drove the ring from an lvt control device in weak inversion at the bottom of the window, so the ring gain ran from
0.3 to 8.9 GHz/V over the window, and at ff at 0.25 V the loop kept only 28° of phase margin. The converter now has
a degenerated slvt control device (see the converter's cell), which holds the gain within 3.2 to 7.0 GHz/V over
every band in use at every corner, and the filter was recomputed for it.

## Method

The phase margin comes from the linear loop

G(s) = I<sub>cp</sub> K<sub>vco</sub> Z(s) e<sup>−sT/2</sup> / (N s),

with K<sub>vco</sub> in Hz/V, T the reference period, and Z(s) the transimpedance from the pump current to vctrl
with every part of the network, so that C3 loads C2. N is the output frequency at the point over 250 MHz, so each
point is the loop locked there. The margin is taken at every band in use (every band whose frequencies over the
window reach into 4.975 to 6.4 GHz) at vctrl 0.25, 0.35 and 0.45 V. Each corner carries its own passive spread,
and the crossed cases (passives at −20 %, nominal and +20 % at every transistor corner) are checked as well.

## Inputs

The pump currents are i_up_ua from `signoff sim signoff/ilona.toml pump --corner C` (schematic, up and down within
0.2 % of each other):

| Corner | Pump current | Bands in use |
|---|---|---|
| tt | 40.44 µA | 5 to 13 |
| ss | 38.49 µA | 10 to 15 |
| ff | 41.81 µA | 0 to 8 |

The ring gains come from transient runs of the ring with its converter and outbuf at each corner, one run a point
at vctrl ± 20 mV about each window end and the middle, for every band in use. Their frequencies at 0.25, 0.35 and
0.45 V agree within 0.2 % with those of `signoff sim signoff/ilona.toml ring --corner C`. The table gives the least
and greatest gain over the bands in use.

| Corner | vctrl | Landed converter | Converter now |
|---|---|---|---|
| tt | 0.25 V | 0.74 to 1.02 GHz/V | 3.57 to 5.11 GHz/V |
| tt | 0.35 V | 4.21 to 5.80 GHz/V | 4.72 to 6.68 GHz/V |
| tt | 0.45 V | 5.36 to 7.34 GHz/V | 3.90 to 5.47 GHz/V |
| ss | 0.25 V | 1.35 to 1.66 GHz/V | 4.10 to 5.05 GHz/V |
| ss | 0.35 V | 4.33 to 5.29 GHz/V | 4.61 to 5.58 GHz/V |
| ss | 0.45 V | 4.77 to 5.73 GHz/V | 3.36 to 4.01 GHz/V |
| ff | 0.25 V | 0.31 to 0.42 GHz/V | 3.22 to 4.32 GHz/V |
| ff | 0.35 V | 4.34 to 5.83 GHz/V | 5.25 to 7.02 GHz/V |
| ff | 0.45 V | 6.69 to 8.94 GHz/V | 4.83 to 6.42 GHz/V |

## Margins

Crossover and closed-loop bandwidth (−3 dB) are given as their range over the bands in use, and the phase margin as
its least. Before is the landed filter on the landed converter, after is the filter above on the converter now.

| Corner | vctrl | Crossover before | Crossover after | Bandwidth before | Bandwidth after | Margin before | Margin after |
|---|---|---|---|---|---|---|---|
| tt | 0.25 V | 1.6 to 1.7 MHz | 4.2 to 4.4 MHz | 2.4 to 2.5 MHz | 5.9 to 6.3 MHz | 54.0° | 68.0° |
| tt | 0.35 V | 7.3 to 7.6 MHz | 4.9 to 5.3 MHz | 12.9 to 13.6 MHz | 7.1 to 7.6 MHz | 58.2° | 68.4° |
| tt | 0.45 V | 8.3 to 8.6 MHz | 3.8 to 4.0 MHz | 14.9 to 15.7 MHz | 5.3 to 5.7 MHz | 56.0° | 67.4° |
| ss | 0.25 V | 2.8 to 3.1 MHz | 5.0 to 5.6 MHz | 4.2 to 4.8 MHz | 7.4 to 8.6 MHz | 64.2° | 68.1° |
| ss | 0.35 V | 7.6 to 8.4 MHz | 5.0 to 5.7 MHz | 13.7 to 15.2 MHz | 7.5 to 8.7 MHz | 50.3° | 68.0° |
| ss | 0.45 V | 7.5 to 8.4 MHz | 3.4 to 3.9 MHz | 13.6 to 15.2 MHz | 4.8 to 5.5 MHz | 50.4° | 69.5° |
| ff | 0.25 V | 0.9 MHz | 3.2 to 3.3 MHz | 1.4 MHz | 4.6 to 4.7 MHz | 28.4° | 58.9° |
| ff | 0.35 V | 6.1 to 6.2 MHz | 4.5 to 4.6 MHz | 9.7 to 10.0 MHz | 6.4 to 6.6 MHz | 61.7° | 63.8° |
| ff | 0.45 V | 8.2 to 8.4 MHz | 3.8 to 3.9 MHz | 14.0 to 14.4 MHz | 5.5 to 5.6 MHz | 60.2° | 61.7° |

At tt with band 11 at 0.35 V the crossover is 5.07 MHz, the bandwidth 7.3 MHz and the margin 68.4°. With the
passives crossed against the transistor corners the least margin is 55.1° (ss transistors at 0.45 V with the
passives at −20 %). If the pump current also moves by 30 % from its nominal, as the random mismatch row allows, the
least margin is 48.9° in that same case, with the pump 30 % low.

## Preset

The preset switches connect C1 and vcp to vpre, whose divider has a source resistance of about 2.2 kΩ at tt. A
transistor run of the bias and the filter at ss, with the preset asserted and the filter starting at 0 V and at
0.7 V, settles vctrl to within 1 % of the step in 1.0 µs from either side, against 0.6 µs with the landed filter.
The source resistance sets most of this time. Doubling the switches on C1 gains only 7 %.

## Noise behind the loop

With the noise tables of the ring and the converter at the band in use for 6.25 GHz, the linear loop above gives the
integrated jitter of ring and converter from 10 kHz to 100 MHz. These are estimates from `.noise` and the impulse
sensitivity, because ngspice devices are silent in transient, and the flicker noise is the device model's default,
because the ASAP7 cards set no noise parameters.

| Corner | Before (landed converter and filter) | After |
|---|---|---|
| tt, band 11 at 0.345 V | 4.05 ps | 1.90 ps |
| ss, band 15 at 0.326 V | 4.66 ps | 2.12 ps |
