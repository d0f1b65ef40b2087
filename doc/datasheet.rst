coarsemash datasheet
====================

coarsemash is a continuous-time 1-1 filtering MASH delta-sigma modulator for the
IF receive path of a radio on IHP SG13G2. It digitises a 5 MHz band at 100 MS/s,
or a 2.5 MHz band at 50 MS/s, from one supply of 1.08 to 1.32 V. You get two
thermometer code streams from the analog macro, D1 (3 bits) and D2 (7 bits), and
the noise-cancellation logic ``ncf`` combines them into one 16-bit output word
at the sample rate.

Stage 1 is an active-RC integrator with a 2-bit flash. The input reaches its
virtual ground VG through a cross-coupled R-RC all-pass branch, and a passive
T-network low-pass with a division factor of 0.2 carries the same input forward
to the flash input VS. The two paths cancel the input at the integrator output
V1, so V1 holds only the stage-1 quantization error and drives stage 2, a Gm-C
integrator with a 3-bit flash, with no interstage DAC. The logic delays D1 by
four samples and filters D2 with an 8-tap FIR whose coefficients you calibrate
and write through a register port.

::

   INP/INN ─┬─ R-RC all-pass ──► VG ─[OTA, C_int]─► V1 ─┬─ R_LF ──► VS ─► flash1 ─► L1 ─► D1[2:0]
            └─ T-network (R_FF, TRIM[2:0]) ─────────────┼──────────►┘
                                                        └─► Gm2 ─► V2 ─► flash2 ─► L3 ─► D2[6:0]
   D1, D2 ─► ncf (D1 delay, 8-tap FIR on D2) ─► out[15:0]


Pins
----

Analog macro (``coarsemash``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - input
     - differential input at VDD/2; full scale (0 dBFS) is a differential peak
       of 2/3 VDD (0.80 V at 1.2 V); the pins are resistive and carry a DC
       current into the input network, which this datasheet does not specify
   * - VCM
     - output
     - VDD/2 for your input driver, at most 1 uA of load
   * - CLK
     - input
     - CMOS clock at the sample rate, duty cycle 45 to 55 %
   * - MODE
     - input
     - 0 for 100 MS/s and a 5 MHz band, 1 for 50 MS/s and 2.5 MHz
   * - TRIM[2:0]
     - input
     - R_FF trim code, 4 is nominal
   * - D1[2:0], D2[6:0]
     - output
     - thermometer codes of the two flashes, new after each rising edge of CLK

Noise-cancellation logic (``rtl/ncf.sv``):

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Function
   * - clk
     - 1
     - the CLK pin's clock
   * - rst_n
     - 1
     - asynchronous reset, active low; clears every register and the coefficients
   * - d1, d2
     - 3, 7
     - D1 and D2 of the macro, taken on the falling edge of clk
   * - coefficient_write
     - 1
     - writes coefficient_data into tap coefficient_address on the rising edge
   * - coefficient_address
     - 3
     - tap 0 to 7
   * - coefficient_data
     - 12
     - two's complement coefficient
   * - out
     - 16
     - combined output, two's complement, new on each rising edge

The output is out[n] = (4096 (2 c1[n-4] - 3) + sum over k of h[k] (2 c2[n-k] - 7) + 2)
shifted right by 2 with sign, where c1 and c2 are the counts of ones in D1 and D2
and h are the coefficients. It lags the codes by four rising edges, and a
coefficient write reaches it two cycles later. The arithmetic cannot overflow 16 bits
for any codes and coefficients.


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Sample rate
     - 100 MS/s (MODE = 0) or 50 MS/s (MODE = 1)
   * - Input common mode
     - VDD/2, from the VCM pin
   * - Input source
     - 50 Ohm or less per side
   * - Clock
     - duty cycle 45 to 55 %, edges of 100 ps or faster

MODE = 1 halves the OTA and comparator bias currents and doubles every
integrating, all-pass, low-pass and excess-loop-delay capacitor, so every time
constant scales with the period. The DAC unit currents and the Gm2 bias stay
fixed, so full scale and the interstage gain are the same in both modes. Change
MODE only while the modulator is idle, and calibrate again afterwards.


Using the modulator
-------------------

Drive INP and INN differentially around the VCM pin's level. Every reference is
ratiometric to VDD, so full scale follows the supply and needs no reference
pin. Feed CLK from a clean CMOS clock; both flashes sample on its falling edge
and D1 and D2 change after its rising edge.

Connect D1 and D2 straight to the ``ncf`` inputs of the same name and CLK to its
clk. The logic takes D1 and D2 on the falling edge, while the macro's latches
hold them, and retimes them into its rising-edge domain at once. Its timing was
closed with the simulated CLK-to-D times of the macro as input delays (see
Results), so keep the routing between macro and logic short.

After power-up, hold rst_n low for at least two clock cycles, then write the
eight coefficients of your calibration through the register port.


Trimming
--------

TRIM[2:0] sets a bank of switched rppd legs across the T-network, which moves
the feedforward gain in steps of about 2.8 % of DAC1's full scale (tt, from the
suppression bench). You set it once, on pins. The sign-off's trim search, run on
the extracted stage-1 core, chose code 4 or 5 at every corner and mismatch
sample (figure ``trim_codes.png``), and code 4 alone already meets the
specification's 20 dB of suppression everywhere. Tie TRIM to 4 unless your own
characterisation says otherwise. Suppression is the input tone over the tone
left at V1, both sampled at the sampling (falling) edges of CLK, with stage 1's
quantization error (VS less the flash-1 level decided at the same edge, 16 lags)
fitted out of V1 by least squares together with a constant. The plain tone ratio
at V1 reads lower, because that error carries a component at the input
frequency.

The trim cannot be found from the output codes of a part. The model shows that
the tone in D2 does not track the suppression at V1, because of that same
component of the quantization error at the input frequency.


Calibration
-----------

The D2 coefficients depend on the part's own analog gains, so you calibrate
each part once, at its operating conditions:

1. Apply a single tone at about -3 dBFS inside the band.
2. Capture D1 and D2 for at least 1040 cycles (16400 cycles give the best
   result) as a text file, one cycle a line, with the counts of ones in D1
   (0 to 3) and D2 (0 to 7).
3. Run ``python3 -m coarsemash.calibrate_record capture.txt ncf.reg`` (with
   ``PYTHONPATH=python``). It solves the frequency-domain least-squares problem
   that minimises the in-band power of the combined output outside the tone,
   rounds the taps to 12 bits and writes one line per register: address, word
   and value.
4. Write the eight words through the register port.

A truncated, garbled or missing capture stops the command with a message, and
it writes no register file. Name the tone's FFT bin with ``--tone-bin`` when the
capture holds more than one tone.


Results
-------

.. include:: results.rst

Source "extracted core, schematic rest" means the stage-1 core is its
capacitance-only extraction and every other cell its schematic with junction
areas and estimated wire loads. "Model" figures come from the Python model,
with every parameter taken from block simulations of the schematic cells at
the same corner and mismatch sample. The mismatch samples of the model's block
decks use the sample's seed, so they are draws of the same statistics as the
transistor runs, not the same devices. Noise figures are estimates from
``.noise``, because ngspice has no periodic noise analysis and its devices are
silent in a transient.

In the run named under the table every row of the specification is met
except these. The model agrees with the extracted core on suppression within
1.5 dB at tt and ss_cold but reads 4.0 dB more at ff_hot (30.7 against 26.8 dB),
which is open. The stretch row on suppression before trim reads 26.0 to
31.7 dB against 30 dB. The tt whole-modulator run at 50 MS/s stopped at a
sampling edge, was repeated at a tighter tolerance and outlasted the bench's
time-out, so the typical SNDR, power and logic rows have no 50 MS/s figure in
that run. The table gives each row's figures as signoff recorded them, so a
row with a run that gave no value shows no figure.

At tt and 100 MS/s the whole modulator reads 51.2 dB SNDR at -6 dBFS over 256
cycles, and the logic's output matched the Python NCF on every sample of all
13 runs that finished. Over the 12 mismatch runs the SNDR reads 46.7 to
56.9 dB against the specification's 36 dB. The model reads 52.4 to 59.4 dB at
-3 dBFS over every corner, sample and mode, against 52 dB, with ss_cold the
worst corner. The stage-1 thermal noise, an estimate from ``.noise``, is 91 to
103 nV/rtHz referred to the input, and it costs about 1 dB of the model's
SNDR at ss_cold. The logic routes with no violation and has 1.67 ns of setup
and 0.107 ns of hold slack at the slow and fast corners with a 5 % derate.

Power by block
~~~~~~~~~~~~~~

Each block's static supply current comes from the power_blocks deck, where
every block has its own supply and the StrongARMs sit in reset. The switching
line is the whole-modulator run's mean supply power less that static sum, so
it holds the comparators' regeneration, the latches, the DAC drivers and the
clock buffers.

.. include:: power.rst


Curves
------

.. image:: spectrum_tt_mode0.png

The transistor spectrum comes from the sign-off's whole-modulator run at tt,
256 samples with a Hann window, combined by the ``ncf`` logic inside the
ngspice run. The 50 MS/s spectrum waits for a sign-off run in which that run
finishes.

.. image:: model_sndr_amplitude.png

The model's SNDR against input amplitude at the corner and sample where the
model row reads lowest, in each mode.

.. image:: transfer_functions.png

The noise transfer functions of both stages and the signal transfer function
of the model at tt, 100 MS/s.

.. image:: suppression_frequency.png

Input suppression at V1 in the model (lines) and on the extracted core (points
at 2 MHz), at trim code 4.

.. image:: trim_codes.png

.. image:: s1_core_layout.png

The drawn stage-1 core, 428 by 230 um.

.. image:: ncf_layout.png

The noise-cancellation logic after the stock OpenROAD flow.
