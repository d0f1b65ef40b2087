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
| | mismatch samples, all corners | 41.3 to 53.7 dB; one ff_hot 50 MS/s sample stopped | signoff run | schematic |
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
100 MS/s mode, so its rows are open there. In the whole sign-off run two
mismatch-sample runs stopped with "timestep too small" (sndr at ff_hot in the
50 MS/s mode, suppression at ss_cold), so those rows are open too. The model figure uses nominal
component values with an ideal OTA and Gm2; its error and noise terms are not
built. Every open row stands in `signoff/pending`.

Figure [doc/spectrum_tt_mode0.png](doc/spectrum_tt_mode0.png) is the
noise-cancelled output spectrum of the tt, 100 MS/s sndr run.

### CPU time

One ngspice thread a run. The figures come from one whole `signoff run` on a
clean clone with eight cores (its spec check took 65 minutes of wall time),
read from the benches' own CPU prints, and include the contention of eight
parallel runs. The stability and deck figures come from single sim runs.

| Bench | Executions in the run | CPU time |
|---|---|---|
| sndr (whole modulator, 288 cycles) | 14 | 23 min each, 303 min for the 13 that finished |
| suppression (stage 1 with Gm2 as load, 300 cycles, two runs each) | 6 | 15 min each, 91 min in all |
| stability (DC search, eight AC sweeps) | 6 | about 2 min each |
| startup | 12 | about 10 s each |
| flash_timing, latch_timing | 9 | under 1 min each |

The total is about 420 CPU-minutes, against the plan's 180. The
whole-modulator run misses the plan's target of 5 CPU-minutes: it evaluates
about 700 PSP MOSFETs at about 10 us each, with 60 to 80 time points a cycle
around the clock, comparator and latch edges.
