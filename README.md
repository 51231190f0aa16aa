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
whole-channel rows come from the schematic; the amplifier, fbamp and
comparator are also drawn and pass DRC and LVS in their own
configurations, but the whole channel on the extracted core still counts
the first photons twice, so it is not signed off on them yet. Each figure
names the `signoff sim` bench and the commit that made it.

| Row | Limit | Figure (schematic) | Run | Status |
|---|---|---|---|---|
| Photons counted once, no latching, 12.5 MHz, typical | 0 events | 0 events, latency 3.7 ns | `train`, tt, CI run of 926a3e1 | met |
| Photons counted once, no latching, every corner | 0 events | 0 at tt, ss_cold, ff_cold and ff_hot; 8 at ss_hot with the 100 kHz gate filter | `train`, CI run of 926a3e1 | see below |
| No count in 2 us of dark after wake, with mismatch | 0 counts | 0 at tt, ss_cold, ff_cold and ff_hot; two of six samples count at ss_hot | `dark`, 6 samples, CI run of 926a3e1 | open |
| Jitter, rms, from .noise over the slope | 40 ps | 32.9 to 44.7 ps, the worst at ss_hot | `jitter`, CI run of 926a3e1 | open |
| Detector bias at code 30, three sigma | 14 to 16 uA | 14.21 to 15.83 uA over the five corners | `bias`, 20 samples, CI run of 926a3e1 | met |
| Enable to first valid count | 1000 ns | 856 to 877 ns over the five corners | `wake`, CI run of 926a3e1 | met |
| Active power at 12.5 MHz, typical | 100 uW | 77.0 uW | `train`, tt, CI run of 926a3e1 | met |
| Power-down current | 1 uA | 0.18 to 0.95 uA over the five corners | `sleep`, CI run of 926a3e1 | met |
| Load loop phase margin, both gears | 45 deg | 66.6 to 95.0 deg | `loop`, CI run of 926a3e1 | met |
| Load loop gain margin, both gears | 10 dB | 22.6 to 29.5 dB | `loop`, CI run of 926a3e1 | met |
| Load loop settling after enable | 400 ns | 582 to 970 ns | `startup`, CI run of 926a3e1 | open |
| Model latency against transistors | 15 % | no model yet | none | open |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | `seq` (Icarus), CI run of 926a3e1 | met |
| Sequencer slack, slow and fast, 5 % derate | 0 ns | 0.090 ns worst (hold, fast) | `flow` (OpenROAD), CI run of 926a3e1 | met |
| Sequencer routing violations | 0 | 0 | `flow` (OpenROAD), CI run of 926a3e1 | met |
| Stretch: 20 MHz train | 0 events | 0 at four corners, 8 at ss_hot | `train20`, CI run of 926a3e1 | printed only |
| Stretch: jitter 25 ps | 25 ps | 32.9 ps at best | `jitter`, CI run of 926a3e1 | printed only |

The CI run of 926a3e1 had a 100 kHz gate filter, which kept the loop off
its point at arm at ss_hot, so the channel counted on its own there for
120 ns after arm. The filter was then put back at 530 kHz; the design notes
(section 9) give what was run on that circuit.

The drawn blocks have rows of their own, on the extracted netlist
(`signoff run` of each configuration at 16b25f9; the amplifier and fbamp
lost their port wire loads to the top level after that).

| Block | Row | Limit | Figure | Status |
|---|---|---|---|---|
| amp | gain from gate to aout at 30 MHz | 28 dB | met at all five corners | met |
| fbamp | load loop phase margin, both gears | 45 deg | met at all five corners | met |
| comparator | offset, 3 sigma of 30 samples at tt | 31.8 mV | -40.5 to +25.1 mV | open |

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
