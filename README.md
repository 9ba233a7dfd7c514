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

RESULTS_TABLE

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then the verdict is `SIGNOFF OPEN`,
and `signoff/pending` lists every row not met, with its best figure and reason, and every part of
the specification not built yet.

## Getting started

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45
with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, GNU
make and Python 3.11. Python packages come from `requirements.txt`.

Run the typical-corner closed loop on transistors, which writes `doc/plots/lock_tt.png`:

```
make setup loop
```

Run the tests and the whole sign-off, as CI does:

```
make setup test
```

`make osc`, `make tdc` and `make divider` run one bench at one corner (`CORNER=ss_hot`).

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file; `spice/levels/` holds the DCO, divider and whole-loop levels |
| `rtl/` | loop logic in SystemVerilog |
| `benches/` | ngspice benches and their scripts (`osc`, `tdc`, `loop`, `divider`, the behavioural loop) |
| `hakea/` | measurements and bench helpers in Python |
| `tests/` | pytest tests and the Icarus logic bench |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, bring-up log, failure notes, plots |
