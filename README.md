# ilona-spread

ilona-spread is a spread-spectrum clock generator for the transmitter of a serial link. It is a fractional-N
charge-pump PLL on the ASAP7 FinFET models at 0.70 V ± 5 % from −40 to 100 °C, and it turns a 250 MHz reference
into a 4.975 to 6.4 GHz clock with a programmable down-spread. A tri-state detector drives a replica-biased pump
into a third-order passive filter. A voltage-to-current converter lightly starves a three-stage ring whose 15
graded capacitor segments a stage set one of 16 bands. A pulse-swallow divider with a 4/5 TSPC prescaler counts
exactly N = 4A + B edges, B = 0 included, because modulus control is one flop on the prescaler output that is set
at the start of a cycle and cleared by the B counter alone. A MASH 1-1-1 modulator on the divided clock supplies A
and B. Every analog block is a hand-written SPICE subcircuit in `cells/`.

```
 ref ─50Ω─► pfd ─up/dn─► cp ─► lpf ─vctrl─► v2i ─vbn/vbp─► ring ─► outbuf ─┬─► clk_out (FO4 load)
             ▲                  ▲ preset                    ▲ seg[14:0]     │
             │ tc               │            bias ─► ibias, vpre            ▼ clk_pre
          acounter ◄─ prescaler 4/5 ◄─────────────────────────────────────┘
           ▲   │ load       ▲ mc
   a[2:0] ─┘   └─► bcounter ─► mcretime
   b[1:0] ──────────┘
   ilona_mash3 and ilona_divword on tc: N = NINT + MASH output, A = N[4:2], B = N[1:0]
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, nothing is drawn)
unless its row says otherwise, and was printed by `signoff run signoff/ilona.toml` in the run named in the
column. No figure comes from the loop model, which is not built yet. ngspice devices are silent in transient, so
no row here is a random jitter.

The block figures come from one whole `signoff run signoff/ilona.toml` in a clean clone. The loop figures come
from `signoff sim signoff/ilona.toml loop --corner C` at each corner on the sources of this revision, whose loop
bench differs from that clean-clone run in its probe run, its sign judgement and the trtol option (see the
design failures). The settling run
has a behavioural oscillator and divider fitted to the corner's ring runs and transistors everywhere else; the
transistor run is the whole loop on transistors.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.25 V | at most 4.97 GHz | 3.228 | 2.135 | 4.783 | ring |
| Highest frequency, band 15 at 0.45 V | at least 6.4 GHz | 8.303 | 6.820 | 9.738 | ring |
| Least band overlap, share of the step | at least 30 % | 200 | 152 | 271 | ring |
| Largest band step | at most 7 % at ss | 5.88 % | 7.29 % | 4.48 % | ring |
| Least tuning over the window | at least 12 % | 15.7 % | 16.0 % | 15.2 % | ring |
| Prescaler miscounts at band 15, 0.45 V | 0 | 0 | 0 | 0 | ring |
| Band 15 at vctrl 0.6 V | reported | 9.24 GHz | 7.47 GHz | 11.05 GHz | ring |
| Divider miscounts, N stepped over 16 to 29 at 7.0 GHz | 0 | 0 | 0 | 0 | divider |
| Modulus-control margin | reported | 219 ps | 195 ps | 235 ps | divider |
| Systematic pump mismatch over 0.25 to 0.45 V | at most 3 % | 0.020 % | 0.209 % | 0.015 % | pump |
| Pump error at 0.25 V and 0.45 V | reported | −0.020, −0.019 % | +0.133, −0.209 % | −0.015, −0.007 % | pump |
| Detector reset pulse | 30 to 60 ps | 41.9 ps | 53.9 ps | 33.0 ps | pump |
| Ring and converter current, band 15 at 0.45 V | reported | 2.09 mA | 1.40 mA | 3.24 mA | ring |
| Loop settled from preset band and vctrl, reference 20 ps late | settled | yes, within 1 ps from 505 ns | yes | yes | loop (settling run) |
| Residual phase error after settling | reported | −4.26 ps | −9.39 ps | −5.80 ps | loop (settling run) |
| Reference spur, vctrl ripple and fitted gain | at most −35 dBc | −93.1 dBc | −70.1 dBc | −87.8 dBc | loop (settling run) |
| Transistor run at N = 25.6: cycles that counted the modulator's word | every cycle | 10 of 10 | 10 of 10 | 10 of 10 | loop (transistor run) |
| Transistor run: cycles that pumped the wrong way | 0 | 0 of 9 | 1 of 9 | 1 of 9 | loop (transistor run) |
| locked | 1 | 1 | 0 | 0 | loop |
| FinFET instances of the transistor run | reported | 592 | 592 | 592 | loop |
| CPU seconds per simulated ns of the transistor run | reported | 13.0 | 11.5 | 14.4 | loop |

The rows of the loop model, the controller logic and its flow, the random pump mismatch and the power have no
figure yet, because those parts are not built. They stand in `signoff/pending`.

The closed loop at tt is the `loop` bench. It settles from the preset band and control voltage with the reference
20 ps late, and then runs ten reference cycles on transistors at N = 25.6 with the modulator in the loop.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. `signoff run signoff/ilona.toml`
runs every bench at the corners of the locked limits and prints one verdict on its last line. Only SIGNOFF PASS
is signed off. While rows of the specification are still open the run ends SIGNOFF OPEN, and every open row, cell
and planted fault is listed with its reason in `signoff/pending`, which `make check` prints after the run. The
locked limits `signoff/ilona.limits.toml` are a copy of the specification's and are never edited.

## Set-up

The build needs ngspice 45 with its XSPICE d_cosim model and `vlnggen`, Verilator 5, Python 3 with NumPy, GNU make
and a C++ compiler, and the ASAP7 kit under `$PDK_ROOT`.

```
make          # Verilator test of the modulator and the d_cosim libraries of the loop and divider benches
make check    # the build, the unit tests, signoff run signoff/ilona.toml, then the open items
```

`.ci/run` installs what it needs and runs `make check`.

## Loop bench

The loop bench takes the two-run form of the specification. The whole deck on transistors costs 11.5 CPU seconds
per simulated nanosecond at ss on one core (its transistor run, 47 ns, 592 FinFET instances), so a settling run of
1.6 us with its 20 ps step would take about five hours, far over the 30 minutes a corner that the specification
allows. A first attempt at a separate 5 ns slice at ss stopped at its operating point, so the rate is taken from
the transistor run itself.

The bench runs these steps in its run folder, each an ngspice deck that includes the corner's header and netlist:

1. Ring runs of the oscillator with its buffer, prescaler and counter load find the band that the controller's
   search would pick at vpre (four decisions and a fifth for the nearer band) for 6.25 GHz and for 6.4 GHz, and fit
   f(vctrl) at 0.25 V, vpre and 0.45 V in each band.
2. The settling run holds the transistor detector, pump, filter and bias, with an XSPICE controlled oscillator at
   the divided rate that follows the fitted curve divided by N = 25. It starts from the fitted control voltage with
   the reference 20 ps late, runs 300 reference cycles, and then steps the reference 20 ps later for 100 more
   cycles. The loop counts as settled where the last two windows of 50 cycles before the step stay within 1 ps of
   their mean. The reference spur comes from the 250 MHz component of vctrl over the 40 cycles before the step and
   the fitted gain.
3. A probe run of the whole loop on transistors, with the pump off, finds the divided edges. The transistor run then
   closes the loop on the second of them, with the reference edges aligned to it, at N = 25.6, and runs ten
   reference cycles with the MASH modulator in ngspice through d_cosim (Verilator). Every divider cycle after the
   first must count 4A + B of the word loaded at its start, and the charge that the pump puts into the filter over
   each reference period must have the sign of the phase error wherever that error lies between 5 ps and a quarter
   period.

`locked` is 1 only when the settling run has settled, every judged cycle of the transistor run counted the
modulator's word, and no judged cycle pumped the wrong way. The word lines are driven by buffers of own transistors,
because the kit's BUFx2 behind a dac_bridge stalls ngspice's time step.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one analog block a file, and `ilona_top.spice`, which wires them |
| `benches/` | the ngspice decks, their post scripts, the loop bench and the measurement modules |
| `rtl/` | the modulator and the divider word in SystemVerilog |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement code and the Verilator test of the modulator |
| `doc/` | the design review table, the design failures met so far and the attempt records |

## Not built yet

The controller logic other than the modulator and the divider word, the C++ loop model, the OpenROAD flow, the
benches pump_mismatch, model, logic and flow, and the four planted faults. Each stands in `signoff/pending`.
