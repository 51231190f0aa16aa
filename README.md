# urbeam

urbeam is a readout channel for a superconducting nanowire single-photon
detector (SNSPD) on IHP SG13G2. It biases the nanowire from a 6-bit current
DAC, amplifies the step that a photon makes at the pad, fires one count and
closes a shunt across the wire until the hotspot has collapsed, so that the
wire never latches. It is built for the photon-detection chip of a
colour-centre quantum processor, where channels are woken only for qubit
readout and heralding windows. It counts at 12.5 MHz under 100 uW and wakes
from power-down in under 1 us.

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

RESULTS_TABLE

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
