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
sweep of the input offset found no zero of V2 within +-0.6 V, and V1 sat at a
rail at every point. Neither integrator has DC feedback, so both are linear
over only a few microvolts of input offset, far less than the 5 mV step of
the sweep. The zero of V2 that the sweep found elsewhere was a jump between
rails.

The search is gone. Two DC servos on the bench side now centre the
differential V1 and V2, each closed through a 1 TH inductor so that every AC
analysis sees it open. The V1 servo sets the input offset, and the V2 servo
feeds a differential current into the Gm2 fold nodes. The held DAC codes and
the flash outputs are driven by sources, so no latch sits at a metastable
point. The bench fails when ngspice falls back to a transient operating
point, when VG, V1 or V2 lie outside their windows (VG 0.2 to 0.4 VDD, V1
common mode 0.55 to 0.75 VDD, V2 common mode 0.45 to 0.65 VDD, V1 and V2
differential within 1 mV), and when a solution started from either rail
differs from the first by more than 5 mV. No second DC state showed up at
tt, ss_cold, ff_hot or the four crossed corners, in either mode.

Every AC sweep solves the operating point again, and each solution from a
cold start needs gmin stepping (about 600 Newton iterations). The sweeps
therefore start from a nodeset of every node of the first solution. A run
with cold-started sweeps took 35 CPU-seconds at ss_cold; with the nodeset
and both rail starts it takes 15 to 19.

Gm2 common-mode loop margin
---------------------------

With the servos in place the Gm2 common-mode loop read 45.4 to 46.2 degrees
in the 100 MS/s mode at tt, ss_cold and ff_hot, and 44.4 degrees at ss with
VDD at 1.32 V and -20 C (schematic, stability bench, no mismatch). The loop
crossed unity near 17 MHz, where the poles beyond the dominant one took about
47 degrees. The degeneration resistors of the sense pairs (RKP, RKN) were
raised from 61 to 92 kOhm, which lowers the loop gain and moves the crossover
to 12 to 16 MHz. The margin is now 51.2 degrees or more at tt,
ss_cold, ff_hot and ss at 1.32 V, and 50.0 degrees at the worst crossed corner
(ss at 1.08 V and -20 C with best-case resistors and capacitors).

The common-mode loop's DC gain falls by the same amount, so V2's common mode
sits further above VCMO2: 42 mV at tt, 15 mV at ss_cold and 93 mV at ff_hot
in the stability bench (29, 10 and 65 mV before). In the Gm2 linearity bench
the offset moves from 20 to 30 mV at tt, and Gm and its error over +-0.45 V
are unchanged.

Headroom at the slow corner
---------------------------

The stability bench prints Vds - Vdsat of every saturated device of the OTA,
Gm2, DAC1, DAC3, bias and iref cells. At ss_cold some devices sit just in
the linear region:

.. list-table::
   :header-rows: 1

   * - Device
     - 100 MS/s
     - 50 MS/s
   * - iref MA2 (amplifier pair, drain at G)
     - -34.0 mV
     - -49.6 mV
   * - OTA MT (tail)
     - -14.6 mV
     - +70.4 mV
   * - Gm2 MFP, MFN (fold sources)
     - -9.2 mV
     - -9.3 mV
   * - DAC3 MU0 to MU6 (unit sources)
     - -3.9 mV
     - -3.8 mV

Every loop still meets its margin there, and the figures are a print, not a
row. The iref amplifier's output sits one PMOS gate-source voltage below
VDD, which leaves MA2 too little drain voltage. The OTA tail loses its
headroom to the PMOS pair's gate-source voltage above VG. These cells have
not been changed for it yet. At the crossed corners the least headroom is
-81 mV (OTA MT, ff at 1.08 V and 85 C, 100 MS/s, where the OTA's CMFB pair
M9 and M10 also reads -36 mV) and -63 mV (iref MA2, ss at 1.08 V and -20 C
with best-case resistors and capacitors, 50 MS/s).

Mode-switch zeros in the 50 MS/s mode
-------------------------------------

The stability bench prints the on-resistance of each mode switch in the
50 MS/s mode and the zero that it makes with its capacitor. At ss_cold the
C_a and C_int switches (MSAP, MSAN, MSIP, MSIN, 4 um wide) read 750 Ohm with
549 fF, a zero at 386 MHz, below ten times the 50 MHz sample rate (500 MHz).
The crossed corner at ss with best-case resistors and capacitors gives 451 MHz.
The C_FF switches give 521 MHz and the Gm2 C2 switches 1.56 GHz. Widening
the C_a and C_int switches to 6 um would bring the zero to about 580 MHz. The
switches have not been changed yet.

Model against transistors in the 100 MS/s mode
----------------------------------------------

At tt in the 100 MS/s mode the noise-cancelled SNDR is 40 to 41 dB, 10 dB
below the model at the same corner, while the 50 MS/s mode reaches 44.7 dB.
Regressing the low-passed D2 on V1 gives 2.23 full-scale units a volt on
transistors against 2.50 in the model, so the interstage gain on transistors
is about 11 % lower. A block simulation of Gm2 and DAC3 at their operating
point accounts for about 4.5 % of it (Gm2 99.6 uS, DAC3 unit 5.95 uA), and
feeding those values, the DAC1 unit current and the latch delay to the model
did not raise the transistor figure. The rest is not explained yet; the
model's OTA and Gm2 are ideal, which is the next place to look.

Time step collapse in a mismatch sample
---------------------------------------

In the whole sign-off run of the first cut, the ff_hot 50 MS/s run of
mismatch sample 1 stopped at 2.14 us with "timestep too small", and the
ss_cold stage-1 run of mismatch sample 2 at trim code 5 stopped too. Both
repeat exactly, because the mismatch draws are seeded. The sndr run stopped at
the driver's common-mode node, which an ideal controlled source copied from the
VCM pin, and with a 100 kOhm and 10 pF filter in the copy it stopped at the
same time on the VCM pin itself. With the driver's own mid-supply reference
and the VCM pin loaded by its 1 uA, the same deck ran past that point. The
suppression run then still stopped at 0.25 us on the clock pin. Every driven
pin was a sub-picosecond node behind 50 Ohm, with only gate and resistor
parasitics on it, and gear integration could not bound its error at an edge.
The benches now give each driver an output capacitance of 0.5 pF at INP, INN
and CLK, which is a 25 ps time constant against the 100 ps clock edge, and the
stopped suppression deck then ran through (ngspice on the first cut's
schematics, the decks of those two samples, rerun by hand).

Start-up with the real loads
----------------------------

The first start-up bench loaded the reference with small replica diodes. With
the real OTA, Gm2, DAC1, DAC3 and both flashes as loads, the Gm2 ground current
at tt settled 1.7 us after a 0.1 us ramp (``signoff sim`` of the start-up
bench, schematic). The tails (415 um by 4 um each) put tens of picofarads on
VBN, which the 5 uA diode branch charged, and the 2.4 uA fold-source diode was
as slow on VBP. The Gm2 bias was rebuilt around a 22 uA VBN diode with L = 2 um
tails in 4 um fingers, and L = 1 um fold sources. The tails' lower output
resistance raised Gm by about 6 %, so the degeneration went from 20.8 to
22.9 kOhm. The hand-run Gm2 linearity deck (schematic) then reads 102.0,
101.1 and 102.8 uS at tt, ss_cold and ff_hot, with a worst chord error of
0.57 % over +-0.45 V. The start-up row reads 0.46 us at tt, 0.91 us at ss_cold
in the 50 MS/s mode and 0.38 us at ff_hot, and the Gm2 ground current settles
within 0.87 us everywhere.

Two checks of the bench itself changed with the real loads. The operating
point leaves the comparators' SR latches metastable with a crowbar current
that a running flash never draws (557 uA against 270 uA at tt), so the flash
supply is judged against its own value at the end of the ramp. The design DAC
reference currents are now 0.75 VDD over a replica of R_ref at the corner,
because the 1/R reference follows the rppd corner by design.

DAC reference mirror error
--------------------------

With the real DAC reference diodes as loads, IREF1 read 14.13 uA and IREF3
14.86 uA at tt against the 13.37 uA of the pass device (start-up bench,
schematic). The copy MPC sees 0.78 V of drain drop against the pass device's
0.30 V, and the NMOS outputs MO1 and MO3 sat 0.14 V and 0.38 V above their
diode, so DAC1 full scale was 5.7 % high at tt and 8.4 % at ff_hot. This is the
ratiometric error behind the trim that landed off centre. Lengthening every
mirror device to 8 um removed only half a percent, because the outputs keep
their drain offset. The NMOS mirror now has wide-swing cascodes (L = 0.5 um on
the diode and both outputs, biased from a quarter-size diode fed by a third
copy of the pass device). IREF1 then reads 13.65, 11.16 and 16.65 uA at tt,
ss_cold and ff_hot, 2.1 % and 2.7 % above the pass device at tt and ff_hot,
and the 1/R reference loop margin rose from 62 to 69 degrees (start-up and
stability benches, schematic). The PMOS copy's 1.8 % remains. At ff_hot the
diode-side cascode MCD runs 87 mV into triode, and at ss_cold MO1 keeps only
13 mV of headroom (stability bench headroom print).
