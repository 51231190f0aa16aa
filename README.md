# urbeam

urbeam is a readout channel for a superconducting nanowire single-photon
detector (SNSPD) on IHP SG13G2. It biases the nanowire from a 6-bit current
DAC, amplifies the step that a photon makes at the pad, fires one count and
closes a shunt across the wire until the hotspot has collapsed, so that the
wire never latches. It is built for the photon-detection chip of a
colour-centre quantum processor, where channels are woken only for qubit
readout and heralding windows. It is specified to count at 12.5 MHz under
100 uW and to wake from power-down in under 1 us; section 2 gives what the
schematic meets so far.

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

The table below gives each row of the specification with its figure. The
whole-channel rows come from the schematic. The amplifier, fbamp and
comparator are also drawn and pass DRC and LVS in their own
configurations. On the extracted core the channel counts every photon
once at four corners, but at ss_hot the front end has not settled when
arm rises, so the whole channel is not signed off on the drawn blocks
yet.

| Row | Limit | Figure (schematic) | Run | Status |
|---|---|---|---|---|
| Photons counted once, no latching, 12.5 MHz, typical | 0 events | 0 events | `train`, tt | met |
| Photons counted once, no latching, every corner | 0 events | 0 at all five corners | `train` | met |
| No count in 2 us of dark after wake, with mismatch | 0 counts | 0 in 29 of 30 samples; 11 in one sample at ss_hot | `dark`, 6 samples a corner | open |
| Jitter, rms, from .noise over the slope | 40 ps | 30.9 to 43.6 ps at four corners; ff_cold stops in its noise replica | `jitter` | open |
| Detector bias at code 30, three sigma | 14 to 16 uA | 14.21 to 15.83 uA over the five corners | `bias`, 20 samples | met |
| Enable to first valid count | 1000 ns | 877 ns worst (ff_hot) | `wake` | met |
| Active power at 12.5 MHz, typical | 100 uW | 76.8 uW | `train`, tt | met |
| Power-down current | 1 uA | 0.95 uA worst (ff_hot) | `sleep` | met |
| Load loop phase margin, both gears | 45 deg | 67.3 deg worst (ss_cold) | `loop` | met |
| Load loop gain margin, both gears | 10 dB | 21.5 dB worst (ff_cold) | `loop` | met |
| Load loop settling after enable | 400 ns | 497 to 979 ns | `startup` | open |
| Model latency against transistors | 15 % | no model yet | none | open |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | `seq` (Icarus) | met |
| Sequencer slack, slow and fast, 5 % derate | 0 ns | 0.090 ns worst (hold, fast) | `flow` (OpenROAD) | met |
| Sequencer routing violations | 0 | 0 | `flow` (OpenROAD) | met |
| Stretch: 20 MHz train | 0 events | 0 at all five corners | `train20` | printed only |
| Stretch: jitter 25 ps | 25 ps | 30.9 ps at best | `jitter` | printed only |

Every figure in this table comes from `signoff run` of commit 1e85aea in a
fresh clone with an empty HOME (`bash .ci/run`, 28.7 minutes on 8 cores,
193 CPU-minutes), on the schematic.

The drawn blocks have rows of their own, on the extracted netlist
(`signoff run` of each configuration at 16b25f9; the amplifier and fbamp
lost their port wire loads to the top level after that).

| Block | Row | Limit | Figure | Status |
|---|---|---|---|---|
| amp | gain from gate to aout at 30 MHz | 28 dB | met at all five corners | met |
| fbamp | load loop phase margin, both gears | 45 deg | met at all five corners | met |
| comparator | offset, 3 sigma of 30 samples at tt | 31.8 mV | -18.9 to +17.5 mV | met |

The comparator's figure is from `signoff run signoff/comparator.toml` on
the present circuit. The comparator was resized and the latch given a
ready flag after the CI run above (design notes, sections 3.2 to 3.5), and
the rows below were run again with `signoff sim` on that circuit, on the
schematic and on the extracted core (`-D drawn=build/layout/{cell}.gds`).
The other rows of the first table were not run again.

| Row | Limit | Schematic | Extracted core | Run |
|---|---|---|---|---|
| Photons counted once, no latching, typical | 0 events | 0 events | 0 events | `train`, tt |
| Photons counted once, no latching, every corner | 0 events | 0 at all five corners | 0 at tt, ss_cold, ff_cold and ff_hot; 25 at ss_hot (12 latched) | `train` |
| Active power at 12.5 MHz, typical | 100 uW | 81.1 uW | 81.5 uW | `train`, tt |
| Enable to first valid count, typical | 1000 ns | 877 ns | 878 ns | `wake`, tt |
| Stretch: 20 MHz train, typical | 0 events | 0 events | 0 events | `train20`, tt |
| Dead time of the quench cycle (plan) | 15 ns | 12.3 ns at ss_cold | 10.3 to 13.6 ns | `quench` |

Rows that are not met are listed in `signoff/pending` with their reason,
and the CI run prints every corner into `build/signoff/*/spec/table.md`.

## 3 Sign-off

The project needs `signoff`, the machine's tested sign-off command (read
`signoff help`). `signoff run signoff/urbeam.toml` runs every bench at the
corners of the locked limits, with fixed-seed mismatch where a row asks for
it, and judges each figure. `signoff/amp.toml`, `signoff/fbamp.toml` and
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
`make layout` draws the amplifier, fbamp and comparator in Magic, and
`make layout-pictures` renders them into `doc/`. `make detector`,
`make levels`, `make wake-steps` and `make flow` repeat the design-review
runs.
The scripts need Python 3 with numpy and scipy (`requirements.txt`).

## 5 Repository

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| `circuits/` | one SPICE subcircuit a block, and the analog top `urbeam.sp`   |
| `benches/`  | ngspice decks, the detector bench model and the shared harness |
| `rtl/`      | the wake-up sequencer in SystemVerilog                         |
| `tb/`       | its self-checking testbench                                    |
| `flow/`     | the stock OpenROAD flow settings and report script             |
| `layout/`   | Magic scripts of the drawn blocks                              |
| `tools/`    | measurement code, with its tests in `tests/`                   |
| `signoff/`  | the configuration, the locked limits and the pending list      |
| `doc/`      | design notes and the design-review table                       |
