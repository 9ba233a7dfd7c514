# hakea-dpll

hakea-dpll is a dual-path digital PLL that clocks a time-interleaved ADC. It multiplies a
250 MHz reference by any integer N from 12 to 24, for 3.0 to 6.0 GHz, on the ASAP7 predictive
FinFET models (low-threshold devices, 0.7 V ±5%, -40 to 125 °C). A 16-tap flash TDC measures
the phase error, and a loop filter Kp + Ki/(1 - z^-1) in SystemVerilog drives a proportional DAC
of switched loads and an integral current-steering DAC into a three-stage current-starved ring
with a 4-bit band bank. The loop gain is set from measured DAC gains, not from a hand estimate.
Every analog block is a hand-written SPICE subcircuit, and the design is pre-layout.

```
 REF ─► refbuf ─┬─► tdc: 16 taps on DIV, sense-amplifier flops, lead/lag latch, retiming ─► q[15:0], lead
                │              ▲ DIV                                                      │
                │   counters (M, S) ◄── prescaler ÷4/5 ◄── restore ◄──┐                    ▼
                │              ▲ mc                                    │          logic (REF clock): tdc_decode,
                └──────────────────────────────── clk ────────────────┼────────► loop_filter, sigma_delta
                                                                       │            │ band   │ i_u, i_b   │ p
   bias ─► RC filter ─► idac ─► vring ─► ring ◄── bank ◄───────────────┼────────────┘        │            │
                                           ▲                           │                     │            │
                                           └── pdac ◄──────────────────┼─────────────────────┼────────────┘
                                           idac ◄──────────────────────┼─────────────────────┘
                                                                       └─► restore ─► buffer ─► 20 fF switch
```

## Results

All figures are from the schematic, in the sign-off run of 2026-12-20 (`signoff run
signoff/hakea.toml`, at tt, ss_hot and ff_cold; the band rows also at both ends of temperature,
supply and resistor spread at each corner), except the bias and idac rows, which come from the
bias and idac benches run by hand on the same day. The worst value over every corner and
condition is shown.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| Lowest frequency of the band bank | ≤ 3.0 GHz | 2.556 GHz | ff_cold, 125 °C, 0.735 V, R ×0.8 | osc | met |
| Highest frequency of the band bank | ≥ 6.0 GHz | 6.457 GHz | ss_hot, -40 °C, 0.665 V, R ×1.2 | osc | met |
| Least overlap of adjacent bands | ≥ 25% | 34.4% | ss_hot, 125 °C, 0.665 V, R ×0.8 | osc | met |
| Static phase error, 3σ of mismatch, untrimmed | ≤ 10 ps | 6.74 ps | ss_hot (32 draws) | tdc | met |
| Settling after the 30 ps step, typical corner | ≤ 32 cycles | not measured | | loop | open |
| Settling after the 30 ps step | ≤ 32 cycles | not measured | | loop | open |
| Reference spur at 6 GHz | ≤ -35 dBc | not measured | | loop | open |
| Power at 6 GHz, typical corner | ≤ 32 mW | not measured | | loop | open |
| Bandwidth, peaking, jitter, cold start, model agreement | | not built | | model | open |
| Logic bench, reset, slack, routing | | not built | | logic, flow | open |
| Prescaler at the ring's top frequency (own) | 0 miscounts | 0 | all 24 conditions | osc | met |
| Buffer duty driven by the ring (own) | ≤ 3% | 1.34% | ss_hot, 125 °C, 0.665 V, R ×1.2 | osc | met |
| Divide ratios 12 to 24 at 6 and 3 GHz (own) | 0 miscounts | 0 | every corner | divider | met |
| Prescaler speed (own) | ≥ 12 GHz | 27.0 GHz | ss_hot | divider | met |
| Buffer edge into 20 fF (own) | ≤ 15 ps | 12.9 ps | ss_hot | divider | met |
| TDC end codes, DIV 1 ns early and late (own) | lead 1 and 0 | 1 and 0 | every corner | tdc | met |
| TDC step (own) | 5 to 9 ps | 5.15 to 9.99 ps | ss_hot misses 9 ps | tdc | open |
| Bias settled inside the 0.25 µs wait (own) | ≤ 240 ns | 5861 ns | ss_hot (bench by hand) | bias | open |
| Integral DAC carries, mean less 3σ (own) | ≥ 0 LSB | -62.1 LSB | ff_cold (32 draws) | idac | open |

The closed loop on transistors is built (`benches/loop.py`, `hakea/loopdeck.py`) but has not
locked yet: its open-loop gain ramps run out of the TDC's range at every corner, for the reason
given in `signoff/pending`. The behavioural loop with the co-simulated logic settles in 13 cycles
after the 30 ps step (`benches/loop_behavioural.py`, behavioural model, not the schematic).

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then the verdict is `SIGNOFF OPEN`,
and `signoff/pending` lists every row not met, with its best figure and reason, and every part of
the specification not built yet.

## Getting started

The project needs these tools on the PATH: `signoff` (the project's sign-off command, required),
ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13,
Yosys, GNU make and Python 3.11. Python packages come from `requirements.txt`.

Run the typical-corner loop bench on transistors, as CI runs it, and copy its lock transient to
`doc/plots/lock_tt.png` (about 75 minutes of one core):

```
make setup loop
```

Run the tests and the whole sign-off, as CI does:

```
make setup test
```

Every bench runs through `signoff sim`, which hands it the corner. `make osc`, `make tdc`,
`make divider`, `make bias` and `make idac` run one bench at one corner (`CORNER=ss_hot`).
`make ramps` runs the open-loop gain ramps on transistors and `make settle` the settling run with
the behavioural ring, both outside CI, with their results in `doc/bringup.rst`. The plots in
`doc/plots/` are generated: `tuning.png` by `make plots` (the osc bench at each corner's own
condition, drawn by `doc/plots/tuning.py`), `lock_tt.png` by the loop bench (`make loop`), and
`lock_behavioural.png` by `python3 benches/loop_behavioural.py --plot doc/plots/lock_behavioural.png`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file; `spice/levels/` holds the DCO, divider and whole-loop levels |
| `rtl/` | loop logic in SystemVerilog |
| `benches/` | ngspice benches and their scripts (`osc`, `tdc`, `loop`, `divider`, `bias`, `idac`, the behavioural loop) |
| `hakea/` | measurements and bench helpers in Python |
| `tests/` | pytest tests and the Icarus logic bench |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, bring-up log, failure notes, plots |
