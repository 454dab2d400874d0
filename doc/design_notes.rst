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

2. Simulation time
==================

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
schematics; they were not rerun with the drawn clamp. The pa bench runs all 16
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
