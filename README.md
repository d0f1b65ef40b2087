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

All figures are from ngspice on the schematics (leaf netlists from xschem with
estimated wire loads) or from the Python model, as the last column says. No
block is drawn yet. "sim" runs are `signoff sim signoff/coarsemash.toml BENCH`
at the corner named, without mismatch samples.

| Row (limit) | Corner, mode | Figure | Run | Source |
|---|---|---|---|---|
| In-band SNDR at -6 dBFS, 256 cycles (>= 40 dB at tt) | tt, 100 MS/s | 40.2 dB | sim sndr | schematic |
| | tt, 50 MS/s | 44.7 dB | sim sndr | schematic |
| Same, every corner (>= 36 dB) | ff_hot, 100 MS/s / 50 MS/s | 43.6 / 44.9 dB | sndr bench at ff_hot | schematic |
| | ss_cold, 100 MS/s / 50 MS/s | 46.7 / 40.9 dB | sndr bench at ss_cold | schematic |
| Power (<= 6 mW, stretch <= 2 mW at 50 MS/s) | tt | 1.61 mW / 1.15 mW | sim sndr | schematic |
| Suppression at V1, after trim (>= 20 dB) | tt / ss_cold / ff_hot | 33.4 / 43.4 / 26.9 dB (codes 1, 5, 0) | sim suppression | schematic |
| Suppression before trim (stretch, >= 30 dB) | tt / ss_cold / ff_hot | 24.2 / 31.5 / 19.1 dB | sim suppression | schematic |
| Integrator loop phase margin (>= 55 deg) | tt, both modes | 69.5 / 65.6 deg | sim stability | schematic |
| OTA common-mode loop (>= 45 deg) | tt, both modes | 58.1 / 62.4 deg | sim stability | schematic |
| Gm2 common-mode loop (>= 45 deg) | tt, both modes | 45.6 / 58.0 deg | sim stability | schematic |
| 1/R reference loop (>= 45 deg) | tt, 100 MS/s | 61.7 deg | sim stability | schematic |
| Bias start-up after the ramp (<= 1 us) | worst, ss_cold 0.1 us ramp | 0.40 us (0.67 us at 50 MS/s) | sim startup | schematic |
| Model SNDR at -3 dBFS, 16384 cycles (>= 52 dB) | nominal values, both modes | 56.7 / 57.9 dB | `python3 -m coarsemash.model_sndr` | model |

The stability bench finds no operating point at ss_cold, nor at ff_hot in the
100 MS/s mode, so its rows are open there. The model figure uses nominal
component values with an ideal OTA and Gm2; its error and noise terms are not
built. Every open row stands in `signoff/pending`.

Figure [doc/spectrum_tt_mode0.png](doc/spectrum_tt_mode0.png) is the
noise-cancelled output spectrum of the tt, 100 MS/s sndr run.

### CPU time

One ngspice thread a run. These figures come from the individual sim runs
above, made with up to ten runs sharing eight cores, and include that
contention.

| Bench | Transistor runs in one execution | CPU time |
|---|---|---|
| sndr (whole modulator, 288 cycles) | 1 | 19 to 21 min |
| suppression (stage 1 with Gm2 as load, 300 cycles) | 2 | 8 to 10 min a run |
| stability (DC search, eight AC sweeps) | 1 | about 2 min |
| startup | 1 | about 10 s |
| flash_timing, latch_timing | 1 | under 1 min |

The whole-modulator run misses the plan's target of 5 CPU-minutes: it
evaluates about 700 PSP MOSFETs at about 10 us each, with 60 to 80 time points
a cycle around the clock, comparator and latch edges. The sign-off holds about
18 sndr runs and 9 suppression executions, so a whole `signoff run` needs
several CPU-hours and about 70 minutes on eight cores.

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
