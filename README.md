# urbeam

urbeam is a readout channel for a superconducting nanowire single-photon
detector (SNSPD) on IHP SG13G2. It biases the nanowire from a 6-bit current
DAC, amplifies the step that a photon makes at the pad, fires one count and
closes a shunt across the wire until the hotspot has collapsed, so that the
wire never latches. It is built for the photon-detection chip of a
colour-centre quantum processor, where channels are woken only for qubit
readout and heralding windows. It is specified to count at 12.5 MHz under
100 uW and to wake from power-down in under 1 us. Section 2 gives the
figures of the last recorded run.

## 1 Block diagram

```
 bench iref ──► bias ──┬─ nb, pb ──────┬──────────────┬──────────┐
                       ▼               ▼              ▼          ▼
 detector ─ bond ─ det ─[Cc]─► amp ──aout──► comparator ──► latch ──► count
  (bench)   wire    │  ▲        ▲     │          ▲           │  ▲
                    │  └── dac  │     └─► fbamp  │ vref_cmp  ▼  │ rst
                    │           └─vload─┘  ▲     │         delay┘
                    └── shunt (10 kOhm ∥ coded legs) ◄── quench
                                      refs ┘ vref_fb
 urbeam_seq (SystemVerilog): en ─► en_bias, replica, preset, hold, arm
```

The amplifier is AC-coupled, because the wire is a short at DC. Its load
bias is held by a feedback amplifier that keeps aout near 0.45 vdd. At wake
a copy of the gain stage first holds vload at its balance (replica), the
feedback amplifier then runs in a fast gear (preset) and settles the rest
in its slow gear before arm. A photon pulls aout through the comparator
threshold, the latch sets, count rises and quench closes the shunt. The
delay chain resets the latch one T_d later and blanks it for one more T_d
while the pad rings after release.

## 2 Results

The urbeam datasheet, in `doc/`, gives the pins, modes, wake sequence,
shunt window, power, area and every row with its worst corner and margin.
The short table below is written by `doc/results.py` from the reports of
`signoff run`, in the same run as the datasheet's, so the two agree.

<!-- results begin (written by doc/results.py) -->

Figures from `signoff run` of each configuration at commit 081497d, written by `doc/results.py`.

| Row | Limit | Worst figure | Margin | View | Status |
|---|---|---|---|---|---|
| Missed, repeated and false counts plus latching, 12.5 MHz train, typical | max 0 events | 0 events at tt | +0 events | schematic | met |
| Missed, repeated and false counts plus latching, 12.5 MHz train | max 0 events | 0 events at tt | +0 events | schematic | met |
| Counts in 2 us of dark after wake-up, with mismatch | max 0 counts | 0 counts at tt sample 1 | +0 counts | schematic | met |
| Count jitter, rms, from .noise over the slope at threshold | max 40 ps | 35.508 ps at ss_hot | +4.492 ps | schematic | met |
| Detector bias at code 30 before trim, mean and 3 sigma of mismatch | 14 to 16 uA | 15.747 uA (3sigma of 20 samples) at ff_cold | +0.2526 uA | schematic | met |
| Enable to first valid count | max 1000 ns | 876.83 ns at ss_hot | +123.2 ns | schematic | met |
| Active power on the 12.5 MHz train | max 100 uW | 77.389 uW at tt | +22.61 uW | schematic | met |
| Power-down current into the macro | max 1 uA | 0.80589 uA at ff_hot | +0.1941 uA | schematic | met |
| Phase margin of the load-bias feedback loop | min 45 deg | 73.647 deg at ff_cold | +28.65 deg | schematic | met |
| Gain margin of the load-bias feedback loop | min 10 dB | 20.295 dB at ff_cold | +10.3 dB | schematic | met |
| Load-bias loop within 5 mV of its point, from any rail pair, after enable | max 400 ns | 980.96 ns at ss_hot | -581 ns | schematic | not met |
| Model against transistors, photon-to-count latency | max 15 % | 2.2033 % at tt | +12.8 % | schematic | met |
| Sequencer self-checking bench failures | max 0 failures | 0 failures | +0 failures | logic | met |
| Sequencer outputs unknown after reset in Icarus | max 0 outputs | 0 outputs | +0 outputs | logic | met |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | min 0 ns | 0.0898 ns | +0.0898 ns | logic | met |
| Sequencer routing violations | max 0 violations | 0 violations | +0 violations | logic | met |
| Missed, repeated and false counts plus latching, 20 MHz train | max 0 events | 0 events at tt | +0 events | schematic | met, stretch |
| Count jitter, rms, stretch | max 25 ps | 35.508 ps at ss_hot | -10.51 ps | schematic | not met, stretch |
| Wires latched by a second photon 11.25 ns after the first, armed channel | max 0 wires | 0 wires at tt spacing=11.25n | +0 wires | schematic | met |
| Wires latched by a second photon 12.5 ns after the first, armed channel | max 0 wires | 0 wires at ff_cold spacing=12.5n | +0 wires | schematic | met |
| Missed, repeated, false and latched counts on the 12.5 MHz train at ss, 1.32 V, -40 C | max 0 events | 0 events at ss_1v32_cold | +0 events | schematic | met |
| Load-bias loop settled from each rail pair of aout and vload at ss, 1.32 V, -40 C | max 400 ns | 984.14 ns at ss_1v32_cold | -584.1 ns | schematic | not met |
| Closed-loop gain from gate to aout at 30 MHz, load loop closed | min 28 dB | 29.475 dB at ss_hot | +1.475 dB | extracted | met |
| Phase margin of the load-bias loop, slow and fast gear | min 45 deg | 71.705 deg at ff_cold | +26.71 deg | extracted | met |
| Trip point of aout against vref_cmp, mean and 3 sigma of mismatch | -31.8 to 31.8 mV | -40.478 mV (3sigma of 30 samples) at tt | -8.678 mV | extracted | not met |

<!-- results end -->

The active power figure leaves out the sequencer's clock power (datasheet,
section 7).

The run was `bash .ci/run` in a fresh clone of commit 081497d with an
empty HOME. It took 26.7 minutes on 8 cores and 144 CPU-minutes of user
time (2 more of system time), within the plan's budget of 150
CPU-minutes.
Every row runs on the schematic of the channel, and the drawn amplifier,
fbamp and comparator are judged in their own configurations. On the drawn
core the channel does not yet meet its rows (the pending row
extracted_rows). The latch has an open hazard that the regular trains do
not show: a second photon 9.25 to 12.0 ns after another (and 5.0 to
5.25 ns at tt) can latch the wire (the pending row pair_latch, and the
model's Poisson sweep in `doc/`).
The rows pair_tt and pair_ff_cold hold a spacing just past that range at
tt and at ff_cold to no latched wire.
Rows that are not met are listed in `signoff/pending` with their reason,
and each run prints every corner into `build/signoff/*/spec/table.md`.

## 3 Sign-off

The project needs `signoff`, the machine's tested sign-off command (read
`signoff help`). `signoff run signoff/urbeam.toml` runs every bench at the
corners of the locked limits, with fixed-seed mismatch where a row asks for
it, and judges each figure. `signoff/crossed.toml` runs the train and the
start-up at ss, 1.32 V, -40 C, a crossing of the specification's ranges
that the locked corners leave out, with rows of the project's own.
`signoff/amp.toml`, `signoff/fbamp.toml` and
`signoff/comparator.toml` hold the drawn blocks, each with DRC, LVS,
extraction and its own row. Only a last line of `SIGNOFF PASS` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## 4 Set-up

The two commands are:

| Command          | What it does                                                   |
|------------------|----------------------------------------------------------------|
| `bash .ci/run`   | installs the packages the project uses, then runs `make test`  |
| `make test`      | draws the layouts, runs the unit tests of `tools/`, then `signoff run` on every configuration |

`make typ` runs the photon train at the typical corner and prints counts,
latency and false counts. `make wake` measures enable to first valid count.
`make model` fits the Verilog-A model from block benches at tt and
compares its latency with the transistors.
`make sweeps` fits the model again, runs Poisson arrivals from 1 to 30 MHz
and the 64 bias codes on it, with the transistor trains and DAC beside
them, and writes `doc/sweep_rate.csv` and `doc/sweep_code.csv` (22 to 25
CPU-minutes, 8 to 11 minutes on three cores; CI does not run it).
`make layout` draws the amplifier, fbamp and comparator in Magic, and
`make layout-pictures` renders them into `doc/`. `make detector`,
`make levels`, `make wake-steps` and `make flow` repeat the design-review
runs, and `make crossed` runs each block's shortest bench at the six
crossings of the specification's ranges that the locked corners leave out.
The scripts need Python 3 with numpy and scipy (`requirements.txt`).

`python3 doc/results.py --commit HASH build/signoff/urbeam build/signoff/crossed
build/signoff/amp build/signoff/fbamp build/signoff/comparator` writes the results tables of
the datasheet and of this file from the reports of `signoff run`, and fails
on a missing report, row or figure. `make plots` draws the datasheet's
plots from the records in `doc/` with `doc/plots.py`, and needs matplotlib
(`python3 -m pip install matplotlib`), which CI neither installs nor runs.
`doc/record.py` writes those records from `signoff sim` runs (section 10 of
the datasheet lists them).

## 5 Repository

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| `circuits/` | one SPICE subcircuit a block, and the analog top `urbeam.sp`   |
| `benches/`  | ngspice decks, the detector bench model and the shared harness |
| `rtl/`      | the wake-up sequencer in SystemVerilog                         |
| `tb/`       | its self-checking testbench                                    |
| `flow/`     | the stock OpenROAD flow settings and report script             |
| `layout/`   | Magic scripts of the drawn blocks                              |
| `model/`    | the Verilog-A model of the channel and the bench that fits it  |
| `tools/`    | measurement code, with its tests in `tests/`                   |
| `signoff/`  | the configuration, the locked limits and the pending list      |
| `doc/`      | datasheet, design notes, design-review table, plots and records |
