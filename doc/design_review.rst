Design review
=============

The design review of the plan found eight faults, DR-1 to DR-8, each with a
worked failing case, and the plan was fixed before design work. A
second reading of the plan and the specification added two cases, C-1 and C-2.
The table gives each finding's failing case, its severity, the fix, and the
test or run that covers it now. "Open" means the covering run is not built
yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A separate source resistor loads the all-pass lattice, so the input
       current is half of DAC1's full scale and the delay is 1.14 T. V1 keeps
       half the input and the trim cannot correct a factor of 2.
     - serious
     - Current-mode R-RC branch into VG: 2R_a direct, R_a with C_a from the
       opposite input.
     - The suppression bench on transistors, and the drawn core's own
       configuration, whose ``input_branch`` deck checks the input current's
       resistance (17 to 23 kOhm), all-pass flatness (0.5 dB over the band) and
       delay (0.75 to 1.25 clock periods) at every corner in both modes.
   * - DR-2
     - With a full period of loop delay every DAC edge lands on the next
       sampling edge, V1 carries two errors of the same sign and stage 2
       overloads.
     - serious
     - Flashes sample on the falling edge, the latches release on the rising
       edge, RDAC2 weight 0.5 and 2 tau_a = T.
     - ``test_modulator`` checks the stage-1 NTF against 1 - z^-1 at this delay
       and fails at nearly a full period. The suppression bench prints the V1
       swing (``v1_peak_v``).
   * - DR-3
     - CDAC kicks inside the comparator aperture make each decision depend on
       the previous one.
     - serious
     - As DR-2, every DAC edge half a period from an aperture.
     - The sndr bench prints ``dac_edge_to_sample_ns``, the shortest time from
       any latched DAC bit edge to the next sampling edge.
   * - DR-4
     - At VDD/2 no input pair fits at ss_cold.
     - serious
     - VG near 0.3 VDD with a PMOS-input OTA, V1 near 0.65 VDD with an NMOS
       Gm2, NMOS comparator preamplifiers.
     - The stability bench prints the VG, V1 and V2 levels and, for every
       saturated MOSFET of the OTA, Gm2, DAC1, DAC3, bias and iref cells,
       Vds - Vdsat at its operating point, at every corner. At ss_cold the iref
       amplifier input and the OTA tail still sit in triode, which stands in
       the pending list. The phase-margin rows at ss_cold pass.
   * - DR-5
     - Mode switches at VDD/2 lack gate drive at ss_cold, and floating CDAC
       halves are kicked beyond the rails.
     - serious
     - Switches only at VG or VSS, MODE-gated drivers for the second CDAC
       halves.
     - The schematics place every mode switch at VG or VSS. ``pm_integrator``
       runs in mode 1 at every corner. The stability bench prints the
       on-resistance and zero of every mode switch in mode 1. At ss_cold the
       C_a and C_int switches put their zero at 386 MHz, under ten times the
       sample rate, which stands in the pending list.
   * - DR-6
     - Gm2's linear range is below the V1 swing, and a 10 % gain loss leaks
       -61 dBFS.
     - serious
     - Gm2 within 2 % over +-0.45 V differential.
     - ``benches/gm2_linearity.sp`` (row gm2_linear_range at every corner),
       and the model bench's own DC sweep of Gm2 with the sample's devices,
       whose excess current enters the model (row gm2_linear_range_model at
       every corner, sample and mode).
   * - DR-7
     - The SNDR budget summed to 53.6 dB, and a rectangular window over 256
       samples reads about 10 dB low on shaped noise.
     - serious
     - DAC1 sigma 0.1 %, leakage -70 dBFS, Hann window with signal in bins 4
       to 6 and noise in bins 2, 3 and 7 to 12.
     - ``test_measure`` compares the 256-sample figure of an ideal 1-1 MASH
       stream with a long record. The model bench prints the breakdown
       (quantization, thermal noise, DAC unit errors, calibration leakage,
       Gm2 distortion) for every model_sndr run.
   * - DR-8
     - The locked rows cost 263 to 281 CPU-minutes, and the stability deck had
       no operating point because neither integrator has DC feedback.
     - serious
     - Two-run trim search, faults on short benches, the modulator run held to
       5 CPU-minutes. The stability operating point comes from bench-side DC
       servos (R-4), not a search.
     - The stability bench fails when ngspice falls back to a transient
       operating point or a level is off. The modulator run's CPU time is
       recorded in the README, where it misses its target (R-6).
   * - C-1
     - The logic captures D1 and D2 on the rising edge that changes them. At
       the fast corner the latches can change about 0.2 ns after CLK, so a
       0.3 ns clock tree captures the next word or a mix of both.
     - serious
     - The noise-cancellation logic must capture D1 and D2 on the falling edge
       of CLK, while L1 and L3 hold them, with minimum and maximum input delays
       taken from the simulated CLK-to-D times.
     - ``rtl/ncf.sv`` takes D1 and D2 on the falling edge and retimes them
       at once. The flow times it with the CLK pin's 45 % duty and input
       delays bounded by the sndr bench's simulated CLK-to-D times (rows
       ncf_setup_slack, ncf_hold_slack and the CLK-to-D rows), and the sndr
       bench runs the logic inside the transistor run.
   * - C-2
     - A start-up check against the final value passes a bias reference that
       never starts, because the final value is then the leakage level.
     - serious
     - The start-up bench takes its reference currents from a separate
       operating point forced into the live state, checks them against the
       design currents, and fails when the ramp does not reach them.
     - ``benches/startup.sp`` and the planted fault
       ``tests/faults/bias_startup_drain.patch``, which keeps the core dead at
       ss_cold and must fail the start-up row.

Review of the first cut
=======================

The first cut was run once more from a clean clone and its records were read
against the plan. Ten findings, R-1 to R-10, came out of that reading and of a
second review of the amended plan. The table gives each one with the test or
run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The model's taps were 13 to 17 % too small against the transistors, so
       the 100 MS/s run read 40.2 dB at tt with almost no margin.
     - serious
     - Stage 2 leaked through the uncascoded Gm2 sinks (6.2 uS a side, a pole
       near 1 MHz). The sinks are cascoded, and the model takes Gm2, the V2
       output conductance, the DAC units and the OTA with its real load from
       block simulations at the bench's corner and sample.
     - The sndr bench prints ``tap_gain_error_pct``, held by
       ``tap_gain_error`` (every corner and sample, 4.6 sigma of the fit's
       scatter) and ``tap_gain_error_typical``. ``sndr_typical`` and
       ``sndr_corners``.
   * - R-2
     - The R_FF trim picked code 0, the end of its range, at ff_hot and code
       1 at tt.
     - serious
     - DAC1 full scale was 5 to 8 % above the input current because the
       reference mirrors' drains sat at unequal voltages. The reference has
       wide-swing cascodes, and the trim step and centre are set on the
       measured spread.
     - ``trim_code_range`` (1 to 6 at every corner and sample) and
       ``trim_code_typical`` (3 to 5 at tt). The suppression bench prints
       ``trim_step_pct``.
   * - R-3
     - V1 swung 0.40 and 0.48 V at ff_hot, past Gm2's verified range.
     - serious
     - Gm2's range is measured at every corner with its real bias, and V1 is
       held inside it.
     - ``gm2_linear_range`` (at least 0.6 V at every corner) and ``v1_swing``
       (at most 0.6 V at every corner and sample). The model's V1 peak with
       flash-1 offsets at 3 sigma is in the design notes.
   * - R-4
     - The stability rows could not be judged at ss_cold and at ff_hot,
       because the DC search railed V1 and V2.
     - serious
     - Bench-side DC servos through 1 TH inductors, forced latch states, and
       a run that fails on a transient operating point, an off level or a
       second DC state.
     - The four phase-margin rows at every corner in both modes. The headroom
       and switch prints at ss_cold, whose misses stand in the pending list.
   * - R-5
     - Two mismatch runs stopped with "timestep too small" at the driver's
       nodes.
     - serious
     - The input driver has its own mid-supply reference and 0.5 pF at INP
       and INN, instead of an ideal copy of the VCM pin. Later stops at clock
       edges on INP went away only with a 1 TOhm shunt on every node, which
       every transient run now uses. The cause inside ngspice is not found.
       A whole-modulator run that still stops, always exactly at a sampling
       edge, is repeated once at reltol 1e-4, which got the tt 50 MS/s run
       past its stop at 2.9 us. A run whose operating point needs ngspice's
       transient fallback starts from zero with 1.2 us of power-up, because
       the fallback leaves the logic's co-simulation clock 10 us ahead.
     - ``sndr_corners`` and ``suppression_trimmed`` at every corner and
       sample.
   * - R-6
     - A whole-modulator run cost 690 to 840 CPU-s against a plan of 300.
     - serious
     - Not met. A 30-cycle profile shows that the CPU time follows the
       MOSFET count times the Newton iterations. A simpler comparator latch
       and one CDAC3 footer cut 53 MOSFETs and 11 %, and two time-step
       attempts were dropped. The extracted core then added its fingers and
       wiring, so a run takes 1021 to 1226 CPU-s.
     - The README's CPU table from one whole sign-off run. The miss stands in
       the pending list.
   * - R-7
     - The start-up bench loaded the reference with small replica diodes.
     - moderate
     - The bench loads the reference with the real OTA, Gm2, DAC1, DAC3 and
       both flashes. Gm2's bias nodes were made fast enough to settle with
       them.
     - ``startup`` and ``startup_50msps``. The bench prints
       ``gm2_tail_settle_us``.
   * - R-8
     - The OTA's gain and bandwidth with its real load were neither met nor
       reported.
     - moderate
     - The model takes them from a block simulation. The OTA still misses the
       plan's 50 dB and 300 MHz at some corners.
     - The sndr bench prints ``ota_dc_gain_db`` and ``ota_unity_mhz`` at every
       corner and sample.
   * - R-9
     - The trim switches sat at the T-network's mid-rail node with little
       gate drive at ss_cold.
     - serious
     - The trim gates are wide enough to stay under a tenth of a step at
       ss_cold over the signal swing. Shunt legs to the rails were tried and
       rejected, because they raised the stage-1 NTF error.
     - The suppression bench prints the measured step at each corner, and
       ``trim_code_range``.
   * - R-10
     - A flat extraction of the core would join the OTA outputs to V1 and hide
       the stability deck's injection point.
     - serious
     - The core has its own OTA-output pins (OP, ON), and the OTA senses its
       common mode through its own pins on V1. Both are joined to V1 in the
       level above. The stability deck instantiates the core and opens the
       integrator and the OTA common-mode loop there, differentially and in
       common mode. Opening the whole common-mode loop showed 35 degrees, and
       the CMFB pair was degenerated for it. The leaves stay listed as
       schematics for the block simulations.
     - ``pm_integrator`` and ``pm_ota_cmfb`` on the extracted core.

Review of the model, logic and drawn core
=========================================

The tree with the drawn core, the model's error and noise terms and the logic
in the transistor run was run again from a clean clone, and its netlists were
read once more. Eight findings came out, R-11 to R-18.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-11
     - On a host whose OpenBLAS picks its SkylakeX kernel the test that
       refuses a rising OTA gain failed, because the fit was accepted on the
       signs of b1 and b2, which came out as rounding noise (1.4e-22 and
       1.5e-31).
     - serious
     - The fit is accepted when b1 and b2, scaled to the top of the band,
       exceed 1e-6 and the fitted gain falls from DC to the top of the band.
     - ``tests/test_blocks.py`` runs the refused and the accepted fit on the
       gain perturbed at rounding level in both signs (fixed seed), and passes
       under the SkylakeX, Haswell, Sandybridge and Nehalem kernels.
   * - R-12
     - The tt 50 MS/s whole-modulator run stopped with 'timestep too small'
       at exactly 2.9 us, the start of a falling clock edge, and its repeat
       at reltol 1e-4 outlasted the bench's time-out.
     - serious
     - Newton failed down to ngspice's smallest step where the bench pulse
       source's slope jumps on the CLK pin. The whole-modulator bench clock
       now comes from a buffer of two kit inverters through 50 Ohm, which
       took the tt runs through. The ff_hot 50 MS/s run of sample 2 still
       stopped at a falling edge (1.96 us), and the ss_cold runs end with
       co-simulation time-reversal errors, so both stay open. The repeat at
       a tighter tolerance was dropped, because it took the sign-off past
       CI's time. Every time-out is at least twice its bench's slowest run.
     - ``sndr_typical`` and ``sndr_corners`` (open); the README's CPU table.
   * - R-13
     - The 1/R reference's amplifier hung from the comparator line, which
       MODE halves, its input MA2 sat in the linear region at ss_cold (-34 mV,
       -50 mV at 50 MS/s) and its diode cascode MCD at ff_hot (-87 mV), and
       the copy's drain dropped 0.78 V against the reference's 0.30 V.
     - serious
     - The amplifier's tail mirrors IB_REF, a line of the bias cell with no
       mode switch. VREF and the sense node sit at VDD/2 with six R_ref units,
       and the sink mirror and its cascode bias were re-ratioed. The pass
       device and its copy now drop 0.60 and 0.64 V at tt.
     - The stability bench's headroom print at every corner in both modes
       (least iref device 33 mV, MCD at ff_hot); the model bench's DAC1 and
       DAC3 unit currents, equal in both modes within 0.03 % at tt.
   * - R-15
     - Gm2's common-mode supply could not balance the currents of its loop,
       so V2's common mode sat 40 mV below VCMO2 at ff_hot and 21 mV above it
       at ss_cold, and the replica sinks left saturation at ff_hot.
     - serious
     - The supply is split between XMPC, a copy of the fold sources, and
       XMPCR, a copy of the DAC3 reference on a new gm2 port, and a longer
       level-shift diode raises the replicas' drains.
     - The stability bench's ``v2_cm_error_v``, -7.4 to +6.3 mV at every
       corner in both modes; the headroom print.
   * - R-14
     - The stage-1 noise read 91 to 103 nV/rtHz referred to the input
       against the plan's 63, most of it from DAC1's common-mode sinks at
       0.2 V of overdrive.
     - serious
     - The sinks carry source resistors of 0.17 V, and the unit gates sit
       behind a 400 kOhm filter, at the same current and power. The noise
       reads 72 to 76 nV/rtHz. The DAC1 units now carry about 43 % of it, and
       degenerating them is the next step.
     - The model bench's ``noise_nv_rthz`` at every corner and sample
       (estimate from ``.noise``); ``noise_plan`` stays open with that figure.
   * - R-16
     - The OTA's DC gain was 40.3 to 44.0 dB with its real load, because the
       common-mode sense resistors loaded V1 and the first stage's local CMFB
       resistors sat across its output.
     - serious
     - V1's common mode is sensed by two degenerated pairs that steer part of
       the tail, the first-stage loads are cascoded, and MODE switches 0.17 pF
       more Miller capacitance in at 50 MS/s through 12 um switches.
     - The model bench's OTA block simulation, 52.4 to 59.2 dB at every
       corner in both modes; ``pm_integrator``, ``pm_ota_cmfb`` and
       ``mode_switch_zero`` on the extracted core.
   * - R-17
     - The model took every rppd as a DC resistor, so DAC2's current lagged
       by about 1 ns on transistors and not in the model, and the agreement
       read 4.0 dB at ff_hot.
     - serious
     - Each resistor geometry gets an AC deck at the bench's corner, and the
       model takes a pi two-port fitted over 2 to 50 MHz. C_FF was re-centred
       on it (ten units), CDAC2 kept its value, and C2 was cut to 0.7 of its
       value with the model centring the loop between the corners.
     - ``model_agreement`` at every corner; the model's ``sndr_db``; the
       sndr bench's ``tap_gain_error_pct``.
   * - R-18
     - The sign-off cost 447 CPU-minutes and 59 minutes of wall time on 8
       cores, with ngspice on its Sparse solver.
     - serious
     - Every transient deck solves with KLU (noise decks keep Sparse), and
       bench time-outs are at least twice the slowest run. The device count
       was not cut further.
     - The README's CPU table from the whole sign-off run; ``modulator_cpu``
       stays open with its profile.
