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
 urbeam_seq (SystemVerilog): en ─► en_bias, preset, hold, arm
```

The amplifier is AC-coupled, because the wire is a short at DC. Its load
bias is held by a slow feedback amplifier that keeps aout near 0.5 V. A
photon pulls aout through the comparator threshold, the latch sets, count
rises and quench closes the shunt. The delay chain resets the latch one
T_d later and blanks it for one more T_d while the pad rings after release.

## 2 Results

The table below gives each row of the specification with its figure. Every
figure comes from the schematic (no block is drawn yet), and names the
signoff bench and corner that made it.

| Row | Limit | Figure | Run (schematic) | Status |
|---|---|---|---|---|
| Photons counted once, no latching, 12.5 MHz, typical | 0 events | 0 events, latency 5.4 ns | `train`, tt | met |
| Photons counted once, no latching, every corner | 0 events | 0 at tt, ss_hot and ff_hot; 5 at ff_cold; 64 at ss_cold | `train`, five corners | open |
| No count in 2 us of dark after wake, with mismatch | 0 counts | 0 in every sample at tt, ff_cold and ff_hot; 2 of 6 samples count at ss_hot and 4 of 6 at ss_cold | `dark`, five corners, 6 samples | open |
| Jitter, rms, from .noise over the slope | 40 ps | 32.4 ps at tt, 30.7 to 36.6 ps at ss_hot, ff_cold and ff_hot; ss_cold has no operating point | `jitter`, five corners | open |
| Detector bias at code 30, three sigma | 14 to 16 uA | 13.81 to 15.79 uA over the five corners; ss_cold and ss_hot fall below 14 uA | `bias`, 20 samples | open |
| Enable to first valid count | 1000 ns | 647 to 717 ns over the five corners | `wake`, five corners | met |
| Active power at 12.5 MHz, typical | 100 uW | 69.3 uW | `train`, tt | met |
| Power-down current | 1 uA | 0.18 uA at best, 1.17 uA at ff_hot | `sleep`, five corners | open |
| Load loop phase margin | 45 deg | 75 to 96 deg; ss_cold not measured | `loop`, five corners | open |
| Load loop gain margin | 10 dB | 14.0 to 22.1 dB; ss_cold not measured | `loop`, five corners | open |
| Load loop settling after enable | 400 ns | 510 to 972 ns over the five corners | `startup`, five corners | open |
| Model latency against transistors | 15 % | no model yet | none | open |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | `seq` (Icarus) | met |
| Sequencer slack, slow and fast, 5 % derate | 0 ns | 0.048 ns worst (hold, fast) | `flow` (OpenROAD) | met |
| Sequencer routing violations | 0 | 0 | `flow` (OpenROAD) | met |
| Stretch: 20 MHz train | 0 events | 3 of 5 runs stop with a time step too small at the reference line | `train20`, five corners | printed only |
| Stretch: jitter 25 ps | 25 ps | 30.7 ps at best (ff_cold) | `jitter` | printed only |

Every figure but jitter comes from `signoff run` of commit 7475d67 in a
fresh clone (the CI run), on the schematic. Jitter comes from `signoff sim`
at the five corners after the bench's operating-point check was mended.
`signoff run` writes every corner to `build/signoff/urbeam/spec/table.md`.

Rows that are not met yet are listed in `signoff/pending` with their reason.

## 3 Sign-off

The project needs `signoff`, the machine's tested sign-off command (read
`signoff help`). `signoff run signoff/urbeam.toml` runs every bench at the
corners of the locked limits, with fixed-seed mismatch where a row asks for
it, and judges each figure. Only a last line of `SIGNOFF PASS` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## 4 Set-up

The two commands are:

| Command          | What it does                                                   |
|------------------|----------------------------------------------------------------|
| `bash .ci/run`   | installs the packages the project uses, then runs `make test`  |
| `make test`      | runs the unit tests of `tools/`, then `signoff run` whole      |

`make typ` runs the photon train at the typical corner and prints counts,
latency and false counts. `make wake` measures enable to first valid count.
`make detector`, `make levels` and `make flow` repeat the design-review runs.
The scripts need Python 3 with numpy and scipy (`requirements.txt`).

## 5 Repository

| Folder      | Contents                                                       |
|-------------|----------------------------------------------------------------|
| `circuits/` | one SPICE subcircuit a block, and the analog top `urbeam.sp`   |
| `benches/`  | ngspice decks, the detector bench model and the shared harness |
| `rtl/`      | the wake-up sequencer in SystemVerilog                         |
| `tb/`       | its self-checking testbench                                    |
| `flow/`     | the stock OpenROAD flow settings and report script             |
| `tools/`    | measurement code, with its tests in `tests/`                   |
| `signoff/`  | the configuration, the locked limits and the pending list      |
| `doc/`      | design notes and the design-review table                       |
