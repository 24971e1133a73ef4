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

RESULTS_TABLE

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

LOOP_FORM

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
