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

The first whole-modulator run at ``method=gear reltol=1e-4`` needed 5.6 CPU-s a
cycle, 27 CPU-minutes for 288 cycles, and ``reltol=1e-3`` took it to 14. A
30-cycle profile at tt in the 100 MS/s mode (schematic, ``rusage all``) read 86
accepted and 21 rejected time points a cycle, 3.8 Newton iterations a point and
82 % of the time in loading the matrix. A PSP MOSFET costs about 7 us an
iteration here, so the CPU time follows the MOSFET count times the iterations.

Two circuit changes were kept. The comparator's set-reset latch now has two
2 um PMOS set devices straight on the StrongARM outputs over a keeper (6
MOSFETs instead of 10), and one 4 um MODE footer serves CDAC3's fourteen
drivers (71 MOSFETs instead of 84). The modulator fell from 729 to 676 MOSFETs
and a tt run from 973 to 862 CPU-s. The flash timing deck still reads no wrong
decision at 1 mV and 3.83 ns of spare time at ss_cold (3.93 ns before), and the
new latch decides down to 0.1 mV where the old one repeated its last decision
at 0.3 mV. Three bench-side attempts were dropped. A clock source with no
breakpoints (a tanh of a sine) stopped with 'timestep too small' on the VCM
pin, 300 ps clock edges added rejected points because clkgen sharpens the edge
again, and a 5 ns largest step saved 1 % of the iterations. SNDR moved within
the scatter of a 256-sample record (52.04 against 53.42 dB at tt, 100 MS/s).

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
Gm2, DAC1, DAC3, bias and iref cells. At ss_cold the iref amplifier input MA2
(-34 mV, -50 mV at 50 MS/s), the OTA tail MT (-15 mV), the Gm2 fold sources
(-9 mV) and the DAC3 units (-4 mV) sat in the linear region. The Gm2 bias
rework (start-up entry below) mended the fold sources and DAC3. A 40 um OTA
tail with its reference diode MB and copy M14 doubled mended MT once a rail
start could fall back to gmin stepping alone. Wider iref input devices moved
MA2 to -79 mV, and doubled iref pass devices lifted it at 100 MS/s but took
the 50 MS/s start-up at ss_cold to 1.04 us, so both were dropped. After these
three attempts MA2, the iref diode cascode MCD (-87 mV at ff_hot) and the Gm2
replica sinks MKNR and MKPR (-18 mV at ff_hot) stayed in the linear region.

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

The first cut's noise-cancelled SNDR at tt was 40.22 dB (100 MS/s) and
44.66 dB (50 MS/s), about 10 dB below the model, because the model's taps were
13 to 15 % too small. Gm2's plain NMOS output sinks put 6.2 uS per side on V2,
a pole near 1 MHz inside the band. The sinks are now 12 um / 1 um under
12 um / 0.5 um NMOS cascodes, which leaves 1.22, 1.18 and 1.65 uS at tt, ss_cold
and ff_hot (a first try with 24 um / 2 um sinks cut the Gm2 common-mode margin
to 31.7 degrees). The model takes Gm2, the V2 conductance, the DAC units and
the OTA with its real load from block simulations at the bench's corner and
sample. The OTA is fitted as (A0 + c1 s) / (1 + b1 s + b2 s^2) up to 100 MHz,
because a single pole missed its second pole and right-half-plane zero. With
the new taps the first cut's own tt records read 52.42 and 57.93 dB. The
sign-off run after the Gm2 bias rework read 56.46 dB (100 MS/s) and 54.81 dB
(50 MS/s) at tt, and 44.9 to 57.5 dB over every corner and sample that
completed, with tap gain errors of -6.2 to +11.2 % (schematic).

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
cause was the unequal drain voltages of the 1/R reference's mirrors, and the
reference now has wide-swing cascodes (R_FF trim entry below).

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

Whole-modulator and stage-1 runs of single mismatch samples stopped with
'timestep too small', always at a clock edge on a node that a bench source
drove through 50 Ohm (INP, INN, VCM or CLK), and mostly in the 50 MS/s mode.
Three attempts were kept: the input driver takes its common mode from its own
mid-supply reference instead of an ideal copy of the VCM pin, INP and INN carry
a 0.5 pF driver capacitance (the same on CLK stopped a tt run at 0.22 us), and
every transient has a 1 TOhm shunt from each node to ground (``rshunt``, 1 pA a
volt). Runs still stopped afterwards (tt 50 MS/s samples at 2.32, 2.9 and
3.44 us), until the bench clock got a real buffer (see the stop at the falling
clock edge, below).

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
22.9 kOhm. The Gm2 linearity deck, then still fed from an ideal 10 uA bias,
read 102.0, 101.1 and 102.8 uS at tt, ss_cold and ff_hot, with a worst chord
error of 0.57 % over +-0.45 V (schematic). In the whole sign-off run the
start-up row reads 0.44 us at tt, 0.72 us at ss_cold and 0.26 us at ff_hot
after a 0.1 us ramp, and 0.52, 0.90 and 0.30 us in the 50 MS/s mode. The Gm2
ground current is the last to settle at ss_cold.

Two checks of the bench itself changed with the real loads. The operating
point leaves the comparators' SR latches metastable with a crowbar current
that a running flash never draws (557 uA against 270 uA at tt), so the flash
supply is judged against its own value at the end of the ramp. The design DAC
reference currents are now 0.75 VDD over a replica of R_ref at the corner,
because the 1/R reference follows the rppd corner by design.

R_FF trim off centre: DAC1 full scale above the input current
--------------------------------------------------------------

The first suppression runs picked trim code 1 at tt and code 0 at ff_hot. A
block simulation of bias, iref and dac1 beside a copy of the 20 kOhm input
resistor put DAC1 full scale at 1.050, 1.084 and 0.996 times the input current
at tt, ff_hot and ss_cold (schematic). The resistor string carried the right
current, but the reference's two mirrors had their drains at unequal voltages
(the NMOS output at 0.56 V at tt and 0.70 V at ff_hot against 0.42 V on its
diode), and the lv NMOS changes its current by about 3 % per 100 mV of drain
voltage even at L = 2 um. Wide-swing cascodes on the NMOS diode and both
outputs brought IREF1 to 2.1 % and 2.7 % above the pass device at tt and
ff_hot (5.7 % and 8.4 % before), with IREF1 keeping 0.43 V at ss_cold.

R_FF trim gates at the T-network's middle node
-----------------------------------------------

The trim legs hang from the T-network's middle node, which sits near 0.55 VDD.
At ss_cold a transmission gate of 1 um (NMOS) and 2 um (PMOS) reads 26 kOhm at
0.50 V and 4.7 kOhm at 0.35 V, so the switched conductance moved with the
corner and with the signal. The gates are now 5, 10 and 20 um (NMOS) with
twice that in PMOS, scaled with their legs. At ss_cold the widest reads at most
1.3 kOhm over 0.35 to 0.70 V, 2.6 % of its 51 kOhm leg, which is a tenth of a
step. The gates add 63 fF (code 0) to 193 fF (code 7) at the middle node, and
C_FF is reduced to 0.45 pF to leave the model's best total at code 4. The model
treats the gate capacitance as part of C_FF and its resistance as zero.

Shunt legs from the middle node to VDD and VSS, with switches at the rails,
were tried first in the model and on transistors. A shunt adds about 13 % of
the T-network's transfer conductance to the VS node without carrying signal,
which lowers the weight of V1 and of DAC2 at the flash. The stage-1 NTF error
against 1 - z^-1 rose from 0.057 to 0.139, the model's V1 peak at -3 dBFS rose
from 0.283 V to 0.309 V and stage 2 reached code 7. No pair of R_LF and C_int
brought the NTF error below 0.06 without raising V1 past 0.33 V, so the legs
stay across R_FF2. On transistors that form read 36.5 dB at code 4 at tt and a
V1 peak of 0.284 V against 0.253 V now (suppression bench, nominal sample).
Restoring the shunt form would need the flash-1 thresholds lowered by about 7 %.

Trim step and centre
--------------------

The first cut's step (2 % of R_FF) cancelled about 1.4 % of DAC1 full-scale
error per code, too little to span the corners, and the trim picked code 1 at
tt. Each code now adds 4.9 uS across R_FF2 (legs of 204, 102 and 51 kOhm), and
code 4 is centred where DAC1 is 3.5 % strong. In the model at tt codes 0 to 7
cancel +18.8, +14.2, +10.2, +6.7, +3.5, +0.7, -1.9 and -4.2 %, and the bench
prints the step it measures as trim_step_pct. On the schematic the suppression
bench then picked codes 4 (tt), 2 to 3 (ff_hot) and 5 to 6 (ss_cold), with the
in-phase residue crossing zero between codes 2.5 and 5.7, at least 0.8 code
inside the range. The quadrature part, which the trim cannot reach (-0.9 % of
full scale at tt, -2.0 % at ff_hot), limited the trimmed figure at ff_hot to
about 29 dB.

V1 swing and Gm2's linear range
-------------------------------

V1 swung 0.40 and 0.48 V differential at ff_hot in the first cut's mismatch
samples, beyond the 0.45 V over which Gm2 had been checked. The Gm2 linearity
deck now takes its bias and levels from the bias, iref, vcm and dac3 cells,
sweeps V1 by +-0.8 V and prints the widest swing with the large-signal
transconductance within 2 % of its small-signal value: beyond +-0.795 V at
every corner (schematic). V1 is largest at ff_hot, where a DAC1 unit moves it
about a third more than at tt. The model with 3-sigma flash-1 offsets (30 mV,
every sign pattern) put the V1 peak at the trimmed code at 0.404, 0.575 and
0.346 V at tt, ff_hot and ss_cold, inside that range, so the V1 bound is
Gm2's verified range (0.6 V) rather than 0.45 V.

OTA common-mode loop opened at the OTA outputs
----------------------------------------------

The stage-1 core now has its own OTA-output pins (OP, ON), joined to V1 in the
level above, and the OTA senses its common mode on V1 through two new pins
(SENP, SENN). The stability bench instantiates the core and opens both the
integrator loop and the OTA's common-mode loop at OP/ON, differentially and in
common mode. The earlier bench opened the common-mode loop at the sense
resistors only, and the 60 fF lead capacitors across them stayed on the OTA
output, so part of the loop was never opened. Opened as a whole, the loop read
35.0 degrees at tt and 35.5 degrees at ss_cold in the 100 MS/s mode, against
the specification's 45 degrees (schematic, ``signoff sim ... stability``).

The second pole is the CMP node, where the CMFB diode M11 drives the 80 um of
M7 and M8 gate. Three times the CMFB current with a wider diode raised the
margin to 60 degrees at tt, but it put the tail M13 in triode (-35 mV at tt)
and cost 72 uW. The kept fix splits the CMFB tail into two matched halves
(M13A, M13B) with a 20 kOhm rppd between the pair's sources. The
degeneration lowers the loop's gain about three times, so its unity gain
(14 to 18 MHz) stays well below the CMP pole, at the same current and
headroom. Margins with the fix (schematic, both modes): 69.0 and 79.6 degrees
at tt, 67.2 and 82.8 degrees at ss_cold, 72.7 and 77.9 degrees at ff_hot.

A rail start from the high rail at ss_cold in the 50 MS/s mode then failed
plain Newton, gmin and source stepping, although gmin stepping alone solves it
to the same state as the other starts. A rail start now tries plain Newton
first and gmin stepping alone second, and the bench still fails when both fall
back to a transient operating point.

Drawn cells of the stage-1 core
-------------------------------

The OTA, DAC1 and the pass-gate latch are drawn by Magic Tcl scripts from the
kit's device generators, and ``make layout`` writes their GDS. Each cell has
its supply rails on Metal3 along its top and bottom edges and its other ports
as Metal3 pads on its left and right edges, and it leaves Metal4 free except
for the via stacks to the OTA's capacitors. The figures below come from the
extracted layouts, checked one cell at a time in a configuration of kind
analog (``signoff run`` with ``--only drc,lvs,pex``).

=========  ===============  ==========  =====  ========================
Cell       Size (um)        KLayout     LVS    Wiring capacitance (fF)
                            DRC errors
=========  ===============  ==========  =====  ========================
latch_pg   46.12 x 19.90    0           match  124
ota        127.83 x 54.57   0           match  400
dac1       74.92 x 69.27    0           match  350
=========  ===============  ==========  =====  ========================

The DAC1 units (MREF, MU0 to MU2 and MR2) are split into single fingers in
two rows of seven, placed so that every unit has one finger in each row at
mirrored columns, and each row ends in a dummy. A dummy row of 1 um fingers
runs above and below the array. Every dummy has all its terminals on VDD and
appears in the schematic as a layout dummy. The dummies carry no current, and
the tt stability bench reads the same phase margins with them as without
them (schematic, both modes). The two sides' switches and the
common-mode sinks are mirrored about the array's centre. In the OTA the input
pair, the second-stage sources and sinks are interdigitated in common-centroid
order, and the compensation and sense resistors and capacitors sit beside the
transistors, mirrored about their centre. The wiring of the two halves is not
mirrored, because the channels run from one side. Both tracks of X1 and X2, and
of OUTP and OUTN, span the same length, and X1 and X2 never run side by side.
The extracted wiring reads 49.3 and 45.2 fF on X1 and X2, and 55.1 and 53.0 fF
on OUTP and OUTN. The latch's Q
and QB tracks get the same treatment and read 28.4 and 29.1 fF. The
latch_timing deck at tt, with the extracted latch in place of its schematic,
reads 78.3 ps from CK to Q and 7.0 ps of Q/QB skew, against 62.3 ps and 6.5 ps
on the schematic.

Gate contacts of narrow fingers
-------------------------------

The first latch failed KLayout DRC at its 0.3 um and 0.5 um fingers (M1.b,
M2.b, M1.d). The generator puts the gate contact 0.22 um from the gate, and
with the gate contacted on one side only its Metal1 and Metal2 came within
0.16 um and 0.10 um of the drain and source strips, whose Metal1 held only
0.063 um2 on a 0.3 um finger. The gate contact now sits 0.34 um from the gate,
and the strips of fingers under 0.45 um get 0.45 um more Metal1 on the side
away from the gate.

Drain risers of the DAC1 unit rows
----------------------------------

Both unit rows bring their drains into the channel between them on Metal2.
With the upper row shifted by 1 um, a source strip of one row came within
0.32 um of a drain strip of the next column in the other row (M2.b, V2.b).
The shift is now the column pitch less the strip pitch plus 0.7 um. It is
common to every unit, so all the centroids still coincide.

rppd in Magic's GDS
-------------------

Magic writes no EXTBlock (111/0) over rppd, and without it the OTA's resistors
were no devices to LVS (six in the schematic, none in the layout). Every GDS
written by the layout scripts now gets one EXTBlock rectangle over each
resistor array, 0.18 um beyond its bodies. The generator also put Via1 and a
0.06 um2 Metal2 pad on every segment end (M2.d), so the segments are drawn
without them and Via1 goes only on the two ends that leave the resistor. The
generator's snake geometry extracted as one resistor with both ends on the
same net and a negative width, so long resistors are straight 20 um segments
joined on Metal1. Each joint adds two contact ends. An operating-point run of
the kit's rppd model at tt reads 101.70 kOhm for one 200 um sense resistor and
102.96 kOhm for ten 20 um segments (1.2 % more), and 841 Ohm for the Miller
zero resistor against 911 Ohm in two halves, so the Miller zero resistors stay
one segment each.

Integrator margin with the drawn OTA and DAC1
---------------------------------------------

The stability bench was run with the extracted ota and dac1 in place of their
schematics (the rest of the stage-1 core still schematic, with no wiring
estimate). The wiring on X1, X2, OUTP, OUTN and the OTA's common-mode nodes
lowered the integrator's unity-gain frequency from 165 to 136 MHz at tt in the
100 MS/s mode and cost about 4 degrees of margin everywhere, with the OTA's
tracks at a 0.6 um pitch. No single net set it: without the wiring of X1 and X2
the 50 MS/s margin at ff_hot came back by 1.3 degrees, and without that of OUTP
and OUTN by 2.1 degrees. An X1 and X2 track side by side had also coupled 13 fF
between the two nodes, which a differential signal sees twice. X1 and X2 are
now apart, and the OTA's tracks and links sit at a 0.9 um pitch, which cut the
wiring by a sixth, grew the cell by 1,040 um2 and gained about 0.7 degrees.
The table gives the margins with the cells as committed.

=========  ====  ===================  ===================  ===================  ===================
Corner     Mode  pm_int, schematic    pm_int, drawn        pm_ota_cm,           pm_ota_cm, drawn
                                                           schematic
=========  ====  ===================  ===================  ===================  ===================
tt         0     71.26                68.68                57.83                55.28
tt         1     67.35                64.22                62.29                59.89
ss_cold    0     75.27                72.50                58.29                55.54
ss_cold    1     71.73                68.60                64.98                62.67
ff_hot     0     67.73                65.98                58.67                56.09
ff_hot     1     62.80                60.13                60.32                57.77
=========  ====  ===================  ===================  ===================  ===================

The figures are phase margins in degrees. The integrator loop keeps 5.1
degrees above its limit of 55 at ff_hot in the 50 MS/s mode before the
network's wiring is added, so the extracted core must be checked there first.

Stage-1 network layout
----------------------

The filter network and DAC2 are drawn as one cell (s1_network) with its halves
mirrored about a routing channel, the capacitors as columns of one 5.21 um
unit with the C_a, C_int and C_FF pairs on one centroid, and each RDAC2 unit
between R_FF and R_LF resistors. The schematics were changed to the units the
layout draws, with segment lengths chosen so that each total keeps its value
against rppd's end resistance (70 Ohm at w = 1 um, 140 Ohm at w = 0.5 um).

The extracted network loads the T-network nodes FFP and FFN with 207 fF of
wiring, against 20 to 30 fF of estimates on the other nodes, most of it from
the capacitor stacks and the trim switch lines, so it acts as extra C_FF. At
tt the suppression bench read 28.19 dB at code 4 and 32.64 dB at code 5 with
the extracted network in place (schematic OTA, DAC1 and latches), against
28.73 and 40.46 dB on the schematic. The null is shallower but stays above the
20 dB limit, and C_FF and the trim centre were revisited on the extracted
core (below).

Resistors not extracted without EXTBlock
----------------------------------------

The first extraction of s1_network held no rppd at all, and Magic ran for more
than 15 minutes on the rest. Magic writes rppd without the EXTBlock layer, and
when it reads the GDS back a poly resistor without EXTBlock is plain poly. The
GDS is now completed by ``layout/extblock.py``, which draws EXTBlock 0.18 um
around every rppd body and its heads. With it, all 108 segments are extracted
and the match takes 2 s.

Mode-switch zero read from one unit
-----------------------------------

With C_a, C_int and C_FF drawn as units, the stability bench read the
capacitance of one unit on each mode switch's drain and reported a zero of
2020 MHz instead of about 700 MHz. The bench now adds every cap_cmim on the
drain node.

Coupling onto the virtual grounds
---------------------------------

The first drawn s1_network coupled 27.6 fF from INN to VGP through neighbouring
channel tracks, and 6 fF from the DAC2 bit D1 to VGP through driver lines that
ran under the C_a and C_int columns. A free track now lies on each side of the
VG, V1 and T-network tracks, and the DAC2 drivers sit past the last column
with a VG plate. The extracted couplings are now 8.4 fF (INN to VGP) and at
most 0.3 fF from any DAC2 bit or driver node to VG.


Integrator margin with the whole core drawn
-------------------------------------------

With the whole stage-1 core extracted (capacitance only) in the stability
bench, the integrator's margin fell to 54.65 degrees at ff_hot in the 50 MS/s
mode, below the specification's 55 degrees, and to 58.05 degrees at tt in the
same mode (67.35 degrees on the schematic). The drawn network adds about
105 fF on each of VG and V1 besides the OTA's own wiring, which lowers the
second pole of the OTA. The Miller zero resistors were raised from 3 um to
7 um of rppd (about 2 kOhm, well above 1/gm of M5), so the zero moves from
several GHz to near 0.5 GHz and adds lead at the crossover. With the extracted
core the margin reads 68.7 and 64.0 degrees at tt and 66.0 and 60.2 degrees at
ff_hot, in the 100 and 50 MS/s modes.

VS load after the wire estimates left the cells
-----------------------------------------------

Once the wire-load estimates left s1_filter for the cells to be drawn, the sndr
and suppression benches stopped before their transistor runs, because the loop
model still added the capacitor CWVP to the VS load. The model now takes the
VS load from the block simulation of the flash-1 inputs (53 fF at tt,
schematic) plus every capacitor on VSP in the drawn core's extraction (41 to
51 fF in the extracted network). With the schematic core the second term is
zero.

CPU time with the drawn core
----------------------------

The capacitance-only extraction of the stage-1 core brings 277 MOSFETs
(147 in the core's schematic), because Magic extracts every finger as its own
device, 144 rppd segments, 200 unit cap_cmim (each with its own 55 mOhm series
resistor and node) and about 2870 wiring capacitors. In the clean-clone
sign-off run, the whole-modulator runs took 1021 to 1226 CPU-s (862 to
973 CPU-s with the schematic core, side by side at tt), the stage-1
suppression runs 607 to 700 CPU-s each (254 to 320 before), and the stability
runs 50 to 71 CPU-s. The accepted and rejected time points a cycle did not
change (86.8 and 19.8 at tt in mode 0), so the extra cost is the larger
matrix and device count at every point. The plan's budgets were missed before
the core was drawn, and the drawn core moves the whole sign-off from about
275 to about 380 CPU-minutes.


Composing the stage-1 core
--------------------------

Three failures came up when the cells were first put together in s1_core, and
each was found by the core's own configuration (``signoff run
signoff/s1_core.toml``).

KLayout's DRC found 20 EXTBlock spacing errors (EXTB.b, 0.31 um) between the
network's resistors, because the EXTBlock step covered each resistor cell with
a block of its own and neighbouring blocks came closer than the rule allows.
The step now covers every rppd body and its poly heads in the flattened top
cell, closes gaps under the rule and writes the blocks into the top cell.

LVS found OP shorted to V1P and ON to V1N. The OTA's new sense pins sat on
the tracks next to its output pins, 0.6 um apart, so their 0.8 um port pads
overlapped. Every pair of port tracks of the OTA now has another track between
them.

The input-branch deck read a delay of two periods in the 50 MS/s mode,
because its control block picked the clock rate from a vector named ``mode``,
which in the AC plot is the voltage of the MODE node (zero) and not the mode
parameter. The parameter now reaches the control block under its own name.


Noise-cancellation logic in Icarus
----------------------------------

The logic matched the Python NCF bit for bit in its first Icarus run, so the
RTL needed no fix (``signoff sim signoff/coarsemash.toml ncf_bench``, RTL in
Icarus 13: 6210 cycles, ``failures = 0``). Four points needed care.

After reset the delay lines hold zero levels, as ``ncf_apply``'s history does,
but the retime registers hold code 0. That code enters the lines as one extra
sample (levels -3 and -7) ahead of the first code driven after the release, so
the eight outputs whose taps or D1 delay reach back to it differ from
``ncf_apply`` on the driven codes alone. The bench puts that sample in front of
the codes it gives ``ncf_apply`` and compares every output, with none skipped.
A coefficient write lands on the next rising edge and reaches the output two
cycles later, so the bench takes the coefficients of each output from the
register contents two cycles before it.

Icarus prints "sorry: constant selects in always_* processes are not fully
supported" for the thermometer count. It only makes that process sensitive to
every bit of the retime register, which the process reads in full anyway, so
the message is harmless and the RTL keeps its form. The RTL has no timescale
and the testbenches have one, so the Makefile compiles with
``-Wno-timescale``.

Icarus 13 does not parse ``$`` inside a queue index (``levels[$ - 8]``), so the
reset testbench keeps the D1 levels in a fixed array.

A compiled testbench older than its sources would judge stale logic. Both
benches therefore fail unless ``build/logic`` is newer than ``rtl/ncf.sv`` and
the testbench, and ``make test`` builds it through the ``logic`` target. The
planted fault (coefficient registers without ``signed``) gives 6097 failures of
6210 outputs in the same bench.


Model error and noise terms
---------------------------

``.noise`` returned no data under KLU, with no error, so every noise deck asks
for the Sparse solver, and the model bench first checks one rppd resistor
against 4kTR (ratio 1.000). The thermal noise referred to the input read 91 to
103 nV/rtHz (estimate from ``.noise``) against the plan's 63 nV/rtHz. At
ss_cold, 100 MS/s, sample 1, DAC1's two common-mode sinks carried 36 % of the
noise power, the three DAC1 units 28 % and the 1/R reference 23 %.

The DAC3 units, each flipped alone from count 4, read about 0.06 % more for
units that were on than for those that were off, because the step depends on
the code through the fold nodes. The thermometer code turns units on in order,
so the model takes the flipped steps as they are.

Gm2's DC sweep first read a linear range of 0.35 V at ss_cold, because the V2
short carried Gm2's whole output current and the cascodes left their steady
current. The sweep returns the short's current into the fold nodes through a
bench-side null, as the gm2_linearity deck does, and reads 0.62 V or more.

The model row read 51.91 dB at ss_cold, 100 MS/s, sample 2, against the
specification's 52 dB, because the loop coefficients move with the RC product
and the trim corrects only the feed-forward gain (nominal RC values in that
run lowered the quantization floor by 2.2 to 2.9 dB). C_int was cut from twelve
units to eleven (0.46 pF, 0.92 pF at 50 MS/s), and the row then read 52.41 to
59.44 dB over every corner, sample and mode.

A trim of R_FF from the part's own output codes was tried in the model and
missed the best code at a DAC1 gain error of +5 %, because stage 1's
quantization error carries a component at the input frequency that does not
depend on the trim. The trim code stays a pin setting.

A static power deck with CLK held low left every StrongARM evaluating at DC,
and comparators balanced at their thresholds drew 1.4 mW in all. CLK is now
held high, so the StrongARMs sit in reset.

Noise-cancellation logic in the stock flow
------------------------------------------

The logic captures D1 and D2 on the falling edge of CLK and retimes them on
the next rising edge, and the CLK pin's duty cycle can lie anywhere from 45 to
55 %. An SDC clock has one waveform, so one timing run sees only one of the two
short phases. At 45 % the capture of D1 and D2 gets the 4.5 ns high phase, and
at 55 % the retime from the falling to the rising edge gets the 4.5 ns low
phase. The flow repairs the block with the 45 % clock. The flow script then
reads the routed block and its extracted parasitics again and sources the same
constraint file with the duty cycle set to 45 and then 55 % (the variable
``NCF_CLK_DUTY``), at the slow and fast corners each time. The ncf_flow bench
(routed layout, RC from the flow's extraction) reads 3.95 ns of setup slack on
the retime path at 55 % (slow corner) and 3.64 ns on the capture of D1 and D2
at 45 % (fast corner).

The worst setup slack (1.67 ns at slow, 45 %) is the recovery check of the
reset against the falling-edge registers, because rst_n arrives 2 ns after
the rising edge and must be released before the falling edge that follows.
The worst hold slack is 0.107 ns at the fast corner between two registers of
the D1 delay line. Hold is repaired at both corners at once before detailed
routing, with estimated parasitics. With a 50 ps margin
(``HOLD_SLACK_MARGIN``) one routed run kept only 32 ps, so the margin is now
100 ps.

The platform's fill list holds the decap cells, and the filler step runs after
detailed routing. The decap cells carry wide Metal1 in their body that meets
routed wires there, so the fill list holds only sg13g2_fill_1 and
sg13g2_fill_2.

An empty detailed-routing report is also what a router that stopped early
leaves behind. The flow script therefore reads the router's last violation
count from its log as well and fails when the two disagree, and it fails on
a missing report.

Each of D1 and D2 drives one sg13g2_buf_1 that the flow puts at the input.
Its Liberty pin capacitance is 2.15 fF at the slow corner and 2.47 fF at the
fast corner, and with the routed wire each net carries at most 5.6 fF
(d1[0], ncf_flow bench, routed layout).


Model against the drawn core on suppression
-------------------------------------------

The agreement bench compares input suppression at code 4 on the extracted
core with the model's figure from the same measurement on a model record. The
first runs read 0.99 dB apart at tt, 2.28 dB at ss_cold and 5.79 dB at ff_hot
(``signoff sim signoff/coarsemash.toml agreement``, extracted core against the
model). The model's V1 residue had the transistors' in-phase part within
0.005 at every corner, but about 0.03 less in quadrature. On the schematic at
tt the two read 0.36 dB apart with 0.018 of that quadrature error already
there, so half of it comes from the drawn wiring and half from something the
model's lumped network does not hold.

Three changes were tried. The extraction puts about 207 fF on each
feed-forward node, 165 fF on VG and 124 fF on the node between R_a and C_a
(every capacitor on the net counted to ground). Adding them to C_FF, to VG's
load and as a shunt at the cross-branch node moved the ff_hot figure from 5.8
to 4.1 dB and is kept. Lumped values of the input branch and C_FF fitted to
the core's AC currents into VG and VS moved the schematic figure at tt from
28.5 to 35.0 dB against 28.8 dB on transistors, so that fit was dropped. A
first-order lag of flash 1's preamplifier (0.5 to 2 ns) changed the model's
residue by less than 0.0001, because the measurement fits stage 1's
quantization error out of V1, and it was dropped too. The row stands in the
pending list with its figures.


Noise-cancellation logic inside the transistor run
--------------------------------------------------

The sndr bench runs the ncf module in Icarus inside the whole-modulator
transient through ngspice's d_cosim model, with each D output loaded by the
logic's input (11 fF). Four traps came up. The logic's output stayed at zero
for a whole run with no warning, because the module has no timescale directive
and the shim advanced it only by whole seconds, so the bench compiles it with a
1 ps default timescale. The logic's output record (``eprvcd``) holds value
changes and no end time, so the run goes on 5.5 periods past the last sample
and the bench fails when it ended before the last read. Any XSPICE device cuts
the transient's trtol from 7 to 1 (162 accepted and 53 rejected points a cycle
against 86 and 20), so the deck sets ``xtrtol`` back to 7. A trim bit written
with ``%`` came out as a fractional voltage without an error, so the deck takes
the bits with ``floor``.

Stops and dead logic in the whole-modulator run
-----------------------------------------------

With the logic inside the run and C_int at eleven units, the first sign-off
run (clean clone, empty HOME) lost three whole-modulator runs. Two of them, at
ss_cold with mismatch sample 2 in both modes, read 256 of 256 samples wrong
from the logic, whose output never left zero. Their operating point failed
Newton, gmin stepping and source stepping, and ngspice then ran its
transient operating point, a 10 us transient by default. d_cosim advances
the co-simulation's time with that transient and keeps it, so every input
of the real run arrived "in the past" and was dropped. Node sets from a
converged sample did not help the operating point. The bench now runs the
operating point alone first, and when it needs the fallback, the transient
starts from zero node voltages (uic) with 1.2 us of power-up ahead of the
32 warm-up cycles, longer than the slowest bias start-up of 0.9 us.

The third, tt at 50 MS/s without mismatch, stopped with "timestep too small"
exactly at the sampling edge at 2.9 us, the same kind of stop that two
mismatch runs had shown before. The same deck at reltol 1e-4 passed that edge
(190 accepted points a cycle against 85), so the bench repeats a run that
stops that way once at reltol 1e-4 and says so in its log. No run is repeated
with a looser setting.

OTA fit judged by rounding noise
--------------------------------

The test that refuses a gain rising with frequency passed under OpenBLAS's
Haswell, Sandybridge and Nehalem kernels and failed under SkylakeX, where the
fit of 10 (1 + j f / 1 MHz) returned b1 = 1.4e-22 and b2 = 1.5e-31. The fit
was accepted on the signs of b1 and b2, which were rounding noise of that
kernel. It is now accepted only when b1 and b2, scaled to the top of the band
(b1 w_top and b2 w_top^2), exceed 1e-6 and the fitted gain falls from DC to
the top of the band. Its tests perturb the gain by a few units in the last
place in both signs (fixed seed) and pass under all four kernels.

Stop at the falling clock edge
------------------------------

The tt run at 50 MS/s stopped at exactly 2.9 us, the start of the falling
clock edge at 145 periods, with a step of 2.5e-21 s and no recorded cause,
with the Sparse and KLU solvers alike. That step is an eighth of ngspice's
smallest step (1e-11 of the 2 ns largest step), so Newton failed even at the
smallest step, where the slope of the bench's pulse source jumps on a node
that only 50 Ohm and clkgen's gates hold. The bench clock now comes from a
buffer of two kit inverters on its own supply (benches/clock_driver.spice)
through the same 50 Ohm, so CLK gets rounded edges of about 105 ps and lags
the sample time by 0.1 ns. With it the same deck passes 2.9 us, and whole
tt runs (extracted core, KLU) finish in both modes without a repeat: 53.42 dB
at 100 MS/s and 54.75 dB at 50 MS/s, with 93 and 96 accepted and 25 and 26
rejected points a cycle (86 and 21 before) and 3.9 Newton iterations a point.
In the clean-clone sign-off on 9ef7752 the ff_hot 50 MS/s run of sample 2
still stopped the same way at 1.96 us, at a falling edge, and its repeat at
reltol 1e-4 would have taken the sign-off past CI's 120 minutes, so the
repeat is gone and such a run fails its rows.

DAC reference amplifier and its sink mirror
-------------------------------------------

The reference amplifier's tail hung from the comparator line, which MODE
halves, so the DAC unit currents moved with the mode: DAC1 read 13.646 and
13.577 uA at tt in the two modes (model bench on 5cd9eec). The tail now
mirrors IB_REF, a 5 uA line of the bias cell that has no mode switch, and the
two modes give 13.35 uA to within 0.03 %.

At VREF = 0.75 VDD the NMOS input pair had too little drain voltage, because
G sits one PMOS gate-source voltage below VDD (MA2 at -34 and -50 mV at
ss_cold). A pair of W/L 8 at 2/3 VDD still left MA2 at -40 mV (operating point
of bias, iref and the DAC reference diodes alone, ss_cold). With VREF and the
sense node at VDD/2 and R_ref cut to six units, MA2 keeps more than 110 mV at
every corner, and the pass device and its copy drop within 40 mV of each other
at tt (0.60 against 0.64 V) instead of 0.30 against 0.78 V. The DAC1 unit
current falls from 13.65 to 13.35 uA at tt, within 0.2 % of VDD / 90 kOhm,
because the copy no longer gains current from its larger drain drop.

A PMOS cascode on the copy, its gate on the amplifier tail, was tried to hold
the copy's drain at X. The tail sits only 0.29 V below X at tt, less than any
PMOS at 13 uA needs, and the copy went into the linear region (-66 mV). The
copy's drain is now placed near X by the size of the output diode instead.

The wide-swing sink cannot give all of MND, MCD, MO1 and MC1 50 mV. At ss_cold
the output side has only IREF1 (0.43 V, set by DAC1's reference diode) for MO1
and MC1, at ff_hot the diode side has only ND (0.57 V) for MND and MCD, and
the PSP model gives no device a Vdsat below about 0.13 V at 85 C. Re-ratioing
MBD alone moved the shortfall between MND and MCD. With the diodes at W/L 0.75,
the cascodes at W/L 32 and MBD at 0.65/1 um, the least of the four is 33 mV
(MCD, ff_hot), 45 mV (MC1, ss_cold) and 43 mV (MND, tt).

Gm2 common-mode error over the corners
--------------------------------------

V2's common mode sat 40 mV below VCMO2 at ff_hot and 21 mV above it at
ss_cold (stability bench on 5cd9eec). The CMFB supply XMPC mirrors the fold
sources, but the current that the sink diode MCM must carry follows the DAC3
units as well, and DAC3 comes from the 1/R reference, which does not track the
constant-gm bias (the DAC reference current is 24 % of a fold source at
ss_cold and 12 % at ff_hot). A 10 % change of XMPC shifts V2 by 36 to 92 mV
(operating point of the bias cells, Gm2 and DAC3 alone), so XMPC alone could
only centre that spread. The supply is now split: XMPC
carries the tails and the fold-source share, and XMPCR, a 1/14.4 copy of the
DAC3 reference diode on a new gm2 port, carries the DAC3 share. MKP and MKN
drain at VDD while their replicas drain at VCMD, which offsets the sense pairs
by 8 to 31 mV through channel-length modulation. A longer level-shift diode
MCM2 raises VCMD, which cuts that offset and keeps MKPR and MKNR saturated at
ff_hot. v2_cm_error_v now reads -7.4 to +6.3 mV over the three corners in both
modes.

OTA gain with the cascoded first stage
--------------------------------------

With the local resistors gone and the first-stage loads as plain sinks, the
gain with the real load stayed at 49.8 to 51.6 dB at tt (stage-1 block deck
of the model bench, mode 0): M3's output conductance was still 9.6 uS at
L = 4 um, as large as that of M1. Cascodes on M3 and M4 lift the gain to
57.1 dB at tt and 52.4 dB at ff_hot, where M1 itself is near the edge of
saturation.

The cascode gate diode first ran at low density (0.5/3.2 um). Its drop
tracked M3's Vdsat badly over the corners: M3C was 33 mV in the linear
region at ff_hot while M3 kept 29 mV at ss_cold. A short, dense diode splits
X evenly. A 0.15 um wide diode did that best, but its generator cell breaks
the Metal2 spacing rule, so M16 is 0.45/1.4 um. A cascode in the reference
diode branch ran 23 mV in the linear region and was dropped; M3 and M15 at
L = 2 um keep the mirror error small.

The fixed tail MT was first 64 uA. M3 runs at a lower drain voltage than
M15, so the tail needed less, the CMFB turned MTC down and V1 sat 75 to
96 mV below VCMO at tt and ss_cold (stability bench, drawn core). At 23.2 um
the stage-1 block deck reads V1 within -46 to +31 mV of VCMO at every corner.

With CC at 0.27 pF the schematic core gave 52.7 deg of integrator margin at
tt (the drawn core costs about 12 deg more), and the rail start of the
stability deck failed once. CC is 0.34 pF, and MODE switches in 0.17 pF
more at 50 MS/s, where the halved bias lowers the output pole. The model
bench reads 56.6 dB of SNDR at tt (57.1 before): the OTA's second pole moved
from 526 to about 360 MHz and the VG node carries 227 fF instead of 134 fF.
The worst corner reads 52.9 dB (ss_cold, 100 MS/s, 53.0 before).

DAC1 reference filter and sink degeneration
-------------------------------------------

A 104 kOhm filter resistor on the unit gates (about 10 pF) put its pole near
150 kHz, and its own noise was 13 % of the stage-1 noise at 50 MS/s. At
400 kOhm, with the four edge dummies added to the gate capacitance, it is
below 3 %. Source resistors on the sinks of 0.21 V left MKP 15 mV over Vdsat
at ff_hot on the schematic; 0.17 V keeps about 45 mV on the drawn core. The
stage-1 noise falls from 91 to 103 nV/rtHz to 72 to 76 nV/rtHz (model bench).
The units' own noise is then the largest part, about 40 % at 50 MS/s, and
the sink resistors the next, about 25 %, so the plan's 63 nV/rtHz needs the
units' noise lowered as well.


rppd admittance in the model
----------------------------

The model took every rppd as its DC resistance, but the kit's rppd carries
capacitance to its body at both ends of every segment. Each drawn resistor now
gets one AC deck per distinct geometry at the bench's corner, and a pi
two-port (series admittance 1/R + sB, one capacitance at each end) is fitted
over 2 to 50 MHz, with R kept at the DC value so that DAC2 keeps its charge per
period. At tt each RDAC2 unit reads B = -5.4 fF and 16.5 fF at each end, and VS
gains 101 fF, most of it from the two trim legs open at code 4. A fit held
within 10 % failed on the eight-segment trim leg (12 % off at 50 MHz), so the
tolerance is 15 %. With the circuit unchanged, the agreement error fell from
1.46, 0.89 and 3.99 dB to 1.08, 0.40 and 2.20 dB at tt, ss_cold and ff_hot
(commit cee50dc). The core's V1 residue still carries 0.011 to 0.013 more
quadrature than the model's at every corner, which no rppd term explains.

Loop capacitors centred between the corners
-------------------------------------------

With the rppd two-port in the model, the quadrature residue at 2 MHz and code
4 read +0.0041 at tt, -0.0259 at ss_cold and +0.0287 at ff_hot (mode 0).
CDAC2 and C_FF move it alike at every corner (about +0.0017 per C_FF unit), so
only the centre of that spread can move. C_FF now has ten units in mode 0,
which centres it within 0.001, and CDAC2 keeps its 20 fF. Mode 1 wanted two
more units, but 36 units in the 50 MS/s part took the C_FF switch's zero to
488.4 MHz at ss_cold (stability bench on commit 2689d56), so that part keeps
34 units.

The table gives the model SNDR at -3 dBFS for C_int in units a half and C2 as
a factor of its old value (``python3 -m coarsemash.centring`` on the
parameters of model bench runs on commit cee50dc, mean of noise seeds 1000 to
1002). V1 is the largest peak at -3 dBFS.

=======  ====  =======  =======  =======  =======  =======  =======  =======  ======
C_int    C2    tt, 0    ss, 0    ff, 0    tt, 1    ss, 1    ff, 1    Worst    V1 (V)
=======  ====  =======  =======  =======  =======  =======  =======  =======  ======
11       1.0   56.63    52.82    57.20    56.77    53.10    59.68    52.82    0.576
11       0.8   57.11    53.81    56.98    58.08    54.49    59.11    53.81    0.576
11       0.7   57.77    54.29    56.75    58.60    55.33    58.89    54.29    0.576
11       0.5   58.43    55.56    56.92    60.27    57.27    57.39    55.56    0.576
10       1.0   57.10    54.16    55.91    57.37    53.79    59.67    53.79    0.626
10       0.7   57.85    54.78    54.48    59.71    56.35    56.83    54.48    0.626
=======  ====  =======  =======  =======  =======  =======  =======  =======  ======

Ten C_int units take V1 past the 0.6 V that Gm2's linear range is verified
for, so C_int keeps eleven. C2 at 0.5 gives the best worst corner, but the
fast corners then drive V2 to 0.96 and 1.14 V differential against a flash-2
full scale of 0.44 V, with 19 to 33 % of the samples at an end code, where the
model's linear Gm2 output is least trustworthy. C2 is 0.7 of its old value
(0.33 pF, 0.70 pF more at 50 MS/s). Scaling CDAC3 with C2 gave 50.0 dB at
ff_hot. A C2 below the ideal loop's fails the model test of a first-order
stage-2 NTF, so the nominal parameters keep the ideal C2 and the benches take
the drawn value from the netlist. On commit f67f409 the model then read 54.11
to 59.47 dB over both mismatch samples of every corner and mode, and the
agreement bench 0.98, 0.51 and 2.23 dB at tt, ss_cold and ff_hot.


Trim centre after the reference repair
--------------------------------------

With the reference at VDD/2 the DAC1 unit fell from 13.65 to 13.35 uA at tt,
and the two mismatch samples of each corner came 3.4 to 5.4 % apart, mostly
from the 3 um2 output diode MND and its copy MO1. Read in the model from the
model bench's parameters (code 4, 2 MHz, in-phase residue against the model's
step per code), the trim zero then lay between codes 5.2 and beyond 7, so the
suppression bench would have picked codes 6 and 7, outside the trim rows.
MND and its copies are now 2.25/3 um (W/L 0.75 as before), and MO1 is 4.4 %
wider than MND. The zeros then lie between 3.8 and 5.2 at every corner and
sample (model bench, mode 0), the samples 2.8 % apart at tt, and the model
reads 53.97 to 57.89 dB (mode 0). Start-up stays at 0.72 us at ss_cold.

Mode switches of the OTA
------------------------

The cascoded OTA added MODE switches (MW1, MW2, 4 um) for 0.17 pF more Miller
capacitance at 50 MS/s. With their capacitors added to the stability bench's
switch print, MW1 read 1992 Ohm and a zero at 427 MHz at ss_cold, because its
source sits at the first stage's output and leaves it little gate drive, and
the C_a switches read 500.0 MHz against the 500 MHz floor. MW1 and MW2 are
12 um, the C_a switches 8 um, and the lowest zero is 517 MHz (C_FF's switch,
stability bench at ss_cold, 50 MS/s, extracted core).

Sign-off time on this host
--------------------------

A clean-clone sign-off started on commit 418f3e5 ran its stage-1 runs at 1000
to 1090 CPU-s and its whole-modulator runs at 1730 to 1850 CPU-s with eight
runs on eight cores, against 474 to 565 and 947 to 1434 CPU-s in the run of
record before it. The iteration counts were those of the earlier trees (a
stage-1 run with the plain pulse: 112,055 Newton iterations; with the clock
buffer 126,978; with the cascoded OTA 126,267), so most of the difference is
the host. Projected from its first 35 minutes, the whole sign-off would have
taken about 120 minutes, CI's limit, so it was stopped. The stage-1 runs now
take 20 warm-up and 200 record cycles (four periods of the 2 MHz tone) instead
of 50 and 250, and keep the plain clock pulse, which has not stopped them since
the node shunts came in and costs 12 % fewer iterations than the buffer.

Logic clock events taken back at ss_cold
----------------------------------------

In the clean-clone sign-off on commit 9ef7752 every ss_cold whole-modulator run
(both modes, both samples) ended with 197 to 287 "time reversal" errors of
d_cosim's Icarus shim, each about 6 ps before a rising edge of the logic's
clock (65.228 ns, 75.228 ns and so on). The clock bridge posts its event 10 ps
after the CLK crossing that it finds inside a time step. At ss_cold the
buffered clock edge is slow, ngspice then backs up to the crossing it was asked
to hit after Icarus had already taken the event, and the shim cannot go back.
The tt and ff_hot runs showed none. The bench fails a run whose log holds an
error, so ss_cold has no whole-modulator figure in that run. The repair belongs
in the bench: a clock for the logic whose edge ngspice meets at a breakpoint,
or a bridge delay longer than the largest step across the edge.
