=========================
alnico-swing design notes
=========================

1. Design failures
==================

Each failure met during design is listed with its cause and its fix.
Figures name the run that gave them. Exploration runs used the kit's
transistors for the switch with an ideal gate drive and ideal series
capacitors, and were not kept.

1.1 Drain below ground over most of the reactance range
-------------------------------------------------------

A 2000 um switch with an ideal drive and a swept series capacitor (tt,
VPA 1.5 V, exploration run) held zero-voltage switching only near
X = 28 ohm. Above it the drain fell to -0.4 to -0.7 V every cycle and the
drain junction conducted. The cause was too little shunt capacitance: a
1500 um trial of the switch had an off-state drain capacitance of
0.79 pF at 0 V and 0.60 pF at 1.5 V (AC at 915 MHz, scratch run),
against the 0.98 pF of the design set. With 0.35 pF more at the drain the
2000 um sweep switched at zero voltage from X = 15 to 83 ohm, with 72 to
73 % drain efficiency. The fix is a wider switch, 2800 um, whose own
drain capacitance is the shunt element, as the technique requires. Its
drain capacitance is 1.83 pF at 0 V, 1.38 pF at 1.5 V and 1.21 pF at
5 V, and its on-resistance 1.41 ohm at a 1.8 V gate (tt, scratch AC and
operating-point run of pa_switch alone). That is more than the classic
0.98 pF, so the zero-voltage window sits at a lower X than the classic
1.15 R, and the bank's X range of 5 to 50 ohm was placed on the whole
circuit rather than on the classic set.

1.2 Drain peak when the carrier stops
-------------------------------------

With a 45 nH choke the drain rang to 7.99 V at VPA 1.8 V (tt, one code,
fixed series capacitor) after the clock stopped low, against 5.78 V while
the carrier ran. The choke current that the next turn-on would have taken
charges the drain capacitance instead. A 30 nH choke gave 7.39 V and
22 nH gave 6.98 V, at 67 % and 64 % efficiency. The choke is 25 nH
(4.5 R), and every pa run stops the clock and keeps the ring-down in the
peak drain voltage.

1.3 Phase slope against the scaled load angle
---------------------------------------------

design/classe.tcl models the phase as the load angle scaled to the slope
that the reference gives for continuous class E, and so puts the steepest
phase slope at the low end of X. The swept exploration runs show the
opposite: with the 1.05 pF shunt capacitance the phase moves 0.45 deg/ohm
near X = 5 ohm and 0.75 deg/ohm near X = 50 ohm, while the power falls
from 15.6 to 13.2 dBm. A binary bank has its largest reactance steps at
its lowest capacitance, which is the low-X end, so the two effects partly
cancel. The bank was therefore placed from the transistor sweep, with X
from about 5 to 50 ohm, and the script's choice is kept as the ideal
reference.

1.4 Ring-down at the low codes
------------------------------

With the first whole circuit (25 nH choke, 18 nH series coil, pa at tt
with VPA 1.8 V) the drain peak after the clock stops reached 9.14 V at
code 0 and fell to 6.9 V at the top codes, while the running peak at
code 0 was only 5.32 V. The low codes carry the most load current, and
the series coil and the choke both discharge into the drain capacitance
when the turn-on is missed. Single-code scratch runs of the whole
circuit at code 0 (tt, VPA 1.8 V, not kept) gave the following.

.. list-table::
   :header-rows: 1

   * - Choke
     - Series coil
     - Running peak
     - Peak after stop
     - Drain efficiency
   * - 25 nH
     - 18 nH
     - 5.32 V
     - 9.11 V
     - 60 %
   * - 25 nH
     - 20.5 nH
     - 6.41 V
     - 8.99 V
     -
   * - 18 nH
     - 20.5 nH
     - 6.76 V
     - 8.27 V
     -
   * - 15 nH
     - 20.5 nH
     - 6.98 V
     - 7.88 V
     -
   * - 12 nH
     - 18 nH
     - 5.99 V
     - 7.02 V
     - 53 %

A 12 nH choke also put the running peak at code 15 to 8.03 V and its
efficiency to 40 %, so a smaller choke trades one overstress for another
and costs the efficiency rows. The choke stays at 25 nH. The fix is the
drain clamp (spice/drain_clamp.spice): a 200 um^2 p+ to n-well 11 V
diode from the drain into a 25.5 pF MIM reservoir with a 100 kohm
bleed, both returned to vcode. While the carrier runs the reservoir
rests near the running peak less a diode drop, so the diode carries
only the bleed current. After the last turn-off it catches the drain
one drop above the reservoir. With it the peak drain voltage at VPA
1.8 V, ring-down included, is 6.56 V at tt, 5.91 V at ss_hot, 6.34 V at
ss_cold and 6.88 V at ff_cold on the first bank (pa at each corner,
schematic), and drain efficiency at tt rose by 0.8 to 1.8 points,
because the diode's capacitance moves the drain tuning. Its own
dissipation is under 0.1 mW.

1.5 Series resistance of the well diodes
----------------------------------------

The kit's parasitic diode cards for the p-well to deep n-well and deep
n-well to substrate junctions carry a series resistance of 9e-10 ohm
over the area, which on a 10,000 um^2 well is a 1e13 S branch. In the AC
bank bench it left about 2 mS of false conductance on the well node,
which read as 3 to 4 ohm of bank loss and a few percent error in X. With
those cards the first pa run at tt took 15 min 21 s for its two
16-code runs. spice/bank_wells.spice therefore holds the two cards with
every parameter of the kit, the corner parameters included, except rs.

1.6 P-well pumping with the default reltol
------------------------------------------

With ngspice's default reltol of 1e-3 the isolated p-well drifted to
+1.6 V over a 1.5 us bank transient at ss_cold, code 0, and the bank
junctions read 0.72 V forward-biased. A reltol of 1e-4 left 20 mV of
drift, and 1e-6 agreed with it. The sign-off configuration sets
reltol=1e-4 for every run.

1.7 Code step through a low code, and a false settled verdict
-------------------------------------------------------------

In the step bench (code 7 to 8) bits 0 to 2 turn off before bit 3
turns on, because the bit switches follow their gate and level
resistors with time constants of 150 to 300 ns. For about 200 ns the
bank sits near code 0 and the phase swings towards the code 0 value, by
15 degrees at tt (step at tt: 18.6 to 33.3 degrees and back to 16.6). It
then takes 420 ns at tt and 533 ns at ss_cold to come within 2 degrees
of its final value. A make-before-break order of the bits is not built.

With the drawn bank the step takes 298 ns at tt. Three faster bias
networks were run on scaled copies of the schematic and the merged
extraction (``signoff sim`` of the step and pa benches at tt, scratch
configurations), none of them taken.

.. list-table::
   :header-rows: 1

   * - Bias network
     - Settle at tt
     - Least efficiency at tt
   * - Gate and level resistors of every bit divided by 4
     - 185 ns
     - not run
   * - The same, divided by 8 (time constants of about 16 to 18 ns)
     - 146 ns
     - 55.2 % (from 58.1 %)
   * - Divided by 8, level inverters 8 times wider
     - 57 ns
     - not run

With the resistors alone, the level inverters (1 and 2 um, about
12 kohm) become the slow part, into the 8.4 pF of the top bit's Ca and
Cb groups. With them widened the bias follows in about 15 ns, and what
is left is the break before make: bits 0 to 2 turn off when their gates
fall below v_lo plus a threshold, at about 0.55 of the gate's time
constant, while bit 3 turns on only at about 0.86 of it, so the phase
still swings to 25.6 degrees for some 30 ns. A make-before-break order
needs a gate that rises faster than it falls, while every gate must
still follow the RF swing through its resistor, so it is a change of
the bias scheme and is not built. The faster resistors also cost about
3 points of efficiency at tt, through the carrier current that the
bias resistors carry, close to the 55 % stretch row. The stretch row
stays missed and is listed in signoff/pending.

The first step post script took the mean of the last 10 cycles as the
final phase and called the run settled if those cycles lay within
2 degrees of each other. At ss_cold, with a 766 ns run, the phase was
still falling by 1.6 degrees every 44 ns, yet the last 10 cycles passed
that test, and the script reported a 0.19 degree change against the
1.57 degrees between codes 7 and 8 in the pa bench. The script now
requires the last 100 cycles to lie within 0.5 degrees of the final
phase, and otherwise prints the run length as a lower bound. The step
run was lengthened to 1.2 us, after which both corners settle.

1.8 Device ranges of the bank at VPA 1.8 V
------------------------------------------

The first bank (330 um switches, 0.36 pF units, off level vcode) took
an off switch at ff_cold, code 0, to Vgs -6.09 V and Vbs -6.39 V over
the pa run, against the kit's 5.5 V. Once the pa bench printed the
voltage across every MIM, the base capacitor showed 6.78 V, because the
whole bank voltage (7.5 V peak at code 0 while the carrier runs at
ff_cold) lies across it. Three forms were run with
``signoff sim signoff/alnico_swing.toml pa --corner ff_cold`` on the
schematic, and each is listed below.

.. list-table::
   :header-rows: 1

   * - Bank
     - Vgs, least
     - Body, least
     - MIM, largest
     - Junction, least
   * - Two 330 um switches stacked per unit, one p-well
     - -5.64 V
     - -6.53 V
     - 6.78 V
     - 0.89 V
   * - The same in two p-wells, base capacitor as MIM pairs
     - -5.71 V
     - -6.27 V
     - 5.28 V
     - 0.04 V
   * - One 660 um switch per unit, 0.77 pF units, v_hi 0.83 vcode
     - -5.03 V
     - -5.26 V
     - 3.95 V
     - 0.84 V

A stack halves the drain-source voltage of each off switch, but the
ends of the stack still swing with xmid and xout against the p-well,
and the p-well follows only part of that swing because of its
capacitance to the deep n-well and the substrate. At code 0 the node
sa0 swung 13.4 V peak to peak and the p-well of its side 8.5 V (scratch
probe of the second form, not kept). The fix lowers the bank voltage
itself. The bank's reactance at code 0 fell from 95 to 77 ohm (C_fix
included, bench bank at tt), the series coil from 18 to 14.7 nH to keep
the reactance window, the base capacitor became MIM pairs in series,
and the off level became a v_hi tap at 0.83 vcode, so that the window
between the junction row and the 5.5 V body range holds at both ends of
the code rail.

1.9 Phase steps with the drain clamp and the drawn switch
---------------------------------------------------------

With the drain clamp in place (500 um^2 of diode at first) the phase per
ohm of bank reactance rose by about 15 %. The bank of section 1.8, whose
capacitance at code 15 was 2.8 times that at code 0, then gave a first
phase step of 4.58 degrees at ss_cold (pa at ss_cold, schematic). A
binary bank's reactance steps shrink with the square of its
capacitance, so that ratio sets the first step against the span. The
units were made smaller (0.57 pF) and the base larger (0.81 pF), for a
ratio of 2.2 (bench bank at tt: 77.0 to 41.0 ohm), and the largest step
fell to 3.53 degrees at tt and 3.78 at ss_hot on the schematic.

The drawn switch has 1.61 pF of drain capacitance at 1.5 V against
1.38 pF on its schematic, because of the wiring inside its fingers (bench
switch at tt, extracted). With it the span at tt grew to 33.2 degrees
and the largest step at ss_hot reached 4.00 degrees (pa at tt and
ss_hot, switch and last driver extracted). The 500 um^2 clamp diode
alone, on the first bank, had also given 4.30 degrees at ss_hot, so the
diode was cut to 200 um^2. The bank's units were cut to 0.53 pF, and
the base became three series pairs of the same unit (0.80 pF, so that
the drawn array holds them in its grid), a capacitance ratio of 2.0
(bench bank at tt, schematic: 78.2 to 42.8 ohm, first step 4.49 ohm).
Section 4 of the datasheet gives the resulting figures.

1.10 Kit diode card without series resistance
---------------------------------------------

With the kit's sky130_fd_pr__diode_pd2nw_11v0 subcircuit as the clamp
diode, every pa transient stopped with a time step too small at
1.29 ns, in the first carrier cycle (pa at tt). The combined model gives
rs as 600e-12 over an area in um^2, so the diode has no series
resistance (0.96 A at 1.2 V for 100 um^2, scratch DC run). The clamp
holds its own copy of the kit's card with rs restored to 600 ohm um^2
over the area, the value of the kit's per-device model file, which
gives 22 mA at 1.2 V for 100 um^2.

1.11 Layout of the switch and the last driver
---------------------------------------------

The following faults were met while drawing pa_switch and drv_last, with
``signoff run signoff/pa_switch.toml`` and the drive bench.

- One tap ring around all four switch rows left inner diffusion more
  than 15 um from a tap (70 LU.2 errors in Magic). Each pair of rows now
  has its own ring.
- Metal3 ended flush with via2 at the ring ties (m3.4 in both decks).
  The vias are inset by 0.1 um.
- The first switch layout ran metal3 buses over the whole array, and
  its drain read 1.80 pF at 1.5 V (543 fF of drain wiring to vss). The
  straps now leave on their own sides and are 2 um high, for 1.61 pF.
- The drive bench measured an edge of the previous clock cycle at
  ss_hot. Each gate edge is now measured from the clock edge that
  causes it, and the run is 0.75 cycle longer.
- ngspice's let read ``>`` and ``<`` as output redirection. The decks
  use ``gt`` and ``lt``.
- Magic's netlist gives every finger its own transistor (280 in the
  switch, 96 in the driver), and with it one pa run did not finish its
  16 codes in 30 minutes. layout/merge.tcl joins fingers with the same
  nets, model and size into one device of nf fingers with summed
  junction areas, and the models configuration simulates that netlist
  through signoff's extracted key, which matches it against the
  schematic. The switch's on-resistance is the same and its drain
  capacitance agrees within 0.1 % at 1.5 and 5 V. At 0 V it reads
  1.970 pF merged against 1.922 pF, because Magic turns half the
  fingers round and the model is not symmetric there (bench switch at
  tt).

1.12 The drawn bank in the whole circuit
----------------------------------------

The bank is drawn with its 30 bit units in a common-centroid array
inside a ring of dummies, its 15 switch units in one isolated p-well in
deep n-well, and its bias parts below them (layout/draw.tcl). It passes
DRC and LVS, and its own rows (bank_monotonic, bank_q) in
``signoff run signoff/xbank.toml``. Its extraction does not behave like
the schematic, for three reasons read from the extracted netlist.

- The interleaved source and drain strips of each 660 um switch unit add
  about 83 fF from source to drain, and the gate bars about 17 fF more,
  against 0.15 pF of off capacitance in the device itself.
- The bottom plates of C_fix put about 0.5 pF from xmid to the
  substrate, and those of the Cb units about 0.3 pF on xout.
- Magic's linear well capacitors (2.8 pF from the deep n-well to vss and
  2.7 pF from the p-well to the deep n-well) stand beside the junction
  cards of spice/bank_wells.spice, so the wells are counted twice.

Three attempts were run with the extraction, each with the drawn switch
and last driver.

.. list-table::
   :header-rows: 1

   * - Bank
     - Reactance span, tt
     - pa at tt
   * - 660 um units, 0.77 pF units, base pairs
     - 17.5 ohm
     - phase span 11.8 deg, efficiency 39.3 %
   * - 330 um units, 0.53 pF units, no base capacitor
     - 35.6 ohm
     - efficiency 30.8 %, largest step 7.45 deg, junction -0.72 V
   * - The same without Magic's two well capacitors
     - 35.6 ohm
     - efficiency 36.5 %, largest step 5.11 deg, junction -0.49 V

The second form restores the reactance span (bench bank at tt: 73.3 to
37.7 ohm), but at the low codes the bank then carries so much voltage
against its grounded substrate parasitics that the bank junctions
conduct and the efficiency falls. The whole circuit therefore
simulates the bank's schematic, with the switch and the last driver
extracted, and the drawn bank is listed in signoff/pending. The next
step is a layout with less source-to-drain coupling in the switch units
(staggered strips, about 36 fF a unit in a trial extraction of one
unit, for about 2 ohm more resistance) and C_fix turned so that its
bottom plate lies on xin.

The following layout faults were met and mended while drawing the bank
(``signoff extract signoff/xbank.toml xbank`` and the first sign-off).

- The kit's deep n-well generator reads its box in internal units, so
  under ``units microns`` it drew nothing and the p-well shorted to vss.
  It is called in internal units.
- res_high_po_1p41 lengths off the 0.01 um grid came out about 0.2 um
  long. The lengths are rounded to the grid.
- A metal3 bridge written top before bottom painted nothing, and 16
  column dummies floated.
- Via cuts on Magic's fixed grid gave via enclosure errors where metal
  was drawn exactly to the via area. Pads of 0.05 um and minimum via
  stacks mend it, and pads inset from the xmid spine mend an m5.2
  notch.
- Magic writes each of the bank's 1056 switch fingers as a device of
  its own, and the first extracted pa run had not finished code 0 after
  10 minutes. layout/merge.tcl joins them back into units of 66
  fingers. It also reads Magic's scale suffixes (a perimeter of
  1.42002k).

1.13 The drawn bank in the whole circuit, attempt 4
---------------------------------------------------

The bank of section 1.12 gave -47.6 to -33.0 ohm at tt on the bench
bank with its extraction, against -78.2 to -42.8 ohm on its schematic.
Removing every wiring capacitor from the extracted netlist gave -83.5 to
-42.8 ohm, but no one group explained the loss alone: without the
source-to-drain and gate coupling of the switch units the span was
-58.2 to -35.1 ohm, and without every capacitor to vss and the wells
-62.8 to -39.5 ohm (scratch copies of build/merged/xbank.spice, bench
bank at tt). An AC deck of the load seen from the drain (series coil,
bank, match and 50 ohm, the switch left out, scratch runs) showed what
the pa bench suffers: on the schematic the drain saw 25.3 to 29.5 ohm
and 2.9 to 37.7 ohm of reactance over the codes at tt, on that
extraction 12.5 to 17 ohm and 29.9 to 42.1 ohm, so the load was both
detuned and too low.

What was changed, each tried first on a scaled copy of the extraction
in the pa bench at tt, ss_cold and ff_cold (scratch configurations of
``signoff sim ... pa``, not kept):

- The switch units are 330 um (33 fingers, about 10 ohm on), half the
  width, so that the drawn strips add 45 fF rather than about 0.1 pF
  across an off unit.
- C_fix is moved to the output side of the bank (xout to xmid), with
  its bottom plates on xmid. On the coil side its 0.5 pF of bottom plate
  to the substrate sat on a node that swings with xin.
- The base capacitor's midpoint is the switches' p-well, so the well
  follows the bank's RF midpoint and the body voltage of an off switch
  falls. cmid and its 1 Mohm resistor are gone.
- layout/merge.tcl leaves Magic's two linear well capacitors out of the
  merged netlist (``-drop dnwell:pwell,dnwell:vss``), because the diode
  cards of spice/bank_wells.spice already model the same junctions.
  With both, the junction row read -0.47 V and the body -6.18 V in the
  scaled copy.

The layout with these changes (base pairs of 16.25 um units, match C_m
1.6 pF, series coil 14.7 nH) met every binding row at the four corners
but one: at ff_cold, code 0, one base MIM took 5.32 V (pa at ff_cold,
extracted bank). With C_fix on the output side, the xin side of the
bank sits at VPA through the series coil, so the base MIM from the
p-well to xin carries 1.8 V of DC under its RF share. Four mends were
run, each recorded.

.. list-table::
   :header-rows: 1

   * - Base form (C_m, series coil)
     - Span at ss_cold
     - ff_cold: body, vpeak, MIM
     - Other
   * - Pairs of 16.25 um (1.6 pF, 14.7 nH), drawn
     - 20.5 deg
     - -5.37 V, 7.37 V, 5.32 V
     - MIM row missed
   * - xin half 21 to 23 um, p-well half 11 to 13.7 um, scaled copy
     - 17.3 to 19.3 deg
     - MIM 4.2 to 4.5 V
     - junction 0.24 V at tt and VPA 1.8 V
   * - Strings A, B1, B2 with bn at 0 V (B 30 x 17.6 um), drawn
     - 19.7 deg
     - -5.39 V, 7.65 V, 3.89 V
     - efficiency 54.7 % at tt
   * - The same, smaller base (15.5 and 15 um), scaled copy
     - 21.0 to 21.8 deg
     - -5.56 to -5.66 V, 7.6 V
     - body row missed
   * - Strings of 15.5 um and 30 x 15.5 um, C_m 0.8 pF, 13.7 nH, drawn
     - 21.1 deg
     - -5.27 V, 6.86 V, 3.84 V
     - every binding row met

An unequal pair takes the DC off the xin side's share of RF, but it
moves the p-well towards xin, and the well then swings against the deep
n-well: the junction row fell and the span with it. Splitting the xin
half into two MIMs in series (B1 from the p-well to bn, B2 from xin to
bn, each of twice A's capacitance) leaves the p-well where it was and
puts VPA on B2 with half the RF: 1.83 and 3.58 V at ff_cold, code 0
(scratch probe on the pa deck, scaled copy). bn rests at 0 V through a
1 Mohm resistor (rbn). Drawn, B1 and B2 bring 0.15 to 0.17 pF of
wiring from bn to the p-well and to xin and 86 fF to the substrate,
and the drain's running peak at the low codes rose by up to 0.36 V at
ff_cold (code 0).

The last step re-tuned the load against the drawn bank rather than the
bank against the schematic's load. The AC deck of the drain load gave
R 17.0 to 23.8 ohm and X 20.4 to 43.2 ohm at tt with C_m 1.6 pF and
14.7 nH. A match capacitor of 0.8 pF (four 10 um units) raises R by
about 3 ohm, a series coil of 13.7 nH lowers X by about 6 ohm, and the
smaller base (0.73 pF of strings) widens the bank's span to 26.7 ohm
(bench bank at tt, extracted: -58.5 to -31.8 ohm). Five pairs of C_m and
coil were run in the pa bench at ss_cold and ff_cold on scaled copies
(C_m 0.8 or 0.5 pF, coil 13.7 or 14.2 nH, base 15 to 16.25 um): the
span at ss_cold ran from 19.6 to 21.4 degrees and the body at ff_cold
from -5.12 to -5.34 V, and the form above was chosen between them. Its
figures at the four corners are in the README's results table and the
datasheet.

1.14 Model phase with off-state switch capacitances
---------------------------------------------------

The first model (model/, run by bench/model.tcl) took the switch's
capacitances at a gate of 0 V alone, against drain voltage, and the
switch gate straight from the drive bench's gate waveform. It led the
transistors by 1.2 degrees at code 0 and by 4.9 to 5.3 degrees from
code 6 up (signoff sim of the model bench at tt, scratch
configuration). A scratch pa run at code 8 that saved the drain, gate,
series current and the bank nodes showed where: the bank's T network
of the model, fed with the transistors' own drain fundamental, gave
back their series current within 0.1 degree and 1 %, so the load was
right; the drain was not. While the gate falls through 1.4 to 0.7 V the
channel's charge leaves through the drain, and the off-state c_dg
(0.96 pF) misses it, so the model's drain rose about 15 ps early. The
fix is a table of c_dd and c_dg, and of c_gg and c_gd, over the gate
and drain grid (bench/switch_clamp.sp). The kit's model gives
capacitances that change sign near 1 V of gate above 4.5 V of drain
(impact ionisation region), which the switch does not visit; a drain
or gate capacitance that is not positive stops the model run.

1.15 Model phase at code 0 with the drive bench's gate
------------------------------------------------------

With those tables the error fell to 0.33 degrees from code 3 up, but
stayed at 2.2 degrees at code 0 and 1.4 at code 1. There the drain is
not at zero when the switch turns on: it rises again to 1.7 V before
the gate edge, and through the switch's c_gd (1 to 1.5 pF) it pulls the
gate up, which then crosses 0.35 V about 15 ps earlier than in the
drive bench (scratch pa run at code 0, gate saved). Fed with the
transistors' own gate at code 0, the model came within 0.6 degrees.
The fix is a gate that is a state of the model: drv_last is tabulated
as its output current and capacitances against input and output
(bench/driver.sp), and the drive bench gives the waveform at drv_last's
input, which the drain does not reach. The drain and gate slopes then
solve the coupled pair of charge equations at each step. The error is
0.07 to 0.33 degrees over the 16 codes with the clamp's schematic, and
0.05 to 0.31 degrees with the drawn clamp (datasheet, section 7).

1.16 Reservoir level of the model
---------------------------------

The model sets the clamp's reservoir once a cycle to the level at which
the diode's mean current feeds the bleed. A step of the diode slope
times the logarithm of the current ratio oscillated between codes and
never settled at 9 of 16 codes, because the diode's reverse current
(about 10 uA at -1 V in the kit's card) makes the mean negative over
most cycles. A Newton step on the mean current less the bleed current,
with the table's own slope, settles in 22 to 28 cycles (21 to 28 with
the drawn clamp).

1.17 The drawn drain clamp
--------------------------

The clamp is drawn by layout/draw.tcl as the fourth block, 259.6 by
93.4 um (24 250 um^2). Its parts are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn
   * - Diode
     - One 10 x 20 um p+ island (sky130_fd_pr__diode_pd2nw_11v0) with
       its n-tap ring on the reservoir and a p-tap guard ring on vss
   * - Reservoir
     - 14 cap_mim_m3_1 units of 30 x 30 um in two rows of seven, top
       plates on metal5 stripes, bottom plates one metal3 sheet on vcode
   * - Bleed
     - res_high_po_0p35 of four legs, 88.9 um in all, its guard ring on
       vss

The drain pin is a metal3 sheet that is stacked down over the whole
anode, because the clamp carries the ring current. The kit's generator
draws both diode rings in local interconnect only, so contacts and
metal1 are drawn over them, and the n-tap ring goes up through a metal2
ring to the reservoir's metal5 spine. The capacitance-only extraction
puts 24 fF of wiring on the drain, 21 fF of it to the reservoir. The
clamp bench (bench/clamp.sp) reads 0.117 pF at the drain at tt,
0.127 pF at ss_hot and 0.106 pF at ff_cold.

signoff matches kit devices only, so the schematic's diode on the
project's own card (section 1.10) counted as no diode, and the first
match reported one diode in the layout and none in the schematic
(``signoff extract signoff/drain_clamp.toml drain_clamp``). The
schematic now names the kit's subcircuit and passes it rs_int=600, the
parameter from which the combined subcircuit takes its rs. A scratch DC
run gave 44.12 mA at 1.2 V for 200 um^2 with either form, so the
simulated diode is that of section 1.10. Magic writes the kit device
with its area and perimeter alone, and the ``-param`` option of
layout/merge.tcl puts rs_int=600 on it in the merged netlist, which
signoff also matches against the schematic.

The following faults were met and mended while drawing the clamp.

- A metal3 area under 0.24 um^2 (m3.6 in KLayout, met3.6 in Magic) at
  the via stack on the bleed's reservoir end, where metal3 is only a
  step to metal5. A 0.7 um metal3 pad mends it.
- layout/merge.tcl refused the extraction because it holds no
  transistor. A netlist whose devices are named by ``-param`` now
  passes.

With the extracted clamp every row of the pa bench at tt and ff_cold,
the stop bench at ff_cold and the model bench at tt is still met. At
ff_cold the peak drain voltage fell from 6.86 to 6.81 V, and in the
stop bench from 6.72 to 6.66 V, while the bank's Vgs (-5.08 V), body
(-5.27 V) and MIM (3.84 V) did not move by more than 0.01 V. The
model's largest phase error at tt fell from 0.33 to 0.31 degrees.

1.18 Driver device ranges
-------------------------

The rows driver_vds, driver_vgs and driver_vgd hold every 1.8 V device
of the gate drive (drv_front's three inverters, drv_last, and since the
mend drv_rail's bleed) to 1.98 V, the 1.8 V rating with its 10 % range,
over the whole pa run. The pa deck takes each terminal from its real
node: clk (the pin, not the source behind its 50 ohm), n1, n2, drive,
gate, and the rail that the pfets' sources sit on.

On the landed core (pa, 16 codes, extracted drv_last, pa_switch, xbank
and drain_clamp) the rows were missed at three corners, not at ff_cold
alone: driver_vds 1.986 V at tt, 2.014 V at ss_cold and 2.088 V at
ff_cold (code 15; scratch copies of the pa deck at codes 0 and 15). At
ff_cold the inverters' Miller bumps (n1, n2 and drive 0.046 to 0.052 V
above the rail, 0.016 to 0.019 V below vss) and the gate kick
(-0.108 V) each take a device past 1.98 V, because the rail there is
1.98 V. At tt and ss_cold the pullup of drv_last is what fails: the
gate dips to -0.186 V (tt) and -0.394 V (ss_cold) at the switch's
turn-on, where the drain is still falling while the pulldown lets go
and drive's own falling edge couples through drv_last's Cgd. The clock
itself reaches 1.98009 V at the clk pin at ff_cold (the 50 ohm source
at vdd, and stage one's Cgd), so the first nfet's Vgs misses by 0.09 mV
whatever the chain's rail does. The figures by phase of the run, at
ff_cold and code 15, largest over the stages (|Vds|, |Vgs|, |Vgd|):
key-up (first five cycles) 2.074, 2.028, 2.091 V; carrier 2.088,
2.029, 2.118 V; ring-down after the clock stop 2.087, 1.984, 2.086 V.
The ring-down kick is as large as the carrier's, and the first edge of
the key-up bumps stage one above a rail that no current has yet
pulled down.

Three mends were run, each recorded. Attempts 1 and 2 were scratch
copies of the pa deck (``signoff sim`` decks with the chain swapped,
ideal R and C, codes 0 and 15); attempt 3 is the design, run in full.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_cold, code 15: |Vds|, |Vgs|, |Vgd| (V)
     - Cost
     - Verdict
   * - 1a. (c) alone: 6 ohm from vdrv, 200 pF on the chain's rail
     - 2.051, 2.028, 2.072 (rail 1.889 to 1.980 V)
     - 0.05 dB of output, 0.5 points of efficiency
     - key-up and ring-down at the full rail: missed
   * - 1b. (a) alone: pulldown 450 um (300 um)
     - 2.027, 2.027, 2.040 (2.036, 2.027, 2.061); kick -0.037 (-0.056) V
     - efficiency at ff_cold code 15 up 1.7 points
     - bumps at the 1.98 V rail: missed
   * - 2. (a) + (c) with a resistor bleed: 8 ohm, 236 ohm to vss, 200 pF, pulldown 450 um, clock termination 2 kohm
     - 1.962, 1.962, 1.962 (rail 1.807 to 1.915 V)
     - ss_cold code 15: 12.02 dBm and 43.7 % (was 14.98 dBm, 55.3 %); 7.3 mA of bleed at tt
     - met, rejected for its cost
   * - 3. (a) + (c) with a diode bleed, resized chain (below)
     - 1.951, 1.951, 1.960 over the 16 codes (rail 1.81 to 1.91 V)
     - tt code 8: 84.0 mW (was 76.1); phase span at ss_hot, VPA 1.8 V, 20.0 deg (was 22.9)
     - met at every corner

(c) alone lowers the rail only while the chain draws current: before
the first clock edge and again within a few of its 1.2 ns time
constants after the stop it sits at 1.98 V, and a longer time constant
keeps the key-up at 1.98 V for longer. (a) alone cuts the kick but not
the bumps. So the rail must sit below the pin with the chain idle,
which takes a static current through the series resistor. A resistor
bleed draws in proportion to vdrv, so the drop it gives at ff_cold it
also gives at ss_cold, where the gate drive is shortest: attempt 2
lost 3 dB and 12 points of efficiency there. Two diode-connected nfets
in series draw 17.4 mA at ff_cold, 5.4 mA at tt, 1.65 mA at ss_hot and
0.53 mA at ss_cold (drv_rail alone, idle, operating point), so the
drop is taken where the bumps cross 1.98 V and left where they do not.
(b), a thick-oxide drv_last, was not run: it takes drv_last out of the
rows but leaves drv_front's bumps at ff_cold, which need the same rail,
and a pfet_g5v0d10v5 pullup (|Vt| near 1 V) driven from 1.62 V needs
several times the width and a new drawing for the same rise.

The design (attempt 3):

- drv_rail, a new schematic leaf: a 5 ohm poly resistor
  (res_generic_po 48 x 5 um) from the vdrv pin to vchain, 56 MIM units
  of 30 um (102 pF) on vchain, and two diode-connected nfet_01v8 of
  200 um in series from vchain to vss, bodies on vss. The chain's rail
  rests at 1.908 V at ff_cold, 1.773 V at tt, 1.610 V at ss_hot and
  1.617 V at ss_cold, and its mean over a carrier cycle is 1.869,
  1.726 and 1.553 V at ff_cold, tt and ss_hot (drive bench).
- drv_last: pulldown 150 to 450 um (three rows of 30 fingers), for the
  kick; pullup 330 to 450 um, three rows of 30, redrawn in
  layout/draw.tcl (DRC clean, LVS matched, 1132 um^2). The wider
  pulldown alone cost 1.4 points of efficiency at tt, code 0 (58.3 to
  56.9 %), and the rail 1.6 points (56.7 %), by a later turn-on; the
  wider pullup and a stronger stage three gave them back (58.8 %;
  scratch copies, code 0).
- drv_front: stage two 1.25 times and stage three twice as wide, for
  drv_last's larger input; a 2 kohm poly resistor from clk to vss,
  which with the 50 ohm source takes the clock to 1.932 V at ff_cold.
- A bleed of 100 um, body on vss, left the rail at 1.940 V and the rows
  at 1.986 V at ff_cold; 200 um gives 1.908 V. A 300 um pulldown with
  the 450 um pullup widened the span at ss_hot, VPA 1.8 V to 21.6 deg
  but left 1.981 V at ff_cold (scratch copies).

Figures of the design, pa at each corner's VPA and at VPA 1.8 V, worst
of both (``signoff sim signoff/alnico_swing.toml pa --corner C``,
extracted drv_last, pa_switch, xbank and drain_clamp, drv_rail and
drv_front as schematics); before the mend in brackets, from the
README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - driver_vds, vgs, vgd (V)
     - 1.824, 1.819, 1.838
     - 1.713, 1.659, 1.671
     - 1.871, 1.673, 1.673
     - 1.951, 1.951, 1.960
   * - Efficiency, least (%)
     - 57.1 (56.8)
     - 44.9 (43.6)
     - 49.1 (47.3)
     - 62.5 (63.7)
   * - Output power, least (dBm)
     - 14.87 (14.65)
     - 11.78 (11.47)
     - 15.52 (14.98)
     - 17.20 (17.10)
   * - Phase span (deg)
     - 21.3 (23.8)
     - 20.0 (22.9)
     - 22.0 (21.4)
     - 21.5 (24.4)
   * - Peak drain voltage at VPA 1.8 V (V)
     - 6.74 (6.39)
     - 6.06 (5.50)
     - 6.39 (5.89)
     - 6.95 (6.81)

The phase span of the table is the worst of both runs; at each
corner's own VPA, which the phase rows judge, it is 22.6, 23.2, 22.0
and 21.5 degrees. The narrowest, 20.0 degrees at ss_hot with VPA 1.8 V,
comes from the faster turn-off of the wide pulldown (the rail alone
widened it to 24.5 degrees, the resized drv_last alone narrowed it to
19.0; scratch copies at codes 0 and 15). The gate now falls in 70 ps at
tt and 97 ps at ss_hot (was 183 and 221 ps), which is what raised the
efficiency at ss_hot and ss_cold. The total supply power at tt and
code 8 is 84.0 mW, 7.9 mW more, most of it the bleed's 9.7 mW; at
ff_cold the bleed takes 34 mW. The model's largest phase error at tt is
0.43 degrees (was 0.31), with drv_last's tables taken at the rail's
mean (bench/driver.sp, vrail). Outside sign-off the model bench at the
other corners gave 0.02 to 1.20 degrees at ss_hot (was 0.03 to 0.44),
0.14 to 2.48 at ss_cold (was 0.35 to 0.79) and 0.00 to 0.09 at ff_cold,
worst at code 0; the cause at ss_cold was not run down.

The stop, step and bank benches and the faults were
rerun in ``signoff run signoff/alnico_swing.toml`` (SIGNOFF PASS, 7 min
16 s on eight cores shared with two other runs): the stop bench's peak
drain voltage rose to 6.85 V at ff_cold (was 6.66 V), and the code step
settles in 268 ns at tt (was 299 ns). drv_last's own sign-off
(signoff/drv_last.toml) passes with gate_fall 97 ps at ss_hot.

1.19 Supply order and the code rail
-----------------------------------

The clamp's reservoir and the bank's deep n-well, v_hi and v_lo all
took their level from vcode, so a code rail that comes up after the
carrier, or drops first, left the reservoir near the running peak with
its MIM to a low vcode. Scratch runs of the landed core with an ideal
code rail at 0 V read 5.3 V across the reservoir MIM at tt and 5.75 V at
ff_cold, against 5.0 V. The supply bench (bench/supply.sp) now holds
this case. It runs the whole circuit at VPA 1.8 V and code 0 with the
clock on for 2 us, while vcode is held at 0, 0.5 and 1.5 V and then at
the corner's value, 500 ns at each level with 20 ns ramps. The rail
reaches the vcode pin through 2 ohm and 2 nH (rcode_line and
lcode_line of bench/harness.spice, which are zero in every other
bench). Each figure is printed once a level and counts the ramp into
it. The code pins stay low.

On the landed clamp (extraction, the reservoir MIM taken against vcode
in a scratch copy of the deck) the reservoir MIM reached 4.99 V at
ff_cold and 4.96 V at tt with vcode at 0 and 0.5 V, after only 500 ns
at each level, and the reservoir's RF return put 7.9 to 9.5 mA peaks
into the vcode pin at every level and 89 mA at key-up (ff_cold).

Runs at vcode 0 stopped with a timestep too small in the first carrier
cycles at ff_cold and ss_cold (1.4 to 2.1 ns), naming vclock#branch,
vcode or xout. The following changes were run on 60 ns probes of the
supply deck at ff_cold with the clamp's schematic, and none finished:
gear integration, itl4 = 100, rshunt = 1e10, gmin = 1e-10, 2 pF on the
vcode pin, a series resistance on both well cards (stopped at 11.5 ns)
and tphp = 0 on both well cards (stopped at 1.44 ns). The probe ran
through without the well cards, and with tlevc = 0 on them, and every
stop came where the deep n-well stood fc times php (0.267 and 0.324 V)
below vss. ngspice continues a sidewall's depletion charge above that
point with the bottom junction's coefficient, which holds pb and mj, so
the charge steps there. spice/bank_wells.spice therefore raises php and
tphp until the two coefficients agree at every temperature (by 3.4 %
on the p-well card and 9.7 % on the substrate card), which leaves the
sidewall capacitance within 3 % at the bank's bias, and the deck keeps
gear integration for the forward-biased junctions.

The reservoir now returns to vss through two groups of 28 MIM units of
30 um in series, 25.5 pF in all as before, each carrying half of the
reservoir level. A divider of two 250 kohm resistors holds their
midpoint at half the reservoir, and the bleed still returns to vcode.
The clamp is drawn again with the units in eight rows of seven, the
upper four rows from the reservoir to the middle and the lower four
from the middle to vss, the divider and the bleed below them. Its area
grew from 24 250 to 77 357 um^2. Its own sign-off
(``signoff run signoff/drain_clamp.toml``) passes, with 0.117 pF at the
drain at tt, 0.127 pF at ss_hot and 0.106 pF at ff_cold. The bank was
not changed: with vcode low its junctions conduct on the RF troughs,
but the current is set by the MIM coupling and the bias resistors, and
the vcode pin carries at most 0.47 mA while vcode is at 0 V.

The table gives the supply bench on the extracted netlists after the
mend, level by level (``signoff sim signoff/alnico_swing.toml supply
--corner CORNER``, and ``make supply-corners`` for tt and ss_hot). The
sink current flows from the vcode pin into the rail, as a mean over
the last 100 ns of the level and as the largest magnitude over the
level.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcode (V)
     - MIM (V)
     - Body (V)
     - Vgs least (V)
     - Junction (V)
     - Diode (V)
     - Sink mean (mA)
     - Sink peak (mA)
   * - tt
     - 0.0
     - 3.49
     - -3.28
     - -2.66
     - -0.73
     - 4.67
     - 0.090
     - 0.43
   * -
     - 0.5
     - 3.41
     - -3.00
     - -2.29
     - -0.56
     - 4.60
     - 0.008
     - 0.23
   * -
     - 1.5
     - 3.46
     - -3.46
     - -2.93
     - -0.58
     - 4.70
     - -0.132
     - 0.37
   * -
     - 3.3
     - 3.46
     - -4.19
     - -4.33
     - -0.58
     - 4.74
     - -0.383
     - 0.81
   * - ss_hot
     - 0.0
     - 3.20
     - -2.86
     - -2.30
     - -0.59
     - 4.09
     - 0.070
     - 0.25
   * -
     - 0.5
     - 3.20
     - -2.84
     - -2.17
     - -0.40
     - 4.02
     - 0.001
     - 0.16
   * -
     - 1.5
     - 3.17
     - -2.97
     - -2.47
     - -0.38
     - 3.99
     - -0.122
     - 0.35
   * -
     - 3.0
     - 3.05
     - -3.39
     - -3.51
     - -0.34
     - 3.99
     - -0.304
     - 0.65
   * - ss_cold
     - 0.0
     - 3.15
     - -2.74
     - -2.34
     - -0.83
     - 4.72
     - 0.066
     - 0.19
   * -
     - 0.5
     - 3.15
     - -2.74
     - -2.31
     - -0.70
     - 4.70
     - 0.001
     - 0.18
   * -
     - 1.5
     - 3.14
     - -2.81
     - -2.47
     - -0.70
     - 4.73
     - -0.125
     - 0.37
   * -
     - 3.0
     - 3.07
     - -3.32
     - -3.62
     - -0.69
     - 4.73
     - -0.325
     - 0.68
   * - ff_cold
     - 0.0
     - 3.36
     - -2.77
     - -2.33
     - -0.84
     - 4.77
     - 0.102
     - 0.47
   * -
     - 0.5
     - 3.26
     - -2.61
     - -2.13
     - -0.69
     - 4.77
     - 0.010
     - 0.29
   * -
     - 1.5
     - 3.42
     - -3.14
     - -2.80
     - -0.71
     - 4.79
     - -0.157
     - 0.40
   * -
     - 3.6
     - 3.50
     - -4.56
     - -4.89
     - -0.73
     - 4.92
     - -0.493
     - 1.00

Every MIM stays below 3.5 V and every bank switch inside the kit's
range at every level, so the device ranges no longer depend on the
order of the supplies. The highest Vgs of a bank switch is 0.86 V (tt),
and the reservoir rests at 4.4 V (ss_hot) to 5.1 V (ff_cold). The
junction column is forward bias at every level, because the least
value of a level counts the ramp into it and the deep n-well follows
vcode through 100 kohm against about 9 pF of well junction, a time
constant near 1 us by hand, which is longer than a level. With vcode
at its corner value and settled, the pa bench reads the junction
margins (0.61 to 0.68 V least at VPA 1.8 V). With vcode at 0 V the pin
sinks a mean of 0.07 to 0.10 mA (the bleed, about the reservoir level
over 89 kohm, and the wells' forward current). At the corner's value it
sources 0.30 to 0.49 mA into the v_hi and v_lo divider. The largest
pin current, 0.65 to 1.00 mA, comes on the ramp to the corner's value.

After the mend the rows of the pa bench are met at ff_cold, ss_cold
and tt, and those of the stop bench at ff_cold and ss_cold, on the
extracted netlists (``signoff sim signoff/alnico_swing.toml pa
--corner CORNER``, and ``stop``). The figures moved by 0.01 V or less
from those of section 1.17, and efficiency by less than 0.1 point. The
pa and stop benches now take the reservoir's MIM voltage as the larger
of the two groups' voltages. The model's bleed is still one resistor
to vcode, fitted by bench/switch_clamp.sp from the reservoir's whole
current, which now includes the divider's. At the resting level the two
agree within a few microamps, so the model's reservoir level moves by
a few millivolts, but the model bench was not run again with the
series reservoir.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_cold
   * - Drain efficiency, least (%)
     - 56.8
     - 47.2
     - 63.7
   * - Phase span (deg)
     - 23.8
     - 21.4
     - 24.4
   * - Largest phase step (deg)
     - 3.26
     - 3.19
     - 2.83
   * - Peak drain voltage at VPA 1.8 V (V)
     - 6.38
     - 5.89
     - 6.80
   * - Reservoir MIM, pa at VPA 1.8 V (V)
     - 2.67
     - 2.40
     - 2.85
   * - Clamp diode reverse, pa at VPA 1.8 V (V)
     - 5.80
     - 4.98
     - 6.25
   * - Stop: peak drain voltage (V)
     -
     - 5.83
     - 6.65
   * - Stop: reservoir MIM (V)
     -
     - 2.40
     - 2.82
   * - Stop: largest bank MIM (V)
     -
     - 2.99
     - 3.88
   * - Stop: clamp diode reverse (V)
     -
     - 4.95
     - 6.14

The supply bench takes 2 min 45 s to 3 min at ff_cold and ss_cold, and
about 3 min at tt and ss_hot.

1.20 Bank margins through a code step
-------------------------------------

The pa bench starts every code from its own operating point, so it
judges the bank only with the code held. The codestep bench
(bench/code_step.sp) steps the code pins from 15 to 0 and from 0 to 15
at 300 ns with the carrier on at VPA 1.8 V, runs each step for 1.7 us
and computes the pa bench's bank figures over the whole run. It also
prints each figure over the last 100 ns (the held level of the new
code) and its largest change between the last two 100 ns windows
(settle_drift), and a run in which any figure still grows worse by more
than 20 mV between those windows gives no figure. settle_drift was at
most 26 mV (ss_hot, 0 to 15, the junction recovering towards its held
level), against 0.4 V or more of movement after each step. The table
gives each run of
``signoff sim signoff/alnico_swing.toml codestep --corner CORNER``
(ff_cold and ss_cold) and of ``make codestep`` (tt and ss_hot), with the
bank, switch, driver and clamp extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Junction, least (V)
     - Body, least (V)
     - Vgs, least (V)
     - Vgs, largest (V)
     - MIM, largest (V)
     - Junction, last 100 ns (V)
   * - ff_cold
     - 15 to 0
     - -0.15
     - -5.27
     - -5.10
     - 2.50
     - 3.62
     - 0.67
   * - ff_cold
     - 0 to 15
     - 0.29
     - -5.28
     - -5.09
     - 2.48
     - 3.86
     - 0.99
   * - ss_cold
     - 15 to 0
     - -0.13
     - -4.08
     - -3.97
     - 2.10
     - 3.04
     - 0.67
   * - ss_cold
     - 0 to 15
     - 0.33
     - -4.11
     - -3.97
     - 2.05
     - 2.98
     - 0.83
   * - tt
     - 15 to 0
     - -0.18
     - -4.78
     - -4.62
     - 2.30
     - 3.39
     - 0.58
   * - tt
     - 0 to 15
     - 0.29
     - -4.80
     - -4.62
     - 2.26
     - 3.43
     - 0.92
   * - ss_hot
     - 15 to 0
     - -0.05
     - -3.97
     - -3.88
     - 2.10
     - 2.96
     - 0.77
   * - ss_hot
     - 0 to 15
     - 0.49
     - -4.02
     - -3.89
     - 2.03
     - 2.97
     - 0.87

The step from 15 to 0 forward-biases a bank junction at every corner,
and the step from 0 to 15 misses the 0.3 V by 7 mV at ff_cold and tt,
so step_junction_bias is missed. The body, Vgs and MIM rows hold, within
0.02 V of the pa bench's figures with the code held. At ff_cold the worst junction is the
top bit's Cb-side channel (sb3) against the p-well, -0.15 V from 150
to 175 ns after the step, and the lower bits follow in order of weight
(sb2 -0.03 V, sb1 0.05 V). The gates fall with their 125 ns time
constant and an off-going switch opens when its gate falls below the
channel plus a threshold, about 70 ns after the step, while its channel
still sits near v_lo (1.2 to 1.9 V). Its source and drain then follow
the bank's growing RF share, 8.6 V peak at xin, with no off level under
them. The level node itself is slow too: the level inverter's 2 um pfet
holds lev3 near 2.4 V, not v_hi (3.0 V), against the 16.5 kohm of the
two level resistors, so the channel rises with both the 140 ns level
time constant and a weak pull-up. The step from 0 to 15 has the
opposite order: the levels fall towards v_lo while the gates are still
below their threshold, and the junction dips to 0.29 V in the first
50 ns at ff_cold.

The two steps need opposite orders. At turn-off the level must reach
the off level before the gate leaves the on level, and at turn-on the
gate must be on before the level leaves the off level, so both the gate
and the level must rise fast and fall slowly. Time constants alone
cannot give that. Three mends were run on scaled copies of the merged
extraction of the bank (``signoff sim`` of a scratch codestep deck of
750 ns a run, one scratch configuration each); none is taken.

.. list-table::
   :header-rows: 1

   * - Bias
     - 15 to 0, ff_cold
     - 0 to 15, ff_cold
     - ss_cold
   * - This tree (codestep bench, 1.7 us a step)
     - -0.15 V
     - 0.29 V
     - -0.13 V and 0.33 V
   * - Level resistors divided by 4
     - -0.11 V
     - 0.04 V
     - -0.12 V and 0.08 V
   * - The same, level inverters 8 times wider (pfet 16 um, nfet 8 um)
     - 0.32 V
     - 0.05 V
     - not run
   * - Level resistors divided by 4, level inverter with a 16 um pfet and a
       weak long nfet, gate driven through a new inverter pair with a weak
       long nfet (0.5 x 1.7 to 13.6 um and 0.5 x 5 to 20 um by bit)
     - 0.65 V
     - 0.34 V
     - 0.48 V for 0 to 15; 15 to 0 gave no figure

The first mend shows that the level inverter, not the resistors, sets
the level's pace. With a strong inverter the turn-off holds and the
turn-on fails, as expected from the order above. The third mend gives
each bit a fast rise and a slow fall on both its gate and its level,
and meets the row both ways at ff_cold, with body -5.26 V, Vgs -5.07 V
and MIM 4.03 V. At ss_cold its weak gate pull-down left the top bit's
gate at 1.87 V mean 350 to 450 ns after the step, so the run's gate
check gave no figure. The weak devices need sizing across the corners,
and a bit then takes about 0.5 to 1 us to settle, longer than the
settle stretch row already misses. The level resistors divided by 4 also quadruple the
carrier loss of the off bits' level resistors, about 1 to 2 mW (by
hand), which the efficiency rows must be checked against. The mend adds
four transistors a bit and changes the level inverters, so the bank
must be drawn again before it is taken. The row stays missed with the
figure of this tree and is listed in signoff/pending
(alnico_swing:spec:step_junction_bias).

1.21 Slice weights of the amplitude mode
----------------------------------------

The 280 fingers of the switch do not divide into fifteen equal units,
and a new total would move the drain capacitance against the 1.4
degrees of span margin at ss_cold, so the slices keep the total. Every
row of 35 fingers holds the same share of each slice, which interleaves
the slices without a special row. Four splits were run in a scratch
deck at phase code 8: the merged extraction of the drawn switch cut
into four devices (its drain to vss wiring capacitance kept whole, the
gate capacitances shared in proportion), one inverter leg a slice with
both devices 450 um times the slice's share of the fingers, each leg's
input switched by an ideal switch to drive or to the rail, and the
rest of the core extracted. The table gives the range (code 15 less
code 1), the least step between successive codes and the output at
code 1.

.. list-table::
   :header-rows: 1

   * - Fingers of slices 0 to 3
     - Range, ff_cold (dB)
     - Range, ss_hot (dB)
     - Least step, ff_cold (dB)
     - Code 1, ff_cold
   * - 19, 37, 75, 149
     - 12.19
     - 14.85
     - 0.044
     - 5.71 dBm, 17.8 %
   * - 9, 38, 76, 152 (275 in all)
     - 18.55
     - 21.18
     - 0.021
     - -0.64 dBm, 8.6 %
   * - 8, 40, 80, 152
     - 19.52
     - 22.16
     - 0.018
     - -1.63 dBm, 7.7 %
   * - 16, 32, 80, 152
     - 13.63
     - 16.28
     - 0.036
     - 4.27 dBm, 15.1 %

Every split was monotonic at both corners, with its least step between
codes 14 and 15, where slice 0 is added to all the others. At code 0
the output was more than 130 dB below code 15. The binary split near
19, 37, 75 and 149 keeps only 0.19 dB of the 12 dB range row at
ff_cold, and it cannot be placed in equal rows.

The split of 16, 32, 80 and 152 fingers (two, four, ten and 19 a row)
was built first, with the latched NOR legs of drv_last on their
schematic. Its range at ff_cold fell to 12.04 dB (schematic of the
whole core, scratch deck), because the legs' edges are slower than the
ideal switches gave, and a smaller least slice delivers less. The
slices are therefore 8, 40, 80 and 152 fingers (one, five, ten and 19
a row), which gave 17.77 dB at ff_cold with the same legs, monotonic,
with a least step of 0.032 dB from code 14 to 15. Slice 1 is five
times slice 0, so the step from code 1 to code 2 is the largest, about
12.6 dB at ff_cold. The power still rises with every code, because
every slice has more fingers than all the smaller ones together.

1.22 The slice legs and their latches
-------------------------------------

Each leg of drv_last is a NOR of the drive and its slice's disable
(off). Its pulldown and its switching pfet are sized in proportion to
the slice, and a hold nfet on off keeps a disabled gate at vss through
the whole cycle. off comes from a latch that is transparent only while
the drive is high and the switch off, so a code change cannot start in
the middle of a pulse. The first cut of these legs failed in two ways,
both found with the amp and ask benches at ff_cold on the schematic of
drv_last and the extraction of the switch, bank and clamp.

The latch took its input straight from the amplitude pin, whose high
level is the vdrv pin, 1.98 V at ff_cold and above the chain's rail. Its
storage node reached 2.07 V, so the latch inverter's nfet saw 2.07 V of
Vgs at every amplitude code, including 15, and driver_vgs and
driver_vgd failed in the pa bench too. Each pin now enters through an
inverter of thick-oxide devices on vchain, followed by a 1.8 V buffer,
so no 1.8 V device sees the pin. The storage node then still rose to
2.017 V, lifted by the nfet pass gate's clock edge 30 to 50 ps before
the complementary edge arrives from the latch clock inverter (scratch
run of 30 cycles at ff_cold). A 32 fF MIM on the storage node holds it
to 1.913 V, and a second one on the thick-oxide inverter's output keeps
the pin's edge from lifting the buffer's gate. With both, pa and amp at
ff_cold meet every driver row (worst 1.966 V, amp).

The first thick-oxide inverter (0.42 um nfet, 1 um pfet) charged the
32 fF on its output so slowly that, after a step of the amplitude code
from 15 to 0, a slice's gate still switched two cycles later at tt,
ss_hot and ss_cold (stop bench, 1.35 to 1.57 V on a gate; ff_cold
passed). Its devices are now 2 um and 8 um wide, and the stop bench
then passes at tt and ss_cold. The wider inverter couples more of the
pin's edge into its output, so at ff_cold the ask bench reads 2.04 V of
Vgs on the 1.8 V buffer after it (1.97 V with the narrower one), and
ask_driver_vgs is missed as well.

A code change that reaches a latch just before it closes still has to
pass the latch inverters and the off buffer after the switch has turned
on. In the ask bench at ff_cold, a change 120 ps before the drive falls
cut slice 1's gate pulse to 110 ps against the usual 547 ps on the
first cut. With the thick-oxide inputs and the MIMs, the shortest pulse
is 73 ps, on slice 1 at the step from 15 to 1, and slice 0's gate is
lifted to 2.08 V across its pulldown in the same step, so
ask_driver_vds and ask_driver_vgd miss at ff_cold (ss_cold meets them).
The known cures
are a second latch in series, transparent while the switch is on, so
that a change takes effect at the start of the off half-cycle, or a
latch window that ends at the clock's rising edge, one chain delay
before the drive falls. Neither is built, and the ask driver rows are
listed in signoff/pending with the figures of the sign-off run.
Section 1.25 follows both up.

1.23 Model of the amplitude mode
--------------------------------

The model first scaled the switch's current and capacitance tables by
the fingers that conduct and held the rest at gate low. Scaled that way
alone, its phase was 10.45 degrees from the transistors over amplitude
codes 1 to 15 at tt (schematic), and the error grew with the fingers
that were off. The transistors' gate rose 6 ps and fell 14 ps earlier at
code 8 than at code 15, because the disabled legs no longer load the
drive and the chain's rail rises from 1.724 V at code 15 to 1.761 V at
code 1. The model bench therefore runs the drive bench at each
amplitude code, and takes the driver's tables at each code's rail,
scaled by the enabled legs' share of the legs' width. With that the
phase is within 0.44 degrees and the power within 0.14 dB (model bench
at tt, schematic, before the thick-oxide inputs). In the driver deck's
DC sweeps the latches first sat metastable near 0.84 V with the input
low, which put a glitch in the driver's table and took model_phase to
6.62 degrees; the deck now holds each latch enabled with a nodeset.
The switch's tables are now composed for each amplitude code from a
sweep of each slice's own gate (datasheet section 8.4).

1.24 The switch drawn in slices
-------------------------------

The switch keeps its eight rows of 35 fingers, its straps and its buses,
and every row holds the same pattern of slices, west to east: nine
fingers of slice 3, five of slice 2, five of slice 1, one of slice 0,
five of slice 2 and ten of slice 3. The kit's generator leaves each
finger's poly contacts apart, so the gate bars are cut into one piece
for each run of equal fingers. Slice 3 is fed through the outer bars of
each ring, from both ends of the row. Slices 0 to 2 are fed through
the bar between the two rows of a ring, on two metal2 tracks that pass
over the other fingers' pads to gate buses on both sides of the array;
a track that must cross a nearer bus drops to metal1 beside the ring.
Each finger of slices 0 to 2 is thus fed from its inner end and each
finger of slice 3 from its outer end, where the single gate of the core
before the slices was fed from both. The capacitance-only extraction
has no poly resistance, so this is not seen in the benches, and it was
not estimated.

The first drawing matched no gate at all, because via1 drawn 0.15 um
wide is below Magic's contact size of 0.26 um and gives no cut; every
via is now at least 0.26 um. A track that ended at its metal1 drop
missed the metal2 enclosure of the via by 0.085 um, and each track now
runs 0.2 um past it. The drawn switch passes DRC and LVS in
signoff/pa_switch.toml, with switch_ron 2.32 ohm at ss_hot against
3.0 ohm, and its merged extraction gives 0.484 pF of drain wiring to vss
and 0.175 pF of drain to the four gates, against 0.485 pF and 0.168 pF
of the single-gate switch.

1.25 Amplitude input, mid node and a second latch
-------------------------------------------------

The ask bench at ff_cold on commit 58f2164 missed three driver rows
(section 1.22), and each miss had its own cause, found by writing the
latch, leg and input nodes of scratch copies of the ask deck (drv_last
on its schematic, the other blocks extracted).

In a disabled slice the enable pfet is off and the switching pfet is
off while the drive is high, so the leg's mid node floats at the rail.
The disable edge then lifts it through the enable pfet's Cgd to
2.05 V, which is ask_driver_vds on the switching pfet. An nfet from mid
to vss on the disable (one eighth of the enable pfet) now holds mid low
in a disabled slice, and mid never floats.

On the first carrier cycle after a step from code 15 to code 1, the
choke still carries the current of code 15 and slice 0 alone takes it.
Its drain rises by 5 V while the slice conducts, and that edge through
Cgd lifts slice 0's gate to 2.01 V against its proportional pull-up.
Doubling slice 0's switching and enable pfets gave 1.980 V, and an
enable pfet of three times the switching pfet 1.974 V. Slice 0's pull-up
is therefore 40 um and 120 um, against 20 um and 40 um in proportion.
Its pulldown stays in proportion, because the drive's rising edge
through a wider leg lifts the gate too: with the whole leg twice and
two and a half times its share, the gate reached 1.985 and 1.989 V.
The model's single share of the driver then put amplitude code 1
4.66 degrees from the transistors (model bench on commit e78f9e2), and
it now scales the driver's sourcing and sinking current apart by the
enabled legs' pull-up and pull-down widths (datasheet section 8.4).

The pin's edge through the thick-oxide inverter's Cgd still lifted the
1.8 V buffer's gate to 2.04 V. A thick-oxide buffer moved the problem
to its output, which the buffer's own Cgd kicked to -0.29 V and 2.07 V
with no MIM, and to 1.995 V with a 32 fF MIM there. The input is now a
thick-oxide inverter into a 5 k poly resistor and a 32 fF MIM, a
0.16 ns low-pass, ahead of the 1.8 V buffer. With the inverter at 2 um
and 8 um, the amplitude stop at ss_cold then missed its two-cycle bound
(a gate at 1.49 V two cycles after the step, stop bench). With 4 um and
16 um and an 18 fF MIM the stop passed but the buffer's gate reached
2.01 V at ff_cold. With 6 um and 24 um and 32 fF, the ask bench at
ff_cold reads 1.975 V (Vds, slice 0's pulldown), 1.977 V (Vgs) and
1.979 V (Vgd, the buffer of slice 3), and the stop bench passes at
ss_cold (commit 174c282, drv_last on its schematic). The margin to
1.98 V is a few millivolts.

A second latch (commit 87a5d72) was the third recorded attempt at whole
pulses: a master open while the switch is on ahead of the slave, so
that the pin is taken as the switch turns off. In the ask bench at
ff_cold every gate pulse was whole (524 to 541 ps) and the driver rows
were met (1.974, 1.967 and 1.972 V, 32 fF on both storage nodes). The
amplitude stop at ss_cold missed its two-cycle bound in every variant
(1.61, 1.19 and 1.03 V on a gate), because a change now waits for the
next on half-cycle and the thick-oxide input took about 1 ns there.
Wider pass gates with 18 fF MIMs lifted the master's node to 2.02 V at
ff_cold, a MIM on the latch clock delayed it 70 ps behind the drive and
lifted the node to 1.99 V, and a delay-matched two-phase latch clock
lifted it to 2.05 V. drv_last therefore keeps one latch a slice. With
the filtered input, a pin edge at the clock's rise reaches the latch
after it has closed at ff_cold, and the shortest gate pulse there is
531 ps, but at ss_cold the same edge reaches it as it closes and cuts a
pulse to 370 ps (ask bench, commit 174c282). Whole pulses at every
corner stay open in signoff/pending.

1.26 drv_last drawn
-------------------

drv_last is drawn as four slices side by side, each a column of leg
arrays (pulldown, hold, switching pfet, enable pfet and mid's pulldown,
each in its own ring with a dummy finger at both ends) under a column
of single-finger logic rows and the thick-oxide input with its filter
resistor, wired on a channel of metal3 tracks with the 4 x 4 um MIMs
beside it. The latch clock, the drive, vdrv and vss cross the slices on
metal4, and gate0 to gate3 leave at the south edge in slice order. The
cell is 208.6 by 201.8 um. signoff/drv_last.toml ends SIGNOFF PASS,
with gate_fall on the merged extraction at 79.8 ps (tt), 109.6 ps
(ss_hot) and 59.3 ps (ff_cold) (commit de2d86c).

The first drawing failed LVS with four extra pfets, the switching
pfet's dummies, whose gates sat on vdrv with source and drain on mid;
their gates now tie to mid, and netgen drops them. DRC failed on via1
over the kit's 0.23 um strips and pads (a metal1 pad now lies under
every via), on MIMs within 1.34 um of the tracks (moved 2 um clear) and
on small metal3 steps of the gate lines' via stacks (0.7 um pads).

On the merged extraction the whole circuit misses the stop bench's
amplitude step: at tt a slice's gate still switches at 1.69 V two cycles
after the step (stop bench on commit de2d86c), where the schematic
passes. The latch clock inb carries about 56 fF of line against some
18 fF of pass-gate load in the schematic, so it lags the drive by 0.3 to
0.4 ns, and the filter node ampb carries about 14 fF of wiring beside
its 32 fF MIM, so the latch takes the change a cycle later. At ff_cold
the ask bench reads 1.997 V of Vgd on the 1.8 V amplitude buffer and a
4.5 ps runt (commit b499110), because the buffer's input and output run
side by side on their stubs and couple 4 fF. Three attempts are
recorded. Reordering the clock and tracks cut inb's line from about
102 fF to 56 fF and fixed neither. A four times wider clock inverter
with 18 fF MIMs on ampb and the latch node left a gate at 1.60 V at
ss_cold in the stop bench and lifted the buffer to 2.02 V at ff_cold.
A 10 k filter lifted slice 0's gate to 2.02 V at ff_cold and cut a
pulse to 105 ps. The models configuration therefore simulates
drv_last's schematic, and the miss is listed in signoff/pending.

2. Simulation time
==================

With the amplitude slices, the whole CI script (.ci/run on a clean
clone of c75ace4 with an empty HOME, eight cores) took 3210 s and ended
green: 338 tests passed, SIGNOFF PASS on pa_switch and drain_clamp,
SIGNOFF OPEN on alnico_swing, xbank and drv_last, and the three planted
faults caught. The models configuration's spec check took 1723 s and
its faults 825 s. A whole-circuit transient now advances at about
0.22 to 0.25 s of wall time a simulated nanosecond (pa at tt, 16 codes
of 127 ns, 447 s; at ff_cold 511 s), against 0.08 to 0.10 s before the
slices, because the four gate nets, the legs and latches and the MIMs of
drv_last shorten the time step. At that rate the spec check holds about
60 CPU-minutes of pa runs and 64 of amp runs (eight of each), 30 of
codestep, 17 of supply, 20 of stop, 12 of the model bench, 4 of step and
2 of ask, about 209 in all, which eight cores cannot finish in less than
26 minutes. The swap_slices fault reruns amp_monotonic at the four corners
(about 500 s each, side by side) after the spec check. ss_cold and
ff_cold hold VPA at 1.8 V, so the amp deck's runs at VPA 1.8 V at those
two corners repeated their own runs; amp_vpeak now judges VPA 1.8 V at
tt and ss_hot and amp_vpeak_cold the two cold corners on their own runs,
which leaves six amp runs. The pa rows at VPA 1.8 V are locked rows, and
their repeated runs stay. On commit 1eb9a2f, with six amp runs and
drv_last drawn and signed off alone, the whole CI script took 3666 s and
ended green: the spec check 1653 s, the faults 1112 s (swap_slices
reruns the amp deck at four corners) and the tests, the layout and the
block configurations the remaining 15 minutes. The 30-minute aim is
missed, and it is listed in signoff/pending.

A clean-clone .ci/run of commit 18eadf8 took 6908 s and failed on
time-outs alone. Its host ran about twice as slowly (pa at tt 823 s
from the run folder's file times, the spec check 3306 s and the faults
2101 s, and afterwards the step bench at tt alone 587 s of CPU time),
and the stop runs at all four corners,
codestep at ff_cold and supply at ff_cold exceeded their 10, 30 and
15 minutes. The models configuration therefore sets patience = 3,
which triples every bench's time-out. On the same host the clean-clone
.ci/run of commit 626f3a7 then took 6657 s and ended green, with the
spec check at 3249 s and the faults at 1818 s.

With the operating envelope (the codestep and supply benches at
ff_cold and ss_cold), the driver rail and the restacked switch, the
whole CI script (.ci/run on a clean clone with an empty HOME, eight
cores) took 955 s on commit 934ed64, 993 s on commit 0e38855 and
1179 s on commit 1d82d90, every run green, with SIGNOFF PASS on pa_switch, drv_last and drain_clamp and
SIGNOFF OPEN on alnico_swing (step_junction_bias) and xbank (bank_q),
each open item listed in signoff/pending. The models configuration's
spec check took 542 s of the second run. From the run logs of that
run, with eight simulations side by side on eight cores, one
whole-circuit transient advances at about 0.08 to 0.10 s of wall time
a simulated nanosecond: the pa bench at tt (16 codes of 127 ns, 2.0 us)
took 158 s and at ff_cold 196 s, codestep at ff_cold (two runs of
2.0 us) 363 s, and supply at ff_cold (2.1 us) 176 s. Each corner's run
of codestep and supply is one simulation, so they add two simulations
of 4.0 and 2.1 us at each of their two corners. At that rate the amp,
ask and model runs of the amplitude slices (about 22 us at the corners
that architecture section 7 schedules) add about 30 CPU-minutes, which
keeps CI near 20 minutes on eight cores.

With the drawn switch, driver and bank, the clamp, the stop bench, the
model bench and the second bank fault, the whole CI script (.ci/run on
a clean clone with an empty HOME, eight cores) took 509 s and ended
green, with SIGNOFF PASS on the models configuration and on the three
drawn blocks. With the drawn clamp as a fourth block it took 478 s,
with SIGNOFF PASS on all five configurations. Its spec check took 286 s, the model bench (block runs,
Verilator build, model and the pa deck at 16 codes) about 2 min 40 s of
it, and the tests about 2 min 15 s, of which tests/model.test takes
45 s. Before the model, it took 430 s, and with the bank simulated as
its schematic, 490 s. The figures below are those of the first whole
circuit.

One whole-circuit transient, one code of the pa bench over 100 carrier
cycles and the ring-down (127 ns), takes about 6 s of CPU time at tt:
``signoff sim signoff/alnico_swing.toml pa --corner tt`` ran its two
16-code runs (VPA 1.5 V and 1.8 V) in 1 min 58 s, with 3 min 10 s of
CPU time. The step bench (1.2 us) takes about 40 s. A whole
``signoff run`` of the configuration took 2 min 36 s on eight cores,
with 13 min 35 s of CPU time. The whole CI script (.ci/run, tests and
sign-off) took 172 s on a clean clone with eight cores, with 14 min 13 s
of CPU time, well inside the 30 minute aim. On two cores the CPU time
bounds it near 8 minutes.

3. Corner crossings
===================

``make -k -j5 crossings`` ran the drive, switch, bank and pa benches
once at each crossing of bench/crossings.toml (``signoff sim
bench/crossings.toml BENCH --corner CORNER --samples 0``), on the
netlists of the tree before the clamp was drawn (section 1.17):
pa_switch, drv_last and xbank extracted, drv_front and drain_clamp as
schematics; they were not rerun with the drawn clamp, nor with the
driver rail of section 1.18. The pa bench runs all 16
codes, at the crossing's VPA and again at VPA 1.8 V; the table gives
the worst of both runs, and vpeak at VPA 1.8 V. The make target exits
non-zero, because ff_cold_low_code misses bank_junction_bias, and
because rows that the specification sets at tt alone (pout_typ,
eff_typ_stretch, psupply_typ) are printed as missed at some crossings,
where they do not apply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Pout, least (dBm)
     - Efficiency, least (%)
     - Phase span (deg)
     - Largest step (deg)
     - vpeak (V)
     - Junction, least (V)
     - Body, least (V)
   * - ss_cold_low
     - ss, res and cap high, -40 C, VPA 1.2 V, vdrv 1.62 V, vcode 3.0 V
     - 11.63
     - 47.0
     - 21.1
     - 3.25
     - 5.92
     - 0.62
     - -4.10
   * - ff_hot_low
     - ff, res and cap low, 105 C, VPA 1.2 V, vdrv 1.62 V, vcode 3.3 V
     - 12.55
     - 49.7
     - 24.3
     - 3.15
     - 5.66
     - 0.76
     - -4.52
   * - ff_passive_high
     - ff, res and cap high, 27 C, VPA 1.8 V, vdrv 1.8 V, vcode 3.6 V
     - 16.18
     - 60.6
     - 23.4
     - 3.26
     - 6.53
     - 0.87
     - -4.93
   * - ss_passive_low
     - ss, res and cap low, 27 C, VPA 1.8 V, vdrv 1.8 V, vcode 3.6 V
     - 16.31
     - 51.7
     - 23.3
     - 2.95
     - 6.27
     - 0.73
     - -5.07
   * - ff_cold_low_code
     - ff, res and cap low, -40 C, VPA 1.8 V, vdrv 1.98 V, vcode 3.0 V
     - 17.13
     - 63.3
     - 24.0
     - 2.78
     - 6.90
     - 0.16 (missed)
     - -4.78

Every binding row and every device-range row was met at every crossing
but one: at ff_cold_low_code, code 0, the least junction bias is
0.16 V against the 0.3 V row (codes 1 and up: 0.35 V and more).
Probes of that run at code 0 (scratch copies of bench/pa.sp that print
each junction apart, ``signoff sim`` of bench/crossings.toml at
ff_cold_low_code) show two junctions near the limit: the off switches'
n+ sources and drains against the p-well, 0.158 V, and the deep n-well
against the substrate, 0.217 V. The p-well swings from -3.62 to
4.01 V. The deep n-well rests at vcode, 3.0 V here, and follows the
p-well through their junction to 0.22 V; the p-well to deep n-well
junction keeps 2.32 V. Four mends were run on scaled copies of the
schematic and the merged extraction, code 0 at this crossing unless
stated.

.. list-table::
   :header-rows: 1

   * - Mend
     - Off channel to p-well (V)
     - Deep n-well to substrate (V)
     - Other
   * - None (this tree)
     - 0.158
     - 0.217
     - body -5.27 V at ff_cold
   * - MIM of 1.06 pF from the deep n-well to vcode
     - not probed apart
     - not probed apart
     - junction -0.29 V, and 0.22 V with a body of -5.79 V at ff_cold
   * - MIM of 0.17 pF (9 um) from the deep n-well to vcode
     - 0.075 (least junction, all 16 codes)
     - not probed apart
     - worse at every code
   * - MIM of 0.17 pF from the deep n-well to the p-well
     - 0.151 (least junction)
     - 0.194
     - not probed apart
   * - Off level v_hi at 0.88 vcode (xrtop 3.26 um, xrmidl 20.03 um)
     - 0.303
     - 0.218
     - body -5.45 V at ff_cold (all 16 codes); junction 0.218 V at the crossing
   * - The same, with 4 and 6 um MIMs from the deep n-well to vcode
     - 0.286, 0.265
     - 0.231, 0.246
     - not probed apart

The first junction follows the off level v_hi, which the bank takes
from vcode. The off channel swings 4.6 V against the p-well at this
swing (ff, MIM low, VPA 1.8 V), so its window between a 0.3 V
junction and the 5.5 V body limit is 0.6 V wide, while v_hi moves by
0.50 V over the code rail's 3.0 to 3.6 V: the tap at 0.88 vcode meets
0.3 V here and leaves 0.05 V of the body row at ff_cold (vcode 3.6 V).
The second junction follows the deep n-well's level, vcode, less 80 %
of the p-well's swing. Holding the deep n-well harder raises it by
0.014 V for each 0.017 V that the first junction loses, so the two
cannot both reach 0.3 V from vcode. A deep n-well held above vcode
from the carrier itself (the clamp's reservoir) rises only after 10
to 30 cycles and through its 100 kohm bias resistor, while the
p-well swings in full from the first cycles, so it does not help at
key-up. The core has no supply above the code rail. The row is
believed out of reach in this bias scheme, with a best figure of
0.16 V (this tree) and 0.22 V with the v_hi tap above, which was not
taken because it spends most of the body margin at ff_cold. The miss
stays in signoff/pending.

The block benches at the crossings gave the figures below (bench
drive, switch and bank of the same runs).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gate delay rise / fall (ps)
     - Gate edge rise / fall (ps)
     - Switch Ron (ohm)
     - Drain C at 0 / 1.5 / 5 V (pF)
     - Bank X (ohm)
     - Bank Q, least
   * - ss_cold_low
     - 393 / 432
     - 293 / 194
     - 1.46
     - 1.90 / 1.62 / 1.50
     - -54.4 to -28.2
     - 50.1
   * - ff_hot_low
     - 300 / 338
     - 213 / 245
     - 1.90
     - 2.34 / 1.60 / 1.51
     - -63.2 to -36.0
     - 52.0
   * - ff_passive_high
     - 245 / 273
     - 185 / 195
     - 1.30
     - 1.97 / 1.60 / 1.51
     - -56.8 to -29.3
     - 54.3
   * - ss_passive_low
     - 319 / 371
     - 227 / 218
     - 1.53
     - 1.97 / 1.62 / 1.51
     - -61.0 to -34.8
     - 57.4
   * - ff_cold_low_code
     - 203 / 225
     - 162 / 142
     - 0.91
     - 1.84 / 1.60 / 1.51
     - -62.9 to -35.8
     - 61.1


4. Clock duty and load mismatch
===============================

The corners hold the specification's ranges of process, supply and
temperature, with a clock of exactly 50 % duty and a 50 ohm load. The
runs below take the pa bench to a clock duty of 45 and 55 % and the
whole core to loads on a reflection circle. They run outside sign-off,
on the netlists of this tree (bank, switch, last driver and clamp
extracted, drv_front as its schematic).

4.1 Clock duty
--------------

The clock of bench/harness.spice takes a parameter duty, its high time
at half swing over the period, 0.5 by default. ``make duty`` runs
``signoff sim signoff/alnico_swing.toml pa --corner CORNER --at
duty=DUTY`` at 45 and 55 % at the four corners, each at the corner's
own VPA and at VPA 1.8 V. The 47 and 53 % runs add ``--at vpa=1.8``,
which is the corner's own VPA at ss_cold and ff_cold. The tables give
the worst of both runs, the output power at code 8 at the corner's own
VPA and the drain peak at VPA 1.8 V, as in the README's results table.
Power is in dBm, efficiency and duty in %, phase in deg and voltages
in V.

=======  ====  ===========  ==========  =========  =====  ============  ==========  ==========
Corner   Duty  Pout code 8  Pout least  Eff least   Span  Step largest  Step least  Drain peak
=======  ====  ===========  ==========  =========  =====  ============  ==========  ==========
tt         45        15.15       14.46       52.8   20.5          2.58        0.65        6.23
tt         55        15.60       14.75       58.8   26.3          3.90        0.74        6.47
ss_hot     45        11.62       11.10       40.4   20.3          2.88        0.58        5.37
ss_hot     55        12.39       11.72       45.6   24.9          3.98        0.65        5.59
ss_cold    45        15.11       14.61       43.6   19.7          2.75        0.56        5.70
ss_cold    47        15.34       14.79       45.3   20.4          2.94        0.57        5.79
ss_cold    55        15.82       15.20       49.3   22.4          3.49        0.60        5.99
ff_cold    45        17.65       16.93       58.4   19.8          2.10        0.72        6.62
ff_cold    47        17.84       17.03       60.9   21.7          2.37        0.76        6.71
ff_cold    53        18.09       17.13       65.5   26.7          3.32        0.83        6.87
ff_cold    55        18.12       17.15       66.2   28.1          3.64        0.84        6.89
=======  ====  ===========  ==========  =========  =====  ============  ==========  ==========

The device ranges of the same runs follow.

=======  ====  ========  =======  =======  ========  =====  ====  ==========  =========  =====
Corner   Duty  Junction  Off Vgs  Vgs low  Vgs high   Body   MIM  Switch Vgs  Clamp MIM  Diode
=======  ====  ========  =======  =======  ========  =====  ====  ==========  =========  =====
tt         45      0.71    -0.97    -4.38      2.37  -4.53  3.33        1.83       1.93   5.45
tt         55      0.51    -0.71    -4.76      2.39  -4.95  3.46        1.83       2.09   5.97
ss_hot     45      0.66    -1.12    -3.71      2.15  -3.83  2.88        1.64       1.55   4.32
ss_hot     55      0.62    -0.90    -4.00      2.17  -4.15  2.99        1.65       1.70   4.79
ss_cold    45      0.65    -1.01    -3.79      2.15  -3.92  2.90        1.63       1.66   4.60
ss_cold    47      0.64    -0.95    -3.87      2.15  -4.00  2.93        1.63       1.73   4.78
ss_cold    55      0.61    -0.79    -4.07      2.17  -4.22  3.04        1.65       1.88   5.19
ff_cold    45      0.83    -1.09    -4.76      2.56  -4.92  3.72        2.01       1.97   5.90
ff_cold    47      0.82    -0.99    -4.90      2.57  -5.07  3.78        2.01       2.02   6.08
ff_cold    53      0.59    -0.78    -5.22      2.58  -5.43  3.90        2.01       2.14   6.37
ff_cold    55      0.55    -0.74    -5.31      2.59  -5.51  3.94        2.01       2.16   6.41
=======  ====  ========  =======  =======  ========  =====  ====  ==========  =========  =====

The phase span is lost at 45 % at ss_cold (19.65 deg) and ff_cold
(19.79 deg), and the bank body range at 55 % at ff_cold (-5.51 V
against -5.5 V). Every other row of the specification and of the
project holds at 45 and 55 % at every corner, except the stretch row
of 55 % efficiency at tt (54.3 % at 45 %). The switch conducts for the
clock's high time, so the phase of every code moves by about 8 deg per
5 % of duty, and the span and the largest step grow with the duty: the
largest step reaches 3.98 deg at ss_hot and 55 %, against the 4 deg
row. The off bank switches' swing grows
with the duty too, which takes the body from -5.27 V at 50 % to
-5.51 V at 55 % at ff_cold.

A wider span would need a wider bank with the largest step still under
4 deg, while the step already reaches 3.98 deg at 55 %, and the body
row binds at the same end. The mend was therefore sought in the drive,
which is not changed here, and one proposal was run on a scratch copy
of the harness: the clock is filtered by a 3.5 pF shunt capacitor on
its 50 ohm source, coupled through 2 pF into a 1.8 V inverter biased
at its own threshold by a 50 kohm feedback resistor, and followed by
one more inverter in front of drv_front. The inverter slices the
clock's fundamental at its mean, so its high time stays near half a
period whatever the clock's duty. With it the span at ss_cold and
45 % rose from 19.65 to 22.6 deg (``signoff sim`` of a scratch
configuration with the pa deck on that harness, ``--at duty=0.45 --at
vpa=1.8``), but the front end as
sized also lengthens the switch's on-time at every duty: at ff_cold and
55 % the output rose to 20.3 dBm, the drain peaked at 9.98 V, the body
read -6.60 V and the junction -0.04 V, and at ss_cold the junction fell
to 0.28 V. The slicer's own output duty must be trimmed to the chain's
present on-time, and a self-biased stage rests at half the rail when
the clock stops, which holds the switch half on, so it also needs a
path that holds the drive low without a clock. It is recorded as a
proposal for the drive chain and not built.

The duty range that holds was found from the runs at 47 and 53 %.
Every row holds at 47 and 55 % at ss_cold, at 47 and 53 % at ff_cold,
and at 45 and 55 % at tt and ss_hot, and each figure moves steadily
with the duty between them. The clock must hold a
duty of 47 to 53 %, and signoff/pending lists the 45 to 55 % goal as
not met.

4.2 Load mismatch
-----------------

bench/vswr.sp runs the whole core at codes 0, 8 and 15, each from its
own operating point for 100 carrier cycles and a clock stop as in the
pa bench, at VPA 1.8 V, into one load. The load is the reflection
gamma at the angle theta against 50 ohm, made at 915 MHz by a
resistor, a coil and a capacitor in series in place of the harness's
50 ohm resistor, which is left open. A positive reactance takes a coil
and a 10 nF capacitor, a negative one a capacitor and a 10 pH coil.
The output power is the fundamental of the load current in the load's
resistance, and the phase is that of rfout against the clock's
fundamental. A run that stops early is run again with gear
integration, and then with a 2 ps maximum step as well. ``make vswr``
runs ``signoff sim bench/vswr.toml vswr --corner CORNER --at
gamma=0.333333333333 --at theta=0,45,...,315`` at ff_cold and ss_cold,
and bench/vswr_table.tcl prints the table below from the run folders.
The script names a device outside the kit's range, or a drain above
10 V, in its last column. In the tables R and X are in ohm, power in
dBm, angle and phase in deg and voltages in V.

=======  ====  =====  =====  =====  ======  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====
Corner   Code  Angle      R      X    Pout  Phase  Drain  Junction  Vgs low  Vgs high   Body   MIM  Switch  Clamp MIM  Diode
=======  ====  =====  =====  =====  ======  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====
ff_cold     0      0  100.0    0.0   18.78   49.1   5.74      0.08    -4.95     -0.98  -5.15  4.16    2.01       1.01   5.08
ff_cold     0     45   69.5   36.8   18.09   59.1   5.02      0.81    -4.40     -1.60  -4.53  3.58    2.01       0.32   4.25
ff_cold     0     90   40.0   30.0   17.88   75.5   5.52      1.60    -4.32     -1.66  -4.41  3.68    2.01       0.84   4.86
ff_cold     0    135   28.1   14.9   18.49   85.2   7.01      0.99    -4.79     -1.10  -4.88  3.94    2.01       2.30   6.54
ff_cold     0    180   25.0    0.0   19.34   69.3   8.06      0.21    -5.50     -0.38  -5.66  4.17    2.01       3.34   7.67
ff_cold     0    225   28.1  -14.9   20.08   50.4   8.72     -0.41    -6.10      0.16  -6.36  4.39    2.01       3.97   8.33
ff_cold     0    270                failed
ff_cold     0    315                failed
ff_cold     8      0  100.0    0.0   19.14   37.8   6.26      0.50    -4.29      2.51  -4.38  4.46    2.01       1.54   5.60
ff_cold     8     45   69.5   36.8   17.78   47.6   5.21      0.84    -3.93      2.48  -3.97  3.51    2.01       0.51   3.99
ff_cold     8     90   40.0   30.0   16.48   60.1   5.65      0.97    -3.72      2.46  -3.77  3.41    2.01       1.04   4.56
ff_cold     8    135   28.1   14.9   15.95   65.5   6.70      1.04    -3.73      2.44  -3.77  3.48    2.01       2.07   5.72
ff_cold     8    180   25.0    0.0   15.98   46.0   7.25      0.96    -3.92      2.46  -3.96  3.48    2.01       2.61   6.87
ff_cold     8    225   28.1  -14.9   16.70   25.1   7.79      0.88    -4.17      2.48  -4.22  3.52    2.01       3.11   7.55
ff_cold     8    270   40.0  -30.0   18.08   21.5   8.18      0.76    -4.45      2.50  -4.53  3.55    2.01       3.44   7.77
ff_cold     8    315   69.5  -36.8   19.52   29.9   7.90      0.26    -4.63      2.52  -4.73  4.57    2.01       3.17   7.50
ff_cold    15      0  100.0    0.0   18.82   32.2   6.47      0.77     2.23      2.57  -1.62  4.34    2.01       1.75   5.59
ff_cold    15     45   69.5   36.8   17.46   42.6   5.26      0.89     2.26      2.52  -1.55  3.41    2.01       0.66   4.17
ff_cold    15     90   40.0   30.0   15.86   53.9   5.61      1.00     2.29      2.48  -1.46  3.00    2.01       1.00   4.53
ff_cold    15    135   28.1   14.9   14.96   58.0   6.46      1.05     2.30      2.46  -1.44  3.00    2.01       1.84   5.41
ff_cold    15    180   25.0    0.0   14.73   37.6   6.90      1.02     2.32      2.48  -1.39  3.00    2.01       2.27   6.46
ff_cold    15    225   28.1  -14.9   15.38   16.9   7.43      0.96     2.32      2.50  -1.39  3.00    2.01       2.80   7.20
ff_cold    15    270   40.0  -30.0   16.71   12.6   7.74      0.88     2.29      2.53  -1.47  3.09    2.01       3.09   7.55
ff_cold    15    315   69.5  -36.8   18.53   21.5   7.83      0.73     2.25      2.57  -1.57  4.07    2.01       3.08   7.36
ss_cold     0      0  100.0    0.0   16.12  -20.5   5.26      0.38    -4.04     -0.83  -4.20  3.19    1.63       1.13   4.41
ss_cold     0     45   69.5   36.8   15.87  -12.7   4.55      0.81    -3.62     -1.25  -3.74  2.88    1.63       0.44   3.30
ss_cold     0     90   40.0   30.0   15.49    0.7   4.68      1.35    -3.53     -1.45  -3.62  2.87    1.63       0.60   3.43
ss_cold     0    135   28.1   14.9   15.81   11.9   5.71      1.06    -3.67     -1.15  -3.79  3.00    1.64       1.68   4.65
ss_cold     0    180   25.0    0.0   16.24   -2.3   6.58      0.55    -4.12     -0.68  -4.22  3.11    1.64       2.45   6.12
ss_cold     0    225   28.1  -14.9   16.46  -21.1   6.91      0.17    -4.46     -0.36  -4.63  3.33    1.64       2.77   6.54
ss_cold     0    270   40.0  -30.0   16.31  -26.5   6.67      0.09    -4.53     -0.31  -4.73  3.40    1.64       2.53   6.29
ss_cold     0    315   69.5  -36.8   16.16  -25.0   6.07      0.26    -4.37     -0.49  -4.56  3.29    1.63       1.93   5.62
ss_cold     8      0  100.0    0.0   16.52  -34.0   5.87      0.54    -3.44      2.10  -3.53  3.33    1.64       1.73   4.80
ss_cold     8     45   69.5   36.8   15.70  -24.9   4.82      0.63    -3.25      2.08  -3.29  2.80    1.64       0.71   3.51
ss_cold     8     90   40.0   30.0   14.47  -14.2   4.65      0.74    -3.08      2.06  -3.12  2.76    1.64       0.65   3.52
ss_cold     8    135   28.1   14.9   13.95   -5.1   5.52      0.80    -3.08      2.04  -3.10  2.77    1.64       1.49   4.37
ss_cold     8    180   25.0    0.0   14.06  -20.0   6.26      0.77    -3.21      2.06  -3.25  2.78    1.64       2.22   5.56
ss_cold     8    225   28.1  -14.9   14.61  -40.4   6.78      0.70    -3.42      2.07  -3.48  2.80    1.65       2.74   6.45
ss_cold     8    270   40.0  -30.0   15.42  -46.8   7.04      0.62    -3.52      2.09  -3.59  2.91    1.65       2.91   6.66
ss_cold     8    315   69.5  -36.8   16.39  -42.1   6.82      0.54    -3.58      2.10  -3.67  3.14    1.64       2.67   6.26
ss_cold    15      0  100.0    0.0   16.29  -39.1   5.98      0.60     1.86      2.15  -1.37  3.23    1.64       1.85   4.76
ss_cold    15     45   69.5   36.8   15.48  -29.5   4.78      0.68     1.87      2.12  -1.34  2.72    1.64       0.77   3.62
ss_cold    15     90   40.0   30.0   14.05  -19.7   4.61      0.78     1.90      2.09  -1.26  2.50    1.64       0.61   3.50
ss_cold    15    135   28.1   14.9   13.24  -11.6   5.36      0.82     1.91      2.07  -1.23  2.50    1.64       1.33   4.22
ss_cold    15    180   25.0    0.0   13.18  -26.2   6.05      0.82     1.92      2.08  -1.20  2.50    1.64       2.01   5.24
ss_cold    15    225   28.1  -14.9   13.74  -46.1   6.63      0.77     1.92      2.10  -1.20  2.59    1.65       2.59   6.25
ss_cold    15    270   40.0  -30.0   14.61  -52.7   6.85      0.70     1.90      2.12  -1.27  2.82    1.65       2.82   6.59
ss_cold    15    315   69.5  -36.8   15.86  -48.1   6.84      0.62     1.88      2.15  -1.32  2.95    1.64       2.71   6.34
=======  ====  =====  =====  =====  ======  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====

At ff_cold the capacitive loads (270 and 315 deg) stopped at code 0
with a timestep too small at 22.6 and 41.1 ns, at the node code0, with
trapezoidal integration, with gear and with gear and a 2 ps maximum
step (reltol 1e-4 in every run). They are failed points. The load next
to them (225 deg) already forward-biases a junction (-0.41 V) and takes
an off switch to Vgs -6.10 V and body -6.36 V, and the kit notes place
the stiffness at forward-biased well junctions. The drain stays below
10 V at every point that ran (8.72 V at most, ff_cold, code 0,
225 deg), and the clamp's diode and MIM stay inside their ranges.

Every miss but one is at code 0, where every bit is off and the bank
carries its largest voltage. At ff_cold the junction row is missed at
100 ohm (0.08 V), and the junction row, the Vgs range and the body
range together at 25 ohm (0.21 V, -5.5003 V and -5.66 V) and at
225 deg (-0.41 V, -6.10 V and -6.36 V), where the load current rises;
code 8 misses the junction row at 315 deg (0.26 V). At ss_cold only the
junction row is missed, at code 0 and 225 to 315 deg (0.09 V at
270 deg). At ff_cold 2:1 misses the body range by up to 0.86 V and the
junction row by up to 0.71 V at once, so no off level can hold both.
Three runs followed, each recorded.

The first two state the reflection that holds, with the same make
target at a smaller reflection (``make vswr VSWR_GAMMA=0.2
VSWR_OUT=build/vswr_1.5`` and ``make vswr VSWR_GAMMA=0.0909090909
VSWR_OUT=build/vswr_1.2``). The tables give code 0; codes 8 and 15
hold every range on both circles at both corners.

The table for VSWR 1.5:1 follows.

=======  ====  =====  =====  =====  =====  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====
Corner   Code  Angle      R      X   Pout  Phase  Drain  Junction  Vgs low  Vgs high   Body   MIM  Switch  Clamp MIM  Diode
=======  ====  =====  =====  =====  =====  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====
ff_cold     0      0   75.0    0.0  19.10   53.4   5.84      0.39    -4.97     -0.99  -5.16  3.85    2.01       1.12   5.27
ff_cold     0     45   63.4   18.7  18.68   60.6   5.43      0.90    -4.63     -1.35  -4.79  3.66    2.01       0.72   4.77
ff_cold     0     90   46.2   19.2  18.59   69.9   5.82      1.27    -4.59     -1.38  -4.72  3.72    2.01       1.11   5.20
ff_cold     0    135   36.3   10.7  18.93   73.7   6.67      0.93    -4.87     -1.05  -5.00  3.87    2.01       1.95   6.20
ff_cold     0    180   33.3    0.0  19.50   66.3   7.40      0.43    -5.31     -0.60  -5.48  4.03    2.01       2.68   6.99
ff_cold     0    225   36.3  -10.7  19.92   56.0   7.77      0.06    -5.65     -0.28  -5.88  4.12    2.01       3.04   7.37
ff_cold     0    270   46.2  -19.2  19.94   50.5   7.50      0.01    -5.68     -0.27  -5.93  4.08    2.01       2.76   7.09
ff_cold     0    315   63.4  -18.7  19.59   50.0   6.71      0.09    -5.39     -0.56  -5.62  3.99    2.01       1.97   6.27
ss_cold     0      0   75.0    0.0  16.42  -17.3   5.38      0.61    -3.98     -0.87  -4.14  2.99    1.63       1.25   4.57
ss_cold     0     45   63.4   18.7  16.21  -11.3   4.99      0.91    -3.73     -1.12  -3.86  2.85    1.63       0.88   3.89
ss_cold     0     90   46.2   19.2  16.05   -3.3   5.11      1.11    -3.62     -1.23  -3.72  2.89    1.63       0.99   3.88
ss_cold     0    135   36.3   10.7  16.19    0.8   5.67      0.95    -3.75     -1.07  -3.85  2.97    1.63       1.55   4.56
ss_cold     0    180   33.3    0.0  16.48   -5.9   6.20      0.64    -4.03     -0.78  -4.15  3.04    1.64       2.07   5.61
ss_cold     0    225   36.3  -10.7  16.64  -15.9   6.45      0.39    -4.25     -0.57  -4.41  3.17    1.64       2.31   6.03
ss_cold     0    270   46.2  -19.2  16.62  -20.7   6.32      0.32    -4.31     -0.52  -4.49  3.23    1.64       2.19   5.90
ss_cold     0    315   63.4  -18.7  16.53  -20.5   5.91      0.44    -4.21     -0.64  -4.38  3.16    1.63       1.78   5.41
=======  ====  =====  =====  =====  =====  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====

The table for VSWR 1.2:1 follows.

=======  ====  =====  =====  =====  =====  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====
Corner   Code  Angle      R      X   Pout  Phase  Drain  Junction  Vgs low  Vgs high   Body   MIM  Switch  Clamp MIM  Diode
=======  ====  =====  =====  =====  =====  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====
ff_cold     0      0   60.0    0.0  19.29   57.1   6.16      0.61    -5.01     -0.95  -5.20  3.77    2.01       1.44   5.68
ff_cold     0     45   56.4    7.3  19.09   60.8   5.98      0.87    -4.86     -1.10  -5.03  3.75    2.01       1.27   5.49
ff_cold     0     90   49.2    9.0  19.06   64.7   6.14      0.96    -4.84     -1.11  -5.00  3.78    2.01       1.43   5.67
ff_cold     0    135   43.6    5.7  19.22   65.8   6.51      0.82    -4.97     -0.97  -5.13  3.85    2.01       1.80   6.07
ff_cold     0    180   41.7    0.0  19.48   63.1   6.88      0.59    -5.17     -0.76  -5.36  3.92    2.01       2.16   6.46
ff_cold     0    225   43.6   -5.7  19.67   58.8   7.05      0.41    -5.32     -0.61  -5.53  3.96    2.01       2.32   6.63
ff_cold     0    270   49.2   -9.0  19.69   55.8   6.92      0.39    -5.34     -0.60  -5.55  3.93    2.01       2.19   6.49
ff_cold     0    315   56.4   -7.3  19.53   55.2   6.55      0.46    -5.21     -0.74  -5.42  3.85    2.01       1.82   6.11
ss_cold     0      0   60.0    0.0  16.54  -14.3   5.54      0.71    -3.96     -0.88  -4.11  2.96    1.63       1.41   4.77
ss_cold     0     45   56.4    7.3  16.43  -11.1   5.38      0.84    -3.85     -0.99  -3.98  2.91    1.63       1.26   4.47
ss_cold     0     90   49.2    9.0  16.38   -7.7   5.43      0.89    -3.80     -1.03  -3.93  2.92    1.63       1.31   4.46
ss_cold     0    135   43.6    5.7  16.44   -6.6   5.67      0.83    -3.86     -0.97  -3.98  2.95    1.63       1.54   4.80
ss_cold     0    180   41.7    0.0  16.57   -9.1   5.92      0.69    -3.98     -0.84  -4.12  2.99    1.64       1.79   5.24
ss_cold     0    225   43.6   -5.7  16.65  -13.1   6.05      0.57    -4.09     -0.73  -4.24  3.05    1.64       1.92   5.50
ss_cold     0    270   49.2   -9.0  16.66  -15.8   5.99      0.53    -4.12     -0.71  -4.28  3.08    1.64       1.87   5.47
ss_cold     0    315   56.4   -7.3  16.62  -16.1   5.79      0.59    -4.08     -0.76  -4.23  3.05    1.63       1.67   5.18
=======  ====  =====  =====  =====  =====  =====  =====  ========  =======  ========  =====  ====  ======  =========  =====

At 1.5:1 ss_cold holds every range, while ff_cold still misses the
junction row and the body range together at 225 to 315 deg, and the
Vgs range at 225 and 270 deg. At 1.2:1 ff_cold
misses only the body range, -5.53 V at 225 deg and -5.55 V at 270 deg,
with the junction at 0.39 V or more. The third run moved the off level
on a scaled copy of the merged extraction (the upper divider resistor
xrtop 13 % longer, v_hi 2.95 V in place of 2.99 V at ff_cold), with
``signoff sim`` of a scratch copy of the vswr deck at ff_cold, 1.2:1,
225 and 270 deg: the body read -5.48 and -5.50 V (missed by 1 mV) and
the junction 0.37 and 0.34 V. A slightly lower off level would hold
1.2:1 at ff_cold, but it spends junction margin that the code step
(section 1.20) and the crossing ff_cold_low_code (section 3) already
miss, so it is not taken. A 2:1 rating needs less RF across each off
device, two stacked switches per bit being the known cure, which is a
new bank. The core holds its device ranges at 1.5:1 at ss_cold and
only below 1.2:1 at ff_cold, and signoff/pending lists the 2:1 goal as
not met.


4.3 Duty and load mismatch on the final core
--------------------------------------------

The runs of sections 4.1 and 4.2 were made before the driver rail
(section 1.18) and the restacked switch straps (section 5.1). Both
targets were run again with both in place (commit d585a7f with the
switch of 02aec0a, before the series reservoir and the last change of
the well cards): the pa bench at 45 and 55 % at the four corners with
the commands of ``make duty``, ff_cold added at 46 and 47 %, and
``make vswr`` at 2:1. The larger
drain capacitance widens the span at every corner, so ss_cold now
holds at 45 %, but the wide pulldown of drv_last narrows it at
ff_cold, which now binds. The table gives the rows that move with the
duty (pa bench, extracted blocks, drv_front and drv_rail as
schematics).

=========  =====  ===========  ==========  ========  ========  ============  =======
Corner     Duty   Pout least   Eff least   Span      Step max  Junction      Body
=========  =====  ===========  ==========  ========  ========  ============  =======
tt         45 %   14.42 dBm    55.1 %      20.88     2.22      0.78 V        -4.18 V
tt         55 %   14.74 dBm    63.0 %      28.66     3.66      0.75 V        -4.58 V
ss_hot     45 %   11.24 dBm    47.6 %      22.10     2.54      0.76 V        -3.45 V
ss_hot     55 %   11.79 dBm    55.1 %      29.04     3.86      0.73 V        -3.70 V
ss_cold    45 %   14.87 dBm    45.8 %      20.91     2.34      0.65 V        -3.89 V
ss_cold    55 %   15.38 dBm    53.0 %      27.32     3.57      0.61 V        -4.23 V
ff_cold    45 %   16.75 dBm    57.9 %      19.39     1.94      0.85 V        -4.80 V
ff_cold    46 %   16.82 dBm    59.3 %      20.34     2.05      0.84 V        -4.87 V
ff_cold    47 %   16.87 dBm    60.7 %      21.31     2.17      0.83 V        -4.95 V
ff_cold    55 %   17.05 dBm    67.2 %      28.28     3.40      0.61 V        -5.41 V
=========  =====  ===========  ==========  ========  ========  ============  =======

These runs judged the phase at each corner's own VPA. At 46 % the
phase span at ss_hot with VPA 1.8 V falls below the 20 degree row, and
at 45 % the span at ff_cold is 19.39 degrees, so the clock is rated at
50 % duty. The gate-drive rows read at most 1.966 V (ff_cold, 55 %).

At 2:1 every one of the 48 points ran (no timestep failure), with the
drain at 8.46 V at most. The misses are at code 0: at ff_cold at 0 deg
(junction 0.25 V) and 180 to 315 deg (junction down to -0.31 V, off
switch Vgs -5.98 V, body -6.22 V at 225 deg), and at ss_cold at 225
and 270 deg (junction 0.10 and 0.14 V). The smaller circles were not
run again.


5. Wiring resistance and current density
========================================

The capacitance-only extraction carries none of the wiring's
resistance, so it was estimated by hand from the drawn geometry of
layout/draw.tcl and the sheet and contact resistances of the kit's
Magic extraction rules (sky130A.tech, extract section), listed below.

=========================  ==================
Layer or cut               Resistance
=========================  ==================
local interconnect         12.8 ohm/sq
metal1, metal2             0.125 ohm/sq
metal3, metal4             0.047 ohm/sq
metal5                     0.029 ohm/sq
diffusion contact (MV n+)  185 ohm a cut
mcon                       9.3 ohm a cut
via1                       4.5 ohm a cut
via2, via3                 3.41 ohm a cut
via4                       0.38 ohm a cut
=========================  ==================

The estimates enter the block benches of the switch and the bank only.
layout/wire.tcl puts a resistor named Rwire_estimate_N in series with
the drain and the source of each transistor on a named net of the
merged extraction, with the values of the Makefile (WIRE_pa_switch,
WIRE_xbank), and signoff/pa_switch.toml and signoff/xbank.toml simulate
that netlist (build/wired). The whole-circuit benches keep the merged
capacitance-only extraction.

5.1 Switch
----------

Current density (section 5.3) made the switch's wiring drawn again. It
is now eight rows of 35 fingers, each row's drain and source strap is
3 um of metal2 to metal5 stacked (metal5 2.2 um wide), and the drain
and source buses are 24 um of metal3 to metal5. The estimate for each
terminal is given below; a strap carries a current that grows along
the row, so its share is a third of its length.

=======================================  ===========
Part, one terminal                       Estimate
=======================================  ===========
straps, eight in parallel                0.008 ohm
bus, fed at its middle                   0.004 ohm
finger strips (metal1 0.23 um), 144      0.009 ohm
diffusion contacts, 28 a strip           0.046 ohm
mcon and via1 a strip                    0.007 ohm
Total                                    0.074 ohm
=======================================  ===========

With 0.074 ohm in the drain and in the source, switch_ron reads 2.41
ohm at ss_hot (``signoff sim signoff/pa_switch.toml switch --corner
ss_hot``, extracted layout with the estimate), against 2.26 ohm without
it and the 3.0 ohm row. The earlier layout (four rows of 70 fingers, 2
um straps of metal2 and metal3, 5 um metal3 buses) came to about 0.2
ohm a terminal by the same reckoning.

The new wiring adds to the drain capacitance: 1.777 pF at 1.5 V against
1.613 pF before (bench switch at tt, extracted layout). A 2 um strap
with the same stack gave 1.738 pF but only 10.6 mA a row, and buses of
metal4 and metal5 alone, 30 um wide, gave 1.786 pF. The larger shunt
capacitance widens the phase span (pa at ss_cold: 22.95 degrees
against 21.4 before, at tt 27.1 against 23.8, both with the earlier
driver) and leaves the efficiency rows met.

5.2 Bank
--------

Each bank unit reaches its switch on two 1 um tracks, the source side
on metal3 east of its MIM column and the drain side on metal4 west of
it, from the unit's MIM pair down past the bit buses to its switch in
the grid below. The tracks are long because the switch grid is
mirrored below the MIM grid, so the top MIM row pairs with the lowest
switch row. The table gives the track from the MIM tap to the middle
of the switch for each MIM row r (0 at the top), at 0.047 ohm/sq.

=====  ===============  ===============  ========  ========
Row    Source (metal3)  Drain (metal4)   Source    Drain
=====  ===============  ===============  ========  ========
0      337 um           316 um           15.8 ohm  14.8 ohm
1      258 um           237 um           12.1 ohm  11.1 ohm
2      179 um           158 um           8.4 ohm   7.4 ohm
3      100 um           79 um            4.7 ohm   3.7 ohm
=====  ===============  ===============  ========  ========

The units of every bit sit on the rows evenly, so the mean for a unit
of bits 1 to 3 is 10.25 ohm on the source side and 9.25 ohm on the
drain side, and the one unit of bit 0 (row 1) has 12.1 and 11.1 ohm.
That is about 20 ohm in series with a 10 ohm switch. The bank bench
then reads bank_q 24.5 at ss_cold (``signoff sim signoff/xbank.toml
bank --corner ss_cold --samples 0``, extracted layout with the
estimate, before the last change of the well cards; 24.5 in the
sign-off run of commit 0e38855 as well) against 50.1 without it, and
the row (at least 50) is missed from code 4 up. Three mends were tried on scaled copies
of the merged extraction, with the same bench and corner:

1. As drawn: 24.5.
2. Tracks widened to fill the column gaps (1.9 um) and doubled on
   metal3 and metal4, about a quarter of the resistance: 39.2.
3. Each switch beside its MIM pair, 1 ohm of track a unit: 48.0.

Even 1 ohm misses the row, because the switch's own 10 ohm at ss_cold
already holds the bank at 50.1. The row needs the switches placed at
their MIM pairs (one deep n-well under the MIM array) and a lower
on-resistance of the unit, which costs off-to-on capacitance ratio and
so phase span. That is a new bank, not built, and bank_q stands in
signoff/pending.

Magic's own resistance extraction of the bank (a scratch copy of
signoff/xbank.toml with parasitics "rc", ss_cold) reads a least Q of
10.4 at code 15 and 25.6 at code 0, where no unit conducts. It counts
the wells twice (its linear well capacitors beside the well cards), so
it is not the row's figure, but it shows loss beyond the unit tracks
as well. The whole-circuit benches do not see this loss, so their
efficiency is high by the bank's share; that was not measured.

5.3 Current density
-------------------

The PDK on this machine has no electromigration table. The limits
used are the open_pdks maintainers' published estimates for the
aluminium metals, scaled from other processes by thickness: 0.65 mA/um
for metal1 and metal2, 1.5 mA/um for metal3 and metal4 and 2.3 mA/um
for metal5. No temperature is given with them, and they are taken as
the limits at 105 C. No limit for a via is available, so vias are not
judged. The currents come from a scratch run of the whole circuit at
ff_cold, VPA 1.8 V, codes 0, 8 and 15, over the pa bench's window, on
the core as it stood before this section's switch, the driver rail and
the series reservoir (extracted blocks, drv_front schematic): the
switch's drain current is at most 76 mA mean and 108 mA RMS (code 0),
172 mA peak, and the clamp diode carries 2.7 mA RMS while the carrier
runs. RMS is held against the limits, which errs on the safe side for
the switch's one-way current.

==================================  ========================  ========  ========  ==========
Part                                Width and layers          Limit     RMS       Status
==================================  ========================  ========  ========  ==========
Switch strap, one row, as before    2 um metal2 and metal3    4.3 mA    27 mA     widened
Switch strap, one row, now          3 um metal2 to metal5     16.0 mA   13.5 mA   met
Switch bus (drain and vss pins),    5 um metal3               7.5 mA    108 mA    widened
as before
Switch bus, now                     24 um metal3 to metal5    127 mA    108 mA    met
Switch finger strip                 0.23 um metal1            0.15 mA   0.75 mA   not met
Clamp drain sheet                   20 um metal3              30 mA     2.7 mA    met
Clamp cathode ring and spine        2.3 um metal2, two sides  3.0 mA    2.7 mA    met
==================================  ========================  ========  ========  ==========

The finger strips are the metal1 that the kit's device generator draws
over each drain and source strip. They carry the current of their two
fingers, 0.75 mA RMS on the mean, to the strap, and miss the metal1
estimate five times over; a wider strip adds drain capacitance and
needs the generator's strip widened, which is not done. signoff/pending
lists it.
