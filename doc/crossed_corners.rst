Crossed corners
===============

The sign-off corners pair slow devices with low supply and cold, and fast
devices with high supply and hot. The specification's ranges also allow the
crossings below, so each block's shortest bench was run once at each of them,
outside CI, with ``signoff sim`` on a scratch copy of the configuration that
adds these corners (schematic, nominal sample, both modes where the bench has
them).

============  =======  ======  =====  ===================
Name          Process  Supply  Temp.  Resistors, capacitors
============  =======  ======  =====  ===================
ss_high_cold  ss       1.32 V  -20 C  typical
ff_low_hot    ff       1.08 V  85 C   typical
ss_fast_rc    ss       1.08 V  -20 C  bcs
ff_slow_rc    ff       1.32 V  85 C   wcs
============  =======  ======  =====  ===================

The table gives the worst figure of each bench over its modes and ramps, with
the limit of the row that the bench serves. The suppression bench runs in the
100 MS/s mode only, as its rows do. The stability and suppression rows were
run again once the stage-1 core was drawn, with its capacitance-only
extraction in place of its schematic, and the OTA with its degenerated CMFB
pair and its 2 kOhm Miller zero resistors. The start-up, Gm2 linearity and
latch rows come from the schematic runs before the core was drawn, and the
flash rows from the comparator before its set-reset latch was simplified,
which the design notes cover at the crossings of fast NMOS and slow PMOS.

+--------------------------------------+--------------+------------+------------+------------+
| Figure (limit)                       | ss_high_cold | ff_low_hot | ss_fast_rc | ff_slow_rc |
+======================================+==============+============+============+============+
| Start-up settle (at most 1 us)       | 0.63 us      | 0.38 us    | 0.74 us    | 0.45 us    |
+--------------------------------------+--------------+------------+------------+------------+
| Integrator loop margin (55 deg)      | 64.2 deg     | 63.6 deg   | 65.6 deg   | 63.3 deg   |
+--------------------------------------+--------------+------------+------------+------------+
| OTA CM loop margin (45 deg)          | 70.2 deg     | 81.3 deg   | 64.6 deg   | 77.7 deg   |
+--------------------------------------+--------------+------------+------------+------------+
| Gm2 CM loop margin (45 deg)          | 54.0 deg     | 54.2 deg   | 50.0 deg   | 59.7 deg   |
+--------------------------------------+--------------+------------+------------+------------+
| 1/R reference loop margin (45 deg)   | 66.0 deg     | 74.4 deg   | 72.0 deg   | 68.2 deg   |
+--------------------------------------+--------------+------------+------------+------------+
| Mode-switch zero (500 MHz)           | 842 MHz      | 560 MHz    | 649 MHz    | 635 MHz    |
+--------------------------------------+--------------+------------+------------+------------+
| Least headroom (a print)             | +4 mV        | -73 mV     | -63 mV     | -77 mV     |
+--------------------------------------+--------------+------------+------------+------------+
| Gm2 linear range (at least 0.6 V)    | 0.795 V      | 0.61 V     | 0.795 V    | 0.67 V     |
+--------------------------------------+--------------+------------+------------+------------+
| Flash 1 spare time (at least 2 ns)   | 4.43 ns      | 4.38 ns    | 3.96 ns    | 4.54 ns    |
+--------------------------------------+--------------+------------+------------+------------+
| Flash 1 wrong decisions (0)          | 0            | 0          | 0          | 0          |
+--------------------------------------+--------------+------------+------------+------------+
| Latch CK to Q (at most 150 ps)       | 66 ps        | 64 ps      | 106 ps     | 46 ps      |
+--------------------------------------+--------------+------------+------------+------------+
| Latch Q/QB skew (at most 20 ps)      | 8.0 ps       | 1.2 ps     | 10.4 ps    | 1.1 ps     |
+--------------------------------------+--------------+------------+------------+------------+
| Suppression after trim (at least 20) | 33.6 dB      | 30.2 dB    | 25.8 dB    | 38.3 dB    |
+--------------------------------------+--------------+------------+------------+------------+
| Suppression before trim (stretch 30) | 27.6 dB      | 30.2 dB    | 22.4 dB    | 38.3 dB    |
+--------------------------------------+--------------+------------+------------+------------+
| Trim code (1 to 6)                   | 5            | 4          | 6          | 4          |
+--------------------------------------+--------------+------------+------------+------------+
| V1 peak at the code (at most 0.6 V)  | 0.31 V       | 0.25 V     | 0.29 V     | 0.30 V     |
+--------------------------------------+--------------+------------+------------+------------+

Every row holds at every crossing. The trim lands on code 6 at ss_fast_rc,
the edge of its window, where slow devices meet fast resistors and
capacitors, both on the schematic and on the extracted core.

Two findings came out of these runs, and both were mended. At ss_high_cold
in the 50 MS/s mode the stability bench's operating point from the low rail
did not converge with gmin stepping alone, so the bench now tries plain Newton
first for its rail starts. Before the Gm2 sense resistors were raised, the Gm2
common-mode loop read 44.4 degrees at ss_high_cold. The least headroom is a
print, not a row. It comes from the iref diode cascode MCD and the OTA tail MT
at the fast, low-supply crossings and from the iref amplifier input MA2 at
ss_fast_rc, and it stands in the pending list with the same devices at
ss_cold.
