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
     - The suppression bench on transistors. The AC check of s1_filter's input
       current in the model's block simulations is open.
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
     - ``benches/gm2_linearity.sp`` (schematic, run by hand at three corners).
       Gm2 linearity in the model's block simulations is open.
   * - DR-7
     - The SNDR budget summed to 53.6 dB, and a rectangular window over 256
       samples reads about 10 dB low on shaped noise.
     - serious
     - DAC1 sigma 0.1 %, leakage -70 dBFS, Hann window with signal in bins 4
       to 6 and noise in bins 2, 3 and 7 to 12.
     - ``test_measure`` compares the 256-sample figure of an ideal 1-1 MASH
       stream with a long record. The model's error breakdown is open.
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
     - Open: the logic is not built. The rule stands in the pending list.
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
