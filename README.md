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
column says, in the sign-off run on commit 9ef7752 (one whole `make test` of
both configurations on a clean clone with an empty HOME, eight cores). The
stage-1 core is drawn, and every bench that holds it (sndr, suppression,
stability, agreement) simulates its capacitance-only extraction with the rest
of the circuit from its schematics ("extracted core"). The model takes its
parameters from block simulations of the schematic cells, each rppd as a
two-port, and the drawn core's wiring at the same corner and mismatch sample.
Mismatch rows run two seeded samples at each corner.

| Row (limit) | Corners, mode | Figure | Source |
|---|---|---|---|
| In-band SNDR at -6 dBFS, 256 cycles (at least 40 dB at tt) | tt, 100 / 50 MS/s | 53.08 dB and 58.16 dB, no run repeated | extracted core, logic in the run |
| Same, with mismatch (at least 36 dB) | every corner, both modes, two samples | 50.07 to 57.23 dB at tt and 52.36 to 53.13 dB at ff_hot, 100 MS/s; no ss_cold figure (below) | extracted core, logic in the run |
| Tap gain error of the model's taps (within 10 % at tt, 15 % elsewhere) | every sndr run that finished | 1.96 % and 0.73 % at tt, -2.53 to 6.59 % with mismatch | extracted core and model |
| Logic output against the Python NCF (0 samples apart) | every sndr run that finished | 0 | extracted core, logic in the run |
| Model SNDR at -3 dBFS, 16384 cycles (at least 52 dB) | every corner, both modes, two samples | 53.97 to 60.17 dB, worst at ss_cold, 100 MS/s | model |
| Model against the core on suppression (at most 3 dB) | every corner, 100 MS/s | 3.31 dB (tt), 6.05 dB (ss_cold, where the core reads 38.4 dB against the model's 32.4 dB) and 2.13 dB (ff_hot), open | extracted core and model |
| Power (at most 6 mW; stretch at most 2 mW at 50 MS/s) | tt, 100 / 50 MS/s | 1.62 mW and 1.16 mW | extracted core |
| Suppression at V1 after trim (at least 20 dB) | every corner, two samples, 100 MS/s | 26.9 to 34.6 dB at codes 4 and 5 | extracted core |
| Suppression before trim (stretch, at least 30 dB) | every corner, two samples | 24.8 to 32.9 dB | extracted core |
| Integrator, OTA CM, Gm2 CM and 1/R loop margins (55, 45, 45, 45 deg) | every corner, both modes | 62.9, 68.1, 48.3 and 54.5 deg at worst (ff_hot) | extracted core |
| Mode-switch zeros (at least 500 MHz) | every corner, 50 MS/s | 517 MHz at worst (ss_cold) | extracted core |
| Stage-1 noise referred to the input (plan 63 nV/rtHz) | every corner, both modes, two samples | 72.0 to 76.1 nV/rtHz, estimate from `.noise` | model block simulation |
| Bias start-up after the ramp (at most 1 us) | every corner, 0.1 and 10 us ramps, both modes | 0.72 us at worst (ss_cold) | schematic |
| Gm2 within 2 % (at least 0.6 V) | every corner; model at every sample | 0.69 V at worst; 0.61 to 0.80 V in the model's block simulation | schematic |
| Logic: self-checking bench, reset test, routed flow | slow and fast corners, 5 % derate | 0 failures, 0 unknown outputs, 0 violations, setup slack 1.67 ns, hold slack 0.107 ns | RTL in Icarus, OpenROAD |
| Stage-1 core DRC, LVS, input branch, planted via | layout, every corner | no DRC error, LVS match, 3 rows met, fault caught (`signoff run signoff/s1_core.toml` on the same layout) | extracted core alone |

Suppression is the input tone over the tone left at V1, both sampled at the
sampling (falling) edges of CLK, with stage 1's quantization error (VS less the
flash-1 level decided at the same edge, 16 lags) fitted out of V1 by least
squares together with a constant. The plain tone ratio at V1 reads lower,
because that error carries a component at the input frequency.

Every ss_cold whole-modulator run of that sign-off ended with "time reversal"
errors of the logic's co-simulation at the rising clock edges (design notes),
and the ff_hot 50 MS/s run of mismatch sample 2 stopped with "timestep too
small" at a falling clock edge. The bench fails such runs, so those rows of the
sndr bench have no figure there and stand in `signoff/pending`. The tt runs,
which stopped the same way before, finish since the bench clock has a buffer
of kit devices. A stopped run is no longer repeated at a tighter tolerance,
because the repeat took the sign-off past CI's time.

The thermal noise is an estimate from `.noise`. Every row or part that is not
met stands in `signoff/pending` with its reason, and the sign-off prints that
list. The datasheet's results table still comes from the run on commit 9309f31.

## Running it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with its d_cosim bridge to
Icarus Verilog (`iverilog`, `vvp` and ngspice's `ivlng`), xschem, Magic, KLayout,
Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with
the klayout module, and `signoff`, the project's sign-off tool. These commands
cover normal use:

| Command | What it does |
|---|---|
| `make sim` | the whole modulator at tt in the 100 MS/s mode, about 30 CPU-minutes; it streams the bench's log and writes a quick spectrum to `build/sim_spectrum.png` |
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

One ngspice thread a run, eight runs sharing eight cores. The table comes from
the sign-off run on commit 9ef7752, with each run's wall time taken from the
first to the last file written in its folder, which is close to its CPU time
with one thread a run. Every time-out is at least twice its bench's slowest
run.

| Bench | Runs | Slowest run | Time-out | All runs |
|---|---|---|---|---|
| sndr (whole modulator, 288 cycles, logic in the run, with its block simulations) | 14 | 40.7 min (ss_cold, 120 cycles of power-up) | 90 min | 466 min without the repeat that this run still made |
| suppression (stage 1 with Gm2 as load, two 220-cycle runs) | 6 | 23.7 min | 70 min | 136 min |
| agreement (one stage-1 run at code 4 and the model) | 3 | 16.1 min | 30 min | 46 min |
| model (block simulations, then five 16384-cycle model records) | 12 | 2.0 min | 10 min | 16 min |
| stability (operating point from three starts, eight AC sweeps) | 6 | 4.2 min | 5 min | 14 min |
| startup, power_blocks, flash_timing, latch_timing, gm2_linearity | 26 | 2.3 min | 30 min | 22 min |
| ncf_flow (stock flow of the logic with nproc cores, then its routed timing) | 1 | 12.0 min | 30 min | 12 min |
| ncf_bench, ncf_reset (Icarus) | 2 | seconds | 30 min | seconds |

The whole-modulator runs took 1650 to 1880 CPU-s of ngspice each (the
benches' own prints), and the benches add up to about 710 run-minutes, so the
sign-off misses the plan's 240 CPU-minutes and 45 minutes of wall time by
about three times. The same trees took 474 to 565 CPU-s a stage-1 run and 947
to 1434 CPU-s a whole-modulator run on the host of the run before, against
about 1000 and 1700 here with the same iteration counts, so about half of the
difference is the host. KLU took 12 to 22 % off a run. A whole-modulator run
takes about 93 accepted and 25 rejected time points a cycle at 3.9 Newton
iterations a point, its CPU time follows the MOSFET count times the
iterations, and the extracted core now holds 334 MOSFETs (Magic extracts every
finger as its own device). The design notes list what was tried.

Figure [doc/spectrum_tt_mode0.png](doc/spectrum_tt_mode0.png) is the
noise-cancelled output spectrum of the tt, 100 MS/s sndr run.
