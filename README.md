# nova-strobe

nova-strobe is a clock generator for the PHY of a wide stacked-memory interface. It is a
supply-regulated ring PLL on the ASAP7 predictive FinFET models (0.7 V ±5%, -40 to 125 °C) that
multiplies a 400 MHz reference to 4.0, 4.8, 5.6 or 6.4 GHz. Its first divider is a dual-injection,
injection-locked divide-by-two that runs on the ring's regulated rail, so it follows the ring as
the rail moves. Every block is a hand-written transistor netlist in `ip/`.

```
ref -> 2 x INV -> PFD -> pump -> filter --VCTRL--> regulator --VREG--+--> ring (band) -> restorer --+--> gate -> buffer -> ck_out
                   ^                                                  |                             |
                   |                                                  +--> ILFD /2 (band, code) <----+ (switch and tail injection)
                   +---- div <- TSPC /5..8 <- restorer <------------------------+
bias (beta multiplier, V/R pump reference, VMID) -> pump, regulator, filter follower
```

## Results

Figures at tt, ss and ff from one clean-clone run of `bash .ci/run` on commit 404f15c (`signoff run` whole, at
wscale 1, 6,107 s of wall time). Schematic figures come from transistor netlists with junction areas and estimated wire
loads; model figures from the loop model fitted at that corner to the schematic's block runs,
with the pump's charge law from the detector and pump's own charge runs. None comes from a layout.
Each names its signoff bench, run by `signoff sim signoff/nova_strobe.toml BENCH --corner C` and by
`signoff run`. The full table, with
limits and more figures, is in `doc/datasheet.rst`.

| figure | tt | ss | ff | source | bench |
|---|---|---|---|---|---|
| loop locked at 6.4 GHz (lock) | 1 | 1 | 1 | schematic | loop (fallback pair) |
| phase error at the detector over the last 16 cycles | 5.2 to 6.2 ps | 11.6 to 12.6 ps | 2.7 to 3.6 ps | schematic | loop |
| power in lock | 3.40 mW | 3.11 mW | 4.58 mW | schematic | loop |
| model against the transistors after a 100 ps step (model_agreement) | 5.7% | 5.8% | 3.7% | model and schematic | loop |
| ring range, band 0 at 0.35 V to band 7 at 0.55 V | 2.369 to 10.915 GHz | 1.896 to 7.667 GHz | 3.222 to 15.606 GHz | schematic | ring |
| divider hold at the worst channel, 16 seeds (divider_hold) | 25.5% | 29.5% | 11.4% | schematic | divider |
| smallest ILFD code step (divider_step_min) | 3.47% | 3.54% | 3.34% | schematic | divider |
| static phase error, worst of 16 seeds | 14.3 ps | 21.1 ps | 9.8 ps | schematic | pump |
| detector's smallest output peak, aligned and 5 ps either way (detector_peak; with doubled wires) | 102.8% (102.2%) | 102.0% (101.5%) | 103.4% (102.7%) | schematic | pump (detector) |
| smallest slope of charge against phase error over -20 to +20 ps, share of the end-to-end slope | 0.92 | 0.94 | 0.87 | schematic | pump |
| share of time up (dn) stays set with div (ref) held still, doubled wires (detector_hold) | 1.000 | 1.000 | 1.000 | schematic | detector |
| model's detector against the transistors, mean pull-in current, 36 cases (detector_pullin_error) | 0.62% | 0.95% | 0.41% | model and schematic | pullin |
| gate shortest pulse, share of the period | 48.9% | 47.8% | 49.4% | schematic | gate |
| VREG noise, largest from 1 to 200 MHz, nominal sweep and 16 seeds | 2.81 nV/rtHz | 3.40 nV/rtHz | 2.87 nV/rtHz | schematic | ldo |
| lock time from power-good, worst channel | 7.25 us | 7.94 us | 8.93 us | model | model |
| loop bandwidth, smallest to largest channel | 7.4 to 11.1 MHz | 5.3 to 6.7 MHz | 13.3 to 13.5 MHz | model | model |
| peaking, worst channel | 0.92 dB | 0.95 dB | 0.81 dB | model | model |
| integrated jitter 1 to 200 MHz, worst channel (estimate, BSIM-CMG default noise parameters) | 2.31 ps | 2.82 ps | 2.40 ps | model on .noise and impulse sensitivity | model |
| reference spur below the carrier (stretch, estimate) | 80.6 dB | 80.9 dB | 82.5 dB | schematic, settling run | loop |
| added jitter under 20 mV ripple at 10 MHz (stretch, not met) | 31.2 ps | 59.2 ps | 31.0 ps | model | model |
| logic bench cases; failures | 36; 0 (no corner, fits of all three) | | | model with the Verilated logic | logic |
| control logic routed; worst setup and hold slack, slow and fast, 5% derate | 0 violations; 33 and 53 ps slow, 206 and 19 ps fast | | | flow | flow |

Rows of the specification that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints. The pump's replica node (own row replica_deviation)
is unmet and out of reach after three recorded attempts.

## Channels

| channel | ck_out (GHz) | N | ILFD output (GHz) | TSPC modulus |
|---|---|---|---|---|
| 0 | 4.0 | 10 | 2.0 | 5 |
| 1 | 4.8 | 12 | 2.4 | 6 |
| 2 | 5.6 | 14 | 2.8 | 7 |
| 3 | 6.4 | 16 | 3.2 | 8 |

The control logic (`rtl/strobe_ctrl.sv`) calibrates the band and ILFD code from power-good, and each
channel's pump register resets to its own code (ICP0 to ICP3 at 5, 6, 7 and 8). The loop bench
presets the band, ILFD code and pump code instead, and the model and logic benches run the logic.
VMID is the bias divider's 9/14 of the supply in every bench.

## Commands

On a fresh machine with the ASAP7 kit under `$PDK_ROOT`:

```
make loop      # the closed loop at typical, 6.4 GHz, and its result (CORNER=ss or ff for the others)
make test      # the CI command: builds the tools, tests them, runs signoff whole, prints signoff/pending
make rtl       # lint, synthesis, the Icarus reset test and the directed sequences of the control logic
make fits      # the model bench at tt, ss and ff, writing the fits in tests/cases/ that the logic bench reads
make flow      # the stock OpenROAD flow of the control logic, timed at slow and fast with a 5% derate
```

Two longer runs stay outside CI and write their tables in `doc/tables/`:

```
make wires       # signoff whole with doubled wire loads (-D wscale=2), then the margins at wscale 1 and 2 in wire_loads.rst
make crossings   # each block's shortest bench at the crossings of bench/crossings.txt, two at a time, into crossings.rst
make power       # the transistor loop at every channel at tt, into power_channels.rst
```

`make datasheet-tables RUN="..."` writes the datasheet's rows and start-up tables from the last signoff run.

`make wires` reads the wscale-1 values that `make test` or `make signoff` leaves in `build/signoff/nova_strobe`.
Any bench takes the wire scale from `WSCALE` (default 1), for example `make bench-ring WSCALE=2`, and a crossing's
name serves as a corner (`make bench-ldo CORNER=ss_cold`).

Every target builds what it calls before it simulates, and a bench prints a line on stderr as each
run starts, with the count of runs before it. `make loop` takes about 10 minutes on a free machine.

`bash .ci/run` installs what is missing and calls `make test`, which compiles every source once and
builds and tests side by side on every core before signoff starts. Block benches run one corner at a
time (`make bench-ring CORNER=tt`, and likewise `bench-ldo`, `bench-bias`, `bench-filter`,
`bench-pfd`, `bench-pump`, `bench-ilfd`, `bench-tspc`, `bench-gate`). `make bench-pfd` runs the
detector's edge pairs and held state, and `make bench-pullin` its pull-in cases against the model's
detector, which signoff runs as the benches `detector` and `pullin`. `make tables` regenerates the
sizing tables, and `doc/plots/make_plots.sh` redraws the plots from the last ring and loop runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make test` runs
`signoff run signoff/nova_strobe.toml` whole. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`.

## Tree

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, the loop top `strobe_pll`, and the includes for wire loads, the control window and device parameters |
| `bench/` | ngspice decks and the scripts that run them, with `bench/loop/behavioural.sp` for bring-up only |
| `rtl/` | the control logic `strobe_ctrl` in synthesisable SystemVerilog, with its file list |
| `model/` | the event-driven C++17 loop model, its fit reader and linear analysis |
| `tools/` | C++17 measurement tool (`measure`) on ngspice raw files |
| `tests/` | tests of the tools, the model and the logic, with known-answer decks and the committed fits (`make fits`) in `tests/cases/` |
| `sizing/` | gm/ID and inverter delay tables and their generator |
| `flow/` | the OpenROAD flow script of the control logic, its constraints and the plot of the routed logic |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, control-logic rules and plots |
