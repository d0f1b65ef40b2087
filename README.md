# coarsemash

coarsemash is a continuous-time 1-1 filtering MASH delta-sigma modulator for the
IF receive path, built on IHP SG13G2 with sg13_lv devices for 1.08 to 1.32 V and
-20 to 85 C. It converts a 5 MHz band at 100 MS/s or a 2.5 MHz band at 50 MS/s,
selected by the MODE pin, and targets 52 dB SNDR in the model.

Stage 1 is an active-RC integrator with a 2-bit flash. Its input reaches the
integrator through a cross-coupled R-RC all-pass branch, and a passive T-network
low-pass (division factor 0.2) carries the same input forward to the quantizer
input VS. The two paths cancel the input at the integrator output V1, so V1
holds only the stage-1 quantization error and drives the Gm-C second stage with
no interstage DAC. Digital noise cancellation (a fixed delay on D1 and an 8-tap
FIR on D2) combines the two output streams.

```
INP/INN ─┬─ R-RC all-pass ──► VG ─[OTA, C_int]─► V1 ─┬─ R_LF ──► VS ─► flash1 ─► L1 ─┬─► D1[2:0]
         │                    ▲                      │           ▲                   ├─► DAC1 (into VG)
         │                    └──── DAC1 ◄───────────┼───────────┼───────────────────┤
         └─ T-network (R_FF, 3-bit trim) ────────────┼──────────►┘◄── DAC2 (R ∥ C) ◄─┘
                                                     └─► Gm2 ─► V2 (C2) ─► flash2 ─► L3 ─┬─► D2[6:0]
                                                                ▲  ▲                     │
                                                                │  └── CDAC3 ◄───────────┤
                                                                └───── DAC3 ◄────────────┘
```

## Results

RESULTS_TABLE

## Commands

You need the tools listed below on the PATH. `make sim` netlists the leaf
schematics, runs the whole modulator at typical in the 100 MS/s mode through the
sndr bench, and writes its output spectrum to `doc/spectrum_tt_mode0.png`.
`make test` runs the Python tests and then `signoff run signoff/coarsemash.toml`
on the whole configuration. Both install the Python packages they import
(numpy, scipy, pytest, matplotlib) and create `$HOME/.xschem`.

```
make sim
make test
```

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem,
Python 3.11, and `signoff`, the project's sign-off tool. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Items that are
not met yet stand in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written SPICE levels: s1_core, stage1, flash1, flash2, stage2, coarsemash |
| `python/coarsemash/` | the loop model, the NCF calibration and arithmetic, and the measurement code |
| `benches/` | ngspice decks and the command benches (sndr, suppression, stability) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review record, design notes and plots |

The leaf schematics connect their devices by net labels on the pins. They were
first laid out by small scripts that are not kept, and are edited as xschem
sources since.
