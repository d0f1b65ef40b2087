# coarsemash

coarsemash is a continuous-time 1-1 filtering MASH delta-sigma modulator for the
IF receive path, built on IHP SG13G2 with sg13_lv devices for 1.08 to 1.32 V and
-20 to 85 C. It converts a 5 MHz band at 100 MS/s or a 2.5 MHz band at 50 MS/s,
selected by the MODE pin, and targets 52 dB SNDR in the model. The
noise-cancellation logic `ncf` (SystemVerilog) combines its two code streams
into one 16-bit word. The datasheet, `doc/datasheet.rst`, tells you how to use,
trim and calibrate it, and holds the full results table.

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

Every figure below comes from ngspice or from the Python model, as the last
column says, in the sign-off run on commit 9309f31 (one whole `make test` of
both configurations on a clean clone with an empty HOME, eight cores). The
stage-1 core is drawn, and every bench that holds it (sndr, suppression,
stability, agreement) simulates its capacitance-only extraction with the rest
of the circuit from its schematics ("extracted core"). The model takes its
parameters from block simulations of the schematic cells and the drawn core's
wiring at the same corner and mismatch sample. Mismatch rows run two seeded
samples at each corner. The datasheet's results table (`doc/results.rst`)
lists every row with its runs.

| Row (limit) | Corners, mode | Figure | Source |
|---|---|---|---|
| In-band SNDR at -6 dBFS, 256 cycles (at least 40 dB at tt) | tt, 100 / 50 MS/s | 51.2 dB at 100 MS/s; the 50 MS/s run timed out in that run (see below) | extracted core, logic in the run |
| Same, with mismatch (at least 36 dB) | every corner, both modes, two samples | 46.7 to 56.9 dB in all 12 runs | extracted core, logic in the run |
| Logic output against the Python NCF (0 samples apart) | every sndr run | 0 in all 13 runs that finished | extracted core, logic in the run |
| Model SNDR at -3 dBFS, 16384 cycles (at least 52 dB) | every corner, both modes, two samples | 52.41 to 59.44 dB, worst at ss_cold, 50 MS/s | model |
| Model against the core on suppression (at most 3 dB) | every corner, 100 MS/s | 0.89 dB (ss_cold), 1.46 dB (tt), 3.99 dB (ff_hot, open) | extracted core and model |
| Power (at most 6 mW; stretch at most 2 mW at 50 MS/s) | tt, 100 / 50 MS/s | 1.66 mW at 100 MS/s; 50 MS/s not measured in that run | extracted core |
| Suppression at V1 after trim (at least 20 dB) | every corner, two samples, 100 MS/s | 27.2 to 40.7 dB at codes 4 and 5 | extracted core |
| Suppression before trim (stretch, at least 30 dB) | every corner, two samples | 26.0 to 31.7 dB | extracted core |
| Integrator, OTA CM, Gm2 CM and 1/R loop margins (55, 45, 45, 45 deg) | every corner, both modes | 61.7, 71.7, 53.8 and 69.4 deg at worst | extracted core |
| Bias start-up after the ramp (at most 1 us) | every corner, 0.1 and 10 us ramps, both modes | 0.72 us (0.90 us at 50 MS/s) | schematic |
| Gm2 within 2 % (at least 0.6 V) | every corner; model at every sample | 0.69 V; 0.625 V in the model's block simulation | schematic |
| Logic: self-checking bench, reset test, routed flow | slow and fast corners, 5 % derate | 0 failures, 0 unknown outputs, 0 violations, setup slack 1.67 ns, hold slack 0.107 ns | RTL in Icarus, OpenROAD |
| Stage-1 core DRC, LVS, input branch, planted via | layout, every corner | no DRC error, LVS match, 3 rows met, fault caught | extracted core alone |

In that run the tt, 50 MS/s whole-modulator run stopped with "timestep too
small" at a sampling edge and was repeated at reltol 1e-4, which outlasted the
bench's 40-minute time-out, so sndr_typical, its tap gain error and its logic
check got no figure there in that mode. The time-out is now 90 minutes.

The thermal noise is an estimate from `.noise`: 91 to 103 nV/rtHz referred to
the input, against the plan's 63 nV/rtHz. Every row or part that is not met
stands in `signoff/pending` with its reason, and the sign-off prints that list.

## Running it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with its d_cosim bridge to
Icarus Verilog (`iverilog`, `vvp` and ngspice's `ivlng`), xschem, Magic, KLayout,
Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with
the klayout module, and `signoff`, the project's sign-off tool. These commands
cover normal use:

| Command | What it does |
|---|---|
| `make sim` | the whole modulator at tt in the 100 MS/s mode, about 15 CPU-minutes; it streams the bench's log and writes a quick spectrum to `build/sim_spectrum.png` |
| `make test` | the unit tests, then the whole sign-off of both configurations, `signoff/coarsemash.toml` and `signoff/s1_core.toml` |
| `make layout` | the stage-1 core as GDS in `build/layout/s1_core.gds`, drawn by the Magic scripts in `layout/`, and the schematic that LVS compares it with |
| `make logic` | the noise-cancellation logic and its two testbenches compiled for Icarus |
| `make flow` | the logic through the stock OpenROAD flow (the ncf_flow bench) |
| `make datasheet` | the datasheet's curves and results table from the last `make test` |
| `PYTHONPATH=python python3 -m coarsemash.calibrate_record capture.txt ncf.reg` | the NCF coefficients from a captured D1 and D2 record |

`signoff` judges every row of the specification at every corner and sample.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which is the state of
this tree. `.ci/run` installs what it needs and runs `make test`.

While you work on one block, run one bench at one corner, for example
`signoff sim signoff/coarsemash.toml stability --corner ss_cold`.

## Model

The Python model (`python/coarsemash/`) solves both continuous-time loops
exactly between clock edges, with the DAC timing of the circuit, and runs the
frequency-domain least-squares calibration of the NCF taps. Every parameter
of a model run comes from block simulations at the bench's corner and
mismatch sample: the cap_cmim values, each rppd as a two-port (its DC
resistance and its capacitance to the body, fitted over 2 to 50 MHz from an AC
deck of the kit's device), the VS and V2 loads, the OTA's
gain and bandwidth with its real load, every DAC1 and DAC3 unit current, both
flashes' trip points from a DC sweep of their preamplifiers, Gm2's
transconductance and its excess current over a DC sweep of V1, and the
drawn core's wiring at VS, VG and the feed-forward node. Noise enters as a
seeded current at VG whose density is the stage-1 block's `.noise` output
referred to VG (an estimate, since ngspice has no periodic noise analysis),
after the bench has checked that the kit's rppd makes 4kTR noise.

The model bench (`benches/model.py`) runs 16384 cycles at -3 dBFS, calibrates
on the same record and prints its SNDR with the in-band error of each term
alone: quantization, thermal noise, DAC unit errors, Gm2 distortion and the
leakage of the 12-bit taps against 16 unquantized ones. The agreement bench
compares the model's input suppression at code 4 with the extracted core's.
The calibration is also a production command, `coarsemash.calibrate_record`,
which reads a captured record and writes the register words; a truncated,
garbled or missing record stops it without writing anything.

## Layout

The stage-1 core (s1_core) is drawn in Magic by `layout/s1_core.tcl`, which
draws its cells from the kit's device generators with its own placement and
wires and then places them around one routing channel. The filter network
(s1_filter with DAC2, `layout/s1_network.tcl`) sits on the left with its two
halves mirrored about a routing channel, the OTA, DAC1 and the three L1
latches on the right. The DAC1 units are common-centroid with dummies, the
RDAC2 units sit interleaved with the R_FF segments, and C_int, C_a, C_FF and
CDAC2 are arrays of unit cap_cmim. The core has its own OTA-output pins (OP,
ON), joined to V1 in the level above, so that the stability bench can open the
integrator and the OTA's common-mode loop there. The core is 428 by 230 um
(0.098 mm2), about 2.5 times the plan's 0.04 mm2. The filter network alone
takes 201 by 182 um, most of it the unit capacitor arrays, and the cascoded
OTA 192 by 70 um.

Every bench that holds s1_core simulates its capacitance-only extraction,
through the `s1_core` cell of the models configuration. The leaves stay listed
as schematics for the model's block simulations. The core also has its own
configuration of kind analog, `signoff/s1_core.toml`, with the kit's KLayout
DRC, LVS, the extraction and three rows on the input branch current alone
(resistance, all-pass flatness and delay), and a planted layout fault (a
missing via on DAC1's return wires) that LVS must catch.

![stage-1 core](doc/s1_core_layout.png)

The snapshot is made by `make doc/s1_core_layout.png`.

## Noise-cancellation logic

The logic (`rtl/ncf.sv`) takes D1 and D2 on the falling edge of CLK, while the
macro's latches hold them, retimes them into its rising-edge domain at once,
delays D1 by four samples and filters D2 (as 2 count - 7) with an 8-tap FIR
whose 12-bit coefficients are written through a register port. Its arithmetic
is exactly the Python NCF's. The ncf_bench bench checks it in Icarus against
the Python NCF on fixed-seed random codes and coefficients, bit for bit, and
ncf_reset checks that reset clears every register and leaves no unknown
output. The sndr bench runs the logic inside the whole-modulator transient
through ngspice's d_cosim, fed from the D outputs through bridges and loaded
with its pin capacitance, takes its SNDR from the logic's output and counts
the samples where the Python NCF on the same codes disagrees.

The logic goes through the stock OpenROAD flow of the
ihp-sg13g2 platform (OpenROAD-flow-scripts under `FLOW_HOME`) with the design
configuration in `flow/ncf/`. `make flow` runs it as the ncf_flow bench, with
its work and results under `build/flow/`, on as many cores as `nproc` gives
(or `NUM_CORES`). The constraint file clocks clk at 100 MHz with a 45 % duty
cycle and gives D1 and D2 the CLK-to-D times of the analog latches as input
delays, set at its top. Every cell and net delay is derated by 5 %. The flow
repairs timing at the slow and fast corners together. After routing, the
bench times the block again with its extracted parasitics at 45 and 55 % duty,
at both corners, and prints the three figures below.

| Figure | Routed block (ncf_flow bench) |
|---|---|
| violations (detailed routing and antenna) | 0 |
| setup_slack_ns | 1.670 (slow corner, 45 %, recovery of rst_n at the falling-edge registers) |
| hold_slack_ns | 0.107 (fast corner) |
| load on each of D1 and D2 | one sg13g2_buf_1, 2.15 fF (slow) to 2.47 fF (fast), at most 5.6 fF with the routed wire |
| die | 347 by 347 um (0.120 mm2), 4036 cells of which 304 registers |

![routed noise-cancellation logic](doc/ncf_layout.png)

The snapshot is made by `make doc/ncf_layout.png` from the flow's GDS.

## CPU time

One ngspice thread a run. The figures come from the sign-off run named above,
read from the benches' own CPU prints, with eight runs sharing eight cores.

| Bench | Runs | CPU time |
|---|---|---|
| sndr (whole modulator, 288 cycles, logic in the run, with its block simulations) | 14 | 947 to 1434 CPU-s each for the 13 that finished (the two that needed a power-up took the most), 230 CPU-minutes, and 40 minutes for the one that was repeated at the tighter tolerance and timed out |
| suppression (stage 1 with Gm2 as load, two 300-cycle runs) | 6 | 474 to 565 CPU-s a stage-1 run, about 110 CPU-minutes |
| agreement (one stage-1 run at code 4 and the model) | 3 | 495 to 565 CPU-s a stage-1 run, about 28 CPU-minutes |
| model (block simulations, then five 16384-cycle model records) | 12 | 2.2 to 3.6 CPU-s of model each, about 1 minute with its block simulations |
| stability (operating point from three starts, eight AC sweeps) | 6 | 48 to 64 CPU-s each, 6 CPU-minutes |
| startup, power_blocks, flash_timing, latch_timing, gm2_linearity | 22 | about 14 minutes in all |
| ncf_bench, ncf_reset (Icarus) | 2 | seconds |
| ncf_flow (stock flow of the logic with nproc cores, then its routed timing) | 1 | 405 s of wall time |
| faults (start-up, DAC1 unit width on every model run, unsigned coefficient) | 20 | 385 s of wall time |
| s1_core configuration (DRC, LVS, extraction, input branch, planted via) | 1 | under a minute |

The total is about 447 CPU-minutes (the `user` time of the whole `make test`),
against the plan's 240, and the spec check took 59 minutes of wall time on
eight cores. Command benches give their ngspice CPU time. Deck runs give wall
time, which is close to CPU time with one thread a run. On a 2-core machine the
sign-off would take about four hours.

The whole-modulator run misses the plan's 6 CPU-minutes. Its CPU time follows
the MOSFET count times the Newton iterations, at about 87 accepted and 20
rejected time points a cycle and 3.8 iterations a point. A comparator latch
set straight from the StrongARM outputs and one MODE footer in CDAC3 took the
schematic modulator from 729 to 676 MOSFETs, and a tt run from 973 to 862
CPU-s. The extracted core then added 130 MOSFETs (Magic extracts every finger
as its own device), unit capacitors and about 2870 wiring capacitors, which
brought the run to 1021 to 1226 CPU-s. The sndr bench prints its time steps a
cycle, and the design notes list what was tried.

Figure [doc/spectrum_tt_mode0.png](doc/spectrum_tt_mode0.png) is the
noise-cancelled output spectrum of the tt, 100 MS/s sndr run.
