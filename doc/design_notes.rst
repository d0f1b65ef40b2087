Design notes
============

Each entry is a design failure met while building the first cut, with its
cause and the fix. Figures come from schematic simulations unless stated.

Netlists with missing symbols
-----------------------------

The first leaf netlists held only "IS MISSING" comments. The machine exports a
``PDK`` variable for another kit, and the kit's xschemrc takes its symbol path
from it. The Makefile now forces ``PDK`` to the IHP kit and fails a netlist that
still names a missing symbol.

OTA gain with the resistive common-mode sense
----------------------------------------------

The first OTA (L = 0.5 um loads, 31 kOhm local common-mode sense resistors)
had 40 dB of open-loop gain into 0.6 pF. The sense resistors loaded the first
stage. They were raised to 104 kOhm, and the loads, the second stage and the
output sources moved to L = 1 um, which gave 47 dB in the same bench. The plan
asks for 50 dB; V1 is loaded by R_LF in the modulator anyway, so the figure
with the real load is what the model will take.

OTA common-mode loop margin
---------------------------

The stability bench read 34.7 degrees for the OTA's common-mode loop at tt
(limit 45). The diode that drives the output sources sits at a node with the
large gate capacitance of M7 and M8, which puts a pole near the 35 MHz
crossover. Two 60 fF capacitors across the sense resistors add a lead, and the
margin rose to 58 degrees at 23 MHz.

Stability operating point in ngspice's control language
--------------------------------------------------------

A bisection written as a ``while`` loop around ``op`` lost its variables,
because every ``op`` opens a new plot and ``let`` vectors belong to the plot
that made them. The search is now a coarse DC sweep of the input offset and
four finer sweeps around the zero of V2, which also costs less time. With the
offset on one input only the input common mode moved by 0.14 V, so VG read
0.46 V. The offset is now split between both inputs.

The V2 window of the search
---------------------------

The Gm2 common-mode loop settles about 26 mV above VCMO2 at tt, so a search
that asked V2 to sit within 20 mV of VCMO2 never converged. The search now
centres V2P and V2N on their own common mode, and the offset from VCMO2 is
printed as ``v2_cm_error_v``.

1/R reference that did not regulate
-----------------------------------

The first iref drew R_ref from VDD into an NMOS sink. The amplifier inputs sat
at 0.75 VDD and its NMOS-pair output could not reach the 0.45 V that the sink
gate needed, so the current came out at 17.1 uA instead of 13.3 uA. A PMOS pass
device now drives a 67.5 kOhm string to VSS held at 0.75 VDD, which gives the
same VDD / 90 kOhm.

Start-up settling at the slow corner
------------------------------------

With 2 pF on the comparator bias line, ss_cold in the 50 MS/s mode took
1.08 us to settle after a 0.1 us ramp, and IREF was the slow current. The
capacitor is now 0.5 pF (0.67 us), at a cost of 10 degrees of margin in the
reference loop, which stays above 61 degrees.

Comparator decisions held by the SR latch
-----------------------------------------

With a NAND SR latch on the StrongARM outputs the comparator kept its previous
decision even at +-3 mV, because the latch loaded the two outputs unequally
depending on its state. Buffers between the StrongARM and a NOR SR latch fixed
the hold.

Gm2 common-mode offset and linearity
------------------------------------

The first Gm2 sat 150 mV below VCMO2 and lost linearity at ss_cold when the
tails left saturation. A level-shift diode in the CMFB reference and L = 4 um
tails with a wider input pair brought the offset to about +20 mV and the
worst Gm error over +-0.45 V to 0.41 % at ss_cold.

Whole-modulator CPU time
------------------------

The first whole-modulator run with ``method=gear reltol=1e-4`` needed about
5.6 CPU-s a cycle, so the 288-cycle record would take 27 CPU-minutes. With the
trapezoidal method and ``reltol=1e-3`` the 10-cycle start of the run needs
2850 Newton iterations instead of 7766, and the full run took 14 CPU-minutes.
The run evaluates about 640 PSP MOSFETs per iteration at about 10 us each, and
the clock, comparator and latch edges need about 60 time points per cycle.
Looser current and voltage tolerances and a larger truncation tolerance gained
less than 20 % more. The plan's 5 CPU-minute target is not met.

Latch that was not a pass-gate latch
------------------------------------

A clocked-inverter latch met the CK-to-Q budget (117 ps at ss_cold) but is not
the pass-gate latch that the specification names for DAC1 and DAC2. The first
pass-gate versions, with the transmission gates writing a storage node ahead
of two inverters, took 178 to 290 ps at tt. The fast form lets the pass gates
drive the outputs themselves: strong inverters hold the new data at the gate
inputs half a period before CK rises, and a weak keeper holds Q and QB while
CK is low. It gives 66 ps at tt and 106 ps at ss_cold, with 10 ps of Q/QB
skew once the pull-up drivers were widened to balance the edges.

Flash and Gm2 loads on the integrating nodes
--------------------------------------------

The model took 60 fF at VS and 50 fF at V2 for the comparator inputs and wire.
A block simulation at tt reads 83 fF at VS and 196 fF at V2, where the flash-2
preamplifiers, the Gm2 common-mode sense gates and the wire add up. With
C2 = 0.614 pF the V2 node held 1.15 pF instead of 1 pF, so stage 2 integrated
13 % too little per period. C2 is now 0.47 pF, the sndr bench measures both
loads at its corner before it calibrates the model, and C_FF moved from
0.78 pF to 0.70 pF, the model's best suppression with the larger VS load.

Trapezoidal integration stopped in the 50 MS/s mode
---------------------------------------------------

With ``method=trap`` the whole-modulator run at tt in the 50 MS/s mode stopped
at 3.74 us with "timestep too small" at the input driver's common-mode node.
The transistor runs now use the gear method at ``reltol=1e-3``, which costs
about a third more CPU time.

Stability search at the slow and fast corners
---------------------------------------------

At ss_cold in both modes and at ff_hot in the 100 MS/s mode, the coarse DC
sweep of the input offset finds no zero of V2 within +-0.6 V, and V1 sits at
a rail at every point. The stability rows stay open at those corners; the
cause is not found yet.

Model against transistors in the 100 MS/s mode
----------------------------------------------

At tt the first cut's noise-cancelled SNDR was 40.22 dB at 100 MS/s and
44.66 dB at 50 MS/s, about 10 dB below the model at the same corner. The
model's taps were 15 % (100 MS/s) and 13 % (50 MS/s) too small, and
regressing the low-passed D2 on V1 gave 2.23 full-scale units a volt on
transistors against 2.50 in the model.

The cause was a leaky stage-2 integrator. Gm2's output sinks were plain NMOS
devices (6 um / 2 um), which put 6.2 uS per side on V2. With the 1 pF node
that is a pole near 1 MHz, inside the 5 MHz band. In the closed stage-2 loop
V2 follows the flash-2 output, so the leak feeds back g_o times the flash-2
step (0.4 V) per unit of D2, which adds 6 % to the 7 DAC3 units. Gm2
(99.5 uS) and the DAC3 unit (5.97 uA against 5.71 uA) account for 4.5 %
more. Together they give 2.25 full-scale units a volt, which matches the
transistor record.

The sinks are now 12 um / 1 um under 12 um / 0.5 um NMOS cascodes. The
cascode gate comes from a diode at about six times the cascode's current
density, so the sink drains sit near 1.2 Vdsat at every corner. A first
version with 24 um / 2 um sinks put four times the gate area on the CMFB
node and cut the Gm2 common-mode margin at tt to 31.7 degrees. The sinks
keep the old gate area, and the stability bench at tt now reads 46.6 degrees
at 100 MS/s and 62.2 degrees at 50 MS/s (45.6 and 58.0 before). The table
gives the output conductance per side at V2 from the stage-2 block
simulation (schematic, mode 0).

+---------+----------------+----------------+----------------------------+
| Corner  | Before (uS)    | After (uS)     | After, at +-0.45 V on V2   |
+=========+================+================+============================+
| tt      | 6.21           | 1.22           | 2.3                        |
+---------+----------------+----------------+----------------------------+
| ss_cold |                | 1.18           | 1.7                        |
+---------+----------------+----------------+----------------------------+
| ff_hot  |                | 1.65           | 8.4                        |
+---------+----------------+----------------+----------------------------+

Before the change the conductance at +-0.45 V was 8.9 uS at tt. What is left
comes mostly from the PMOS cascodes, whose fold nodes sit 0.2 V below VDD.

The model now takes its stage-2 and stage-1 coefficients from block
simulations at the bench's corner and sample: Gm2, the V2 output conductance
and the DAC3 unit current, and the OTA's open-loop gain with V1's real load,
the VG node load and the DAC1 unit current. The OTA is fitted as
(A0 + c1 s) / (1 + b1 s + b2 s^2) up to 100 MHz, which holds the measured gain
within 1 % at 100 MS/s and 6 % at 50 MS/s (tt). A single pole missed the
second pole and the right-half-plane zero near 150 to 400 MHz, and moved the
taps by several percent at ss_cold. The OTA and Gm2 are no longer ideal in
the model. With these taps the first
cut's own tt records read 52.42 dB at 100 MS/s (tap gain error -0.01 %) and
57.93 dB at 50 MS/s (+1.07 %), against 40.22 dB and 44.66 dB with the old
taps. These are the records of the sndr runs at tt before the change,
re-read offline with the single-pole OTA of the first version of the model. The block simulation also shows that neither the fold-node
pole nor the V2 node holds a surprise: Gm2 is flat within 0.5 % up to
10 MHz with its fold-node pole above 300 MHz, and V2 holds 1.00 pF per side
as planned.

With the cascoded sinks and the new model, the sndr bench reads at tt
(schematic, nominal sample):

+-----------+-----------+-----------------------+--------------------+
| Mode      | SNDR (dB) | Tap gain error (%)    | Model SNDR (dB)    |
+===========+===========+=======================+====================+
| 100 MS/s  | 49.57     | -0.96                 | 56.02              |
+-----------+-----------+-----------------------+--------------------+
| 50 MS/s   | 53.61     | -0.05                 | 53.04              |
+-----------+-----------+-----------------------+--------------------+

Both tap errors lie well inside the scatter of the fit. The model's printed
figure is taken at another tone phase than the transistor record and reads
51 to 60 dB over 12 phases at this corner. At the transistor record's own
tone phase the model reads 51.29 dB (100 MS/s) and 52.02 dB (50 MS/s), within
2 dB of the transistors.

In the 100 MS/s mode the same bench reads 49.49 dB at ss_cold (tap gain
error +6.99 %) and 53.49 dB at ff_hot (+1.86 %), schematic, nominal sample.
The ss_cold error is 2.1 sigma of the fit's scatter there. It is the largest
of the four runs, and the first place to look if a mismatch sample leaves the
window.

OTA gain and bandwidth with the real load
-----------------------------------------

The sndr bench prints the OTA's DC gain and unity-gain frequency with V1's
real load (R_LF into VS, the common-mode sense, Gm2 and the DAC1 and DAC2
cells). The figures below come from the stage-1 block simulation on the
schematic. The plan's 50 dB and 300 MHz are not met; the model takes the
measured gain and bandwidth instead.

+---------+------------------------+------------------------+
| Corner  | 100 MS/s               | 50 MS/s                |
+=========+========================+========================+
| tt      | 43.4 dB, 300 MHz       | 41.7 dB, 216 MHz       |
+---------+------------------------+------------------------+
| ss_cold | 43.6 dB, 236 MHz       | 41.1 dB, 161 MHz       |
+---------+------------------------+------------------------+
| ff_hot  | 41.2 dB, 353 MHz       | 41.3 dB, 264 MHz       |
+---------+------------------------+------------------------+

DAC unit currents above the design value
----------------------------------------

The block simulations read a DAC1 unit of 14.12 uA and a DAC3 unit of
5.97 uA at tt, 5.9 % and 4.5 % above VDD / 90 kOhm and its 3/7 share. The
DAC3 reference diode carries 14.86 uA against 13.33 uA. The model takes the
measured currents, so the taps are not affected, but full scale is. The
cause in the 1/R reference's output mirrors is not established yet.

Scatter of the tap gain error
-----------------------------

The sndr bench fits the gain error of the model's taps on its own record: the
scale of the D2 taps that minimises the Hann-windowed power in the noise bins
of the SNDR measurement, printed as ``tap_gain_error_pct``. On a 256-sample
record this fit scatters with the tone's phase. Over 12 tone phases on model
records, with the model's own taps so that the true error is zero, the
standard deviation is as follows (model with block simulations of the
schematic, nominal sample).

+---------+-----------------+-----------------+
| Corner  | 100 MS/s (%)    | 50 MS/s (%)     |
+=========+=================+=================+
| tt      | 2.36            | 1.78            |
+---------+-----------------+-----------------+
| ss_cold | 3.26            | 3.15            |
+---------+-----------------+-----------------+
| ff_hot  | 1.76            | 1.51            |
+---------+-----------------+-----------------+

The largest sigma is 3.26 %, so a row at every corner and sample needs a
window of at least +-13 %. The project row holds the figure within +-15 %,
4.6 sigma, because a sigma from 12 records is itself uncertain by about
20 %. At tt a second row holds it within +-10 % (4.2 sigma of 2.36 %). A
single record cannot resolve a tap error much below these windows. The
first cut's errors (+14.8 % and +13.2 % at tt) fail the tt row but would
pass the row at every corner.

Time step collapse in a mismatch sample
---------------------------------------

In the whole sign-off run, the ff_hot 50 MS/s run of mismatch sample 1 stopped
at 2.14 us with "timestep too small", reported at the input driver's
common-mode node, although gear integration was in use. The nominal run and
sample 2 at that corner, and every other corner and sample, completed. The
cause is not found yet, so the row for every corner stays open.
The same collapse, reported at an input node, stopped the ss_cold stage-1
run of mismatch sample 2 at trim code 5 in the suppression bench.
