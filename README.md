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

Every figure is from the schematic (transistor netlists with junction areas and estimated wire
loads) at tt. None comes from the model, which is not built yet, or from a layout. The corners and
more figures are in `doc/datasheet.rst`; `signoff run` judges the ring, gate, pump and loop rows at
every corner.

| figure | tt | run |
|---|---|---|
| loop locked at 6.4 GHz (error within 20 ps, drift under 2 ps, 16 counts, over 16 reference cycles) | 1 | `make loop CORNER=tt` (fallback pair), settling run |
| phase error at the detector in lock; drift | 7.8 to 9.1 ps; -0.93 ps | `make loop CORNER=tt` (fallback pair), settling run |
| ck_out cycles per reference cycle on transistors alone | 16 in each of 10 cycles | `make loop CORNER=tt` (fallback pair), transistor run |
| phase error on transistors alone, first to tenth cycle | -109.6 to -88.5 ps | `make loop CORNER=tt` (fallback pair), transistor run |
| power from the supply in lock | 2.81 mW | `make loop CORNER=tt` (fallback pair), transistor run |
| loop bench CPU time; time steps | 697 s; 414,294 | `make loop CORNER=tt` (fallback pair) |
| whole transistor deck, 460 ns after the step: error over the last 16 cycles; drift; locked | 14.7 to 16.8 ps; -2.14 ps; 0 | `make loop MODE=full CORNER=tt SETTLE_NS=460` |
| ring range, band 0 at 0.35 V to band 7 at 0.55 V | 2.369 to 10.915 GHz | ring bench, `make bench-ring CORNER=tt` |
| ILFD lock range at the 3.2 GHz output (band 5, code 3), as input frequency | 3.114 to 7.752 GHz | ILFD bench, `make bench-ilfd CORNER=tt` |
| pump current at code 7, up and down | 13.92, 13.88 uA | pump bench, `make bench-pump CORNER=tt` |
| static phase error, worst of 16 mismatch seeds | 19.7 ps | pump bench, `make bench-pump CORNER=tt` |
| regulator closed-loop bandwidth; phase margin | 594 MHz; 74 deg | regulator bench, `make bench-ldo CORNER=tt` |
| gate shortest pulse, share of the period | 48.86% | gate bench, `signoff sim signoff/nova_strobe.toml gate --corner tt` |

Rows of the specification that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Channels

| channel | ck_out (GHz) | N | ILFD output (GHz) | TSPC modulus |
|---|---|---|---|---|
| 0 | 4.0 | 10 | 2.0 | 5 |
| 1 | 4.8 | 12 | 2.4 | 6 |
| 2 | 5.6 | 14 | 2.8 | 7 |
| 3 | 6.4 | 16 | 3.2 | 8 |

The control logic, the loop model and the jitter budget are not built yet. Until the logic exists,
the loop bench presets the band, the ILFD code and the pump code that calibration would find.

## Commands

On a fresh machine with the ASAP7 kit under `$PDK_ROOT`:

```
make loop      # the closed loop at typical, 6.4 GHz, and its result (CORNER=ss or ff for the others)
make test      # the CI command: builds the tools, tests them, runs signoff whole, prints signoff/pending
```

`bash .ci/run` installs what is missing and calls `make test`. Block benches run one corner at a
time (`make bench-ring CORNER=tt`, and likewise `bench-ldo`, `bench-bias`, `bench-filter`,
`bench-pfd`, `bench-pump`, `bench-ilfd`, `bench-tspc`, `bench-gate`). `make tables` regenerates the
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
| `tools/` | C++17 measurement tool (`measure`) on ngspice raw files |
| `tests/` | tests of the tool, with known-answer decks in `tests/cases/` |
| `sizing/` | gm/ID and inverter delay tables and their generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, control-logic rules and plots |
