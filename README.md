# hakea-dpll

hakea-dpll is a dual-path digital PLL that clocks a time-interleaved ADC. It multiplies a
250 MHz reference by any integer N from 12 to 24, for 3.0 to 6.0 GHz, on the ASAP7 predictive
FinFET models (low-threshold devices, 0.7 V ±5%, -40 to 125 °C). A 16-tap flash TDC measures
the phase error, and a loop filter Kp + Ki/(1 - z^-1) in SystemVerilog drives a proportional DAC
of switched loads and an integral DAC of switched resistor cells, which sets the starving current
of a three-stage current-starved ring with a 4-bit band bank. The logic brings the loop from
reset to lock by itself: band search and frequency lock by prescaler count, acquisition in gear,
an on-chip trim of both loop gains from measured DAC gains, and lock detection, with a register
port for N, overrides and status. Every analog block is a hand-written SPICE subcircuit, and
the design is pre-layout.

```
 REF ─► refbuf ─┬─► tdc: 16 taps on DIV, sense-amplifier flops, lead/lag latch, retiming ─► q[15:0], lead
                │              ▲ DIV                                                      │
                │   counters (M, S) ◄── prescaler ÷4/5 ◄── restore ◄──┐                    ▼
                │              ▲ mc                                    │          logic (REF clock): tdc_decode,
                └──────────────────────────────── clk ────────────────┼────────► loop_filter, sigma_delta,
                                                                       │          sequencer, band_search,
                                                                       │          freq_lock, gain_trim,
                                                                       │          lock_detect, regs
                                                                       │            │ band   │ i_u, i_b   │ p
   bias ─► RC filter ─► idac ─► vring ─► ring ◄── bank ◄───────────────┼────────────┘        │            │
                                           ▲                           │                     │            │
                                           └── pdac ◄──────────────────┼─────────────────────┼────────────┘
                                           idac ◄──────────────────────┼─────────────────────┘
                                                                       └─► restore ─► buffer ─► 20 fF switch
```

## Results

Every figure below is from the schematic, in the sign-off run of commit eb58d53 (`.ci/run` in a
fresh clone with an empty HOME, on this machine's 8 cores, 2026-12-24, SPICE tree 0373f54), which
took 93.2 minutes and 688.7 CPU-minutes, exited 0 and ended with `SIGNOFF OPEN`: every miss is on
`signoff/pending` (cold start, TDC step and the three logic rows, which the sign-off does not run
yet), and all three planted faults were caught. The bandwidth, peaking and cold-start rows come
from the loop model, fitted at each corner to the model bench's own block simulations, with the
TDC's thresholds of codes -4 to +4 bisected to 0.25 ps and the TDC's mismatch drawn from eight
seeds, and with the proportional DAC read bit by bit in two bands and at p = ±32 in the others, so
that the locked loop works at the DAC's gain through p = ±8. They are taken from 468 seeded cold
starts a corner, each on one of the draws, through the logic's Python reference under the noise
estimate's noise, with the Kp and Ki that the chip's own trim sets, each row the worst of three
sigma and the worst seed, measured and in the linear loop at the plant's true gains
(`doc/datasheet.rst`, Loop model). The jitter row is an estimate from the model bench's noise
estimate (device noise from `.noise` at frozen bias points and the ring's impulse sensitivity
from charge kicks), the larger of the linear loop's and the edge-by-edge model's figures; the
noise estimate and its jitter budget by source are in `doc/datasheet.rst` (noise estimate). The
worst value over every corner and condition is shown.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lowest frequency of the band bank | at most 3 GHz | 2.578 GHz | ff_cold, 125 °C, 0.735 V, R ×0.8 | met |
| Highest frequency of the band bank | at least 6 GHz | 6.636 GHz | ss_hot, -40 °C, 0.665 V, R ×1.2 | met |
| Least overlap of adjacent bands | at least 25% | 42.7% | ss_hot, -40 °C, 0.735 V, R ×1.2 | met |
| Static phase error, 3σ of mismatch, untrimmed | at most 10 ps | 5.39 ps | ss_hot, 32 draws (tt 3.31, ff_cold 2.48) | met |
| Bandwidth after trim, N = 12 to 24, 468 seeded starts under noise (model) | 3 to 5 MHz | 3.21 and 4.72 MHz | ff_cold (tt 3.23 to 4.49, ss_hot 3.27 to 4.52) | met |
| Peaking after trim, same starts (model) | at most 2 dB | 1.72 dB | ff_cold (tt 1.61, ss_hot 1.62) | met |
| Trimmed Kp times the proportional DAC's gain through p = ±8, over the target, mean of each N, same starts (model, own) | 0.8 to 1.2 | 0.962 and 1.022 | tt and ff_cold (ss_hot 0.976 to 1.005) | met |
| Cold start, reset to lock, same starts (model) | at most 10 µs | 11.61 µs | ff_cold, a start after a failed trim (tt 7.06; ss_hot 11.24, also after a failed trim) | missed, pending |
| Bandwidth at N = 24, one band's fit through the model (own) | at least 3 MHz | 3.95 MHz | tt (ss_hot 4.09, ff_cold 4.14) | met |
| Peaking at N = 24, one band's fit through the model (own) | at most 2 dB | 0.73 dB | tt | met |
| Trimmed Kp times the DAC's gain through p = ±8 on that band's fit, over the target (own) | at most 1.2 | 1.014 | tt (ss_hot 1.007, ff_cold 1.008) | met |
| Jitter, 10 kHz to 125 MHz (model estimate with device noise) | at most 5 ps (stretch 4 ps) | 3.47 ps | ff_cold, N = 12 (tt 3.07, ss_hot 3.04) | met, and the stretch |
| Settling after the 30 ps step, typical corner | at most 32 cycles | 8 cycles | tt | met |
| Settling after the 30 ps step | at most 32 cycles | 12 cycles | ff_cold (ss_hot 6) | met |
| Reference spur at 6 GHz, last 24 cycles | at most -35 dBc | -70.8 dBc | ss_hot (tt -76.3, ff_cold -79.8) | met |
| Power at 6 GHz, typical corner | at most 32 mW | 1.71 mW | tt | met |
| Model against the transistor run | at most 20% | 16.6% | ff_cold (tt 9.7%, ss_hot 0.06%) | met |
| pbias's drift over the transistor run (own) | at most 5 µV | 0.527 µV | ff_cold (tt 0.264, ss_hot 0.216) | met |
| Sweep against the loop's prerun, frequency (own) | at most 0.1% | 0.016% | ss_hot | met |
| Sweep against the loop's prerun, code slope (own) | at most 5% | 0.44% | ss_hot (tt 0.19%, ff_cold 0.29%) | met |
| Transistor run's count and correction sign (own) | 0 | 0 and 0 | every corner | met |
| Logic bench against the model, 55 cases | 0 failed checks | 0 | the three corners' fits | met |
| Unknown outputs after reset | 0 | 0 | Icarus | met |
| Logic slack and routing | | | | not in this run (Logic flow) |
| Divide ratios 12 to 24 at 6 and 3 GHz (own) | 0 miscounts | 0 | every corner | met |
| Prescaler speed (own) | at least 12 GHz | 27.0 GHz | ss_hot | met |
| Buffer duty at 3 and 6 GHz (own) | at most 3% | 0.87% | ss_hot | met |
| Buffer edge into 20 fF (own) | at most 15 ps | 12.9 ps | ss_hot | met |
| Restorer load on a ring node (own) | at most 3 fF | 0.31 fF | ff_cold | met |
| Prescaler at the ring's top frequency (own) | 0 miscounts | 0 | every condition | met |
| Buffer duty driven by the ring (own) | at most 3% | 2.57% | ss_hot, -40 °C, 0.735 V, R ×1.2 | met |
| Ring one cycle after code and band steps (own) | at most 2% of the step | 0.37% | ff_cold, 125 °C, 0.735 V, R ×0.8 | met |
| Resolution of that reading (own) | at most 1% | 0.19% | ss_hot, -40 °C, 0.665 V, R ×0.8 | met |
| TDC end codes, DIV 1 ns early and late (own) | lead 1 and 0 | 1 and 0 | every corner | met |
| TDC step (own) | 5 to 9 ps | 5.45 to 9.72 ps | ss_hot misses 9 ps (tt 7.14) | missed, pending |
| TDC word cycle by cycle at 250 MHz under the logic's load (own) | 0 wrong words | 0 of 93 | every corner | met |
| TDC codes just inside both ends read by the word bench (own) | none missing | none | every corner | met |
| TDC retiming pulse's end to the amplifiers' precharge (own) | at least 10 ps | 13.8 ps | ff_cold (tt 18.0, ss_hot 23.8) | met |
| TDC word valid after REF's fall, against the flow's input delay (own) | at most 150 ps | 88.8 ps | ss_hot (tt 67.9, ff_cold 52.0) | met |
| Bias settled inside the 0.25 µs wait (own) | at most 240 ns | 129 ns | ss_hot | met |
| The same at -40 °C, 0.665 V, R ×1.2 (own) | at most 240 ns | 124 ns | ss_hot | met |
| Integral DAC carries, mean less 3σ (own) | at least 0 LSB | 0.27 LSB | ff_cold (32 draws) | met |
| Integral DAC steps in the draw's own LSB, 3σ (own) | 0.7 to 1.3 LSB | 0.77 to 1.29 LSB | ss_hot (32 draws) | met |

The transistor loop settles at every corner: every block on transistors, the logic
co-simulated, 40 reference cycles with the 30 ps step on the first aligned edge
(`doc/plots/lock_tt.png`, drawn by the loop bench at tt in the sign-off run above, with the
model's run beside the transistor run). The attempts that got there are in
`doc/attempts/lock-corners.rst`. The loop bench also runs the model with its own preset, gains and
TDC beside the transistor run. The model's noiseless run puts the step's own share of the spur at
-74.4, -69.1 and -84.3 dBc at tt, ss_hot and ff_cold. Its trajectory agrees within 9.7% at tt,
0.06% at ss_hot and 16.6% at ff_cold, inside the 20% row at every corner: the resized proportional
DAC moves the ring as much a code on the sweep's step to p = ±32, where the bench reads it, as at
the small codes that the loop uses (failure notes 70 and 78). Moving its resting
phase by half a TDC step or its thresholds by 2 ps moves the figure by 12.9% at tt and 21.3% at
ss_hot, while at ff_cold one of the four moved runs differs by 4682 points
(`doc/attempts/model-agreement.rst`). The supply pushing that the osc bench prints ranges from
0.28 to 1.27% per 10 mV over the 24 conditions, and the loop's jitter for 1 mV rms of white noise
on the on-chip supply up to 125 MHz (`supply_jitter_ps_per_mv`) from 3.1 to 14.1 ps, so that
noise must stay well under 0.3 mV rms. All three planted faults were caught in the same run: the
TDC's lead/lag inputs swapped (`tdc_early_end` on the short `tdc_ends` bench), the proportional
DAC's sign rail (`gain_bandwidth_low` on the gain bench, 1.66 to 1.86 MHz at the three corners)
and lock declared on any in-range code (`logic_bench`, 1,329 failed checks).

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then the verdict is `SIGNOFF OPEN`,
and `signoff/pending` lists every row not met, with its best figure and reason, and every part of
the specification not built yet.

CI (`.ci/run`) prints its wall time and CPU time at its end, and every bench prints the CPU
seconds it used. The sign-off run of bd1d6c0, which read every row value of the run of eb58d53
above, took 90.5 minutes and 656.3 CPU-minutes on 8 cores (eb58d53 93.2 and 688.7):
inside the 100 minutes of wall time that CI allows, but over its 600 CPU-minutes (`ci_time` in
`signoff/pending`). The table by bench is in `doc/bringup.rst` (CI time), the figures before and after the earlier cuts
side by side in `doc/ci-time-figures.rst`, and every cut tried in `doc/attempts/ci-time.rst`.

The model runs the loop edge by edge in numba. `make model-speed`, run by hand on 2026-12-21 and
written down with 9ac92a1 (SPICE tree 3a73f75; the commit it ran on was not recorded), timed 40
reference cycles at tt: 87 µs in the model against 1,464 s for the behavioural ngspice settling run, a
ratio of 1.7 × 10^7 (465 with numba's compile on the first call).

## Getting started

The project needs these tools on the PATH: `signoff` (the project's sign-off command, required),
ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13,
Verilator (lint only), Yosys, `prlimit`, GNU make and Python 3.11. Python packages, cocotb among
them, come from `requirements.txt`. The logic's flow (`make flow`, outside the sign-off) also needs
OpenROAD and OpenROAD-flow-scripts with its ASAP7 platform, named by `$FLOW_HOME`.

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
`make tdc_ends`, `make tdc_word`, `make divider`, `make bias`, `make idac` and `make gain` run one
bench at one corner (`CORNER=ss_hot`).
`make model` runs the model bench at one corner, and `make logic` the logic bench. `make ramps` runs the open-loop gain ramps on
transistors and `make settle` the settling run with the behavioural ring, both outside CI, with
their results in `doc/bringup.rst`. The plots in
`doc/plots/` are generated: `tuning.png` by `make plots` (the osc bench at each corner's own
condition, drawn by `doc/plots/tuning.py`), `lock_tt.png` by the loop bench (`make loop`), and
`lock_behavioural.png` by `python3 benches/loop_behavioural.py --plot doc/plots/lock_behavioural.png`,
and `phase_noise_tt.png` by `make noise-plot` (the model bench at tt, its noise estimate at
6 GHz drawn by `doc/plots/phase_noise.py`). For work on the model and the noise estimate,
`signoff sim signoff/hakea.toml model --corner tt -D model_fit=tests/cases/fit_tt.json` starts the
model bench from a committed fitted set in place of its own measurements.

## Logic flow

The loop logic is placed and routed by the stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`) on its ASAP7 platform. The flow's top is `dpll_logic_block`
(`flow/dpll_logic_block.sv`), which holds `dpll_logic` on REF beside the prescaler-cycle counter
on the prescaler's output. `flow/run.sh` runs the flow with `flow/config.mk` and
`flow/constraint.sdc` in a run folder outside the repository (by default `build/flow`, which git
ignores), and `flow/report.tcl` then reads the routed database. The flow bench
(`benches/flow.py`) runs both. It is run by hand with `make flow` and is not in the sign-off yet:
its first whole run there stopped at the floorplan (failure note 72), so the three logic rows
stay in `signoff/pending` with the figures below until a whole run with the flow has been made.

```
make flow          # benches/flow.py, into build/flow
make flow-plot     # doc/plots/flow_routed.png from that run's GDS, with $PYTHON_EXE
```

Yosys reads the SystemVerilog with its built-in `read_slang`. Synthesis maps to the slow corner
(`CORNER = WC`), and the flow repairs timing at the slow and fast corners (`CORNERS = slow fast`,
the platform's WC and BC NLDM lists) with 20 ps of hold margin. The flow builds every view it
needs in the run folder from the platform's Liberty, LEF and GDS, and none of them, nor any ODB
or GDS of the run, is committed. The flow's `make lvs` fails as installed, so it is not run and
the routed logic has no LVS here.

The constraints are in ps and fF, as the platform's Liberty is. Every path carries a 5% derate,
early and late, on cells and nets.

| Clock or port | Constraint |
|---|---|
| `clock` (REF) | 4000 ps, uncertainty 100 ps for setup and 20 ps for hold |
| `prescaler_clock` | 333 ps (12 GHz over 4, 1.15 times the ring's top at ff_cold), uncertainty 20 and 10 ps |
| Gray count into REF's synchroniser | at most 333 ps (`set_max_delay`), no hold check |
| `rst_n` to the counter's reset | at most 2000 ps, no hold check |
| `q`, `lead` | 30 to 150 ps after REF's falling edge (the TDC's retiming flop), 1.5 fF of wire beside the port buffer, 2 fF in all as the datasheet gives |
| `rst_n`, `reg_address`, `reg_write_data`, `reg_write` | 50 to 800 ps after REF |
| `reg_read_data`, `locked`, `cal_fail` | 800 ps before REF, 5 fF |
| `band`, `i_u`, `i_b`, `p`, `m`, `s`, `bias_en` | 1000 ps before REF; 2 fF, and on `band` 16 to 117 fF for the bank's switch gates |

The bench prints these figures.

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | worst setup slack, slow and fast corners |
| `hold_slack_ns` | worst hold slack, slow and fast corners |
| `route_violations` | violations left by the detailed router |
| `power_uw` | total power at the typical corner with REF at 250 MHz and the counter at 1.5 GHz, default activity |

The flow bench run by hand at 88d9332 (2026-12-24; the flow reads no SPICE), whose constraints give each TDC input
the 1.5 fF of wire of the datasheet's load, gave the same slack as the run of 078431f without that load, and these
results on the routed netlist of the logic (neither model nor schematic), for
the 23,396 cells that synthesis maps (2,641 µm² at 42% utilization). The loop and the trim compute their next
registers for all 17 TDC codes and pick one after REF's falling edge, which doubled the cells (attempts page "Logic
timing on ASAP7").

| Row | Limit | Figure | Status |
|---|---|---|---|
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.048 ns (slow; fast 0.193 ns) | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.017 ns (fast) | met |
| Routing violations | 0 | 0 | met |
| Power at typical, 250 MHz (vectorless estimate) | | 1.84 mW | |

That run took 76.2 CPU-minutes and 48.5 minutes of wall time on two threads beside other runs, far over the few minutes aimed at
(`flow_cpu_time` in `signoff/pending`). The planted fault `tests/faults/flow_cts_repair_skipped.patch` skips the
flow's repair after clock tree synthesis, so no hold buffer is inserted. The flow bench on a patched copy of b9b182c
read a worst hold slack of -0.157 ns and missed `logic_hold_slack` (-0.113 ns on a copy of 2d7f73d). The sign-off
will run this fault with the other three once the flow bench is in it (`fault_layout` in `signoff/pending`).

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file; `spice/levels/` holds the DCO, divider and whole-loop levels |
| `rtl/` | loop logic in SystemVerilog, one module a file, under `dpll_logic` (register map in `doc/registers.rst`) |
| `flow/` | the logic's OpenROAD flow: its top `dpll_logic_block`, script, design configuration, constraints and the report of slack and power |
| `benches/` | ngspice benches and their scripts (`osc`, `tdc` and its `tdc_ends` and `tdc_word` modes, `loop`, `model`, `gain`, `divider`, `bias`, `idac`, the behavioural loop) and the logic bench (`logic`) |
| `hakea/` | the loop model (`model.py`, `loopmath.py`), its fit and response (`fit.py`, `response.py`, `agreement.py`), the plant and cold start (`plant.py`, `coldstart.py`), the noise estimate (`isf.py`, `devnoise.py`, `phasenoise.py`, `jitter.py`, `ringdeck.py`), the logic's Python reference (`logic/`), measurements and bench helpers in Python |
| `tests/` | pytest tests, the Icarus benches of each logic module, the cocotb logic bench (`tests/cocotb/`), fitted sets and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, bring-up log, failure notes, plots |
