========================
alnico-swing datasheet
========================

1. Description
==============

alnico-swing is a 915 MHz continuous class-E power amplifier core for
the UHF RFID reader radio in SKY130. A chain of three 1.8 V inverters
and a gated last stage, on its own rail 0.07 to 0.11 V below the vdrv
pin while the carrier runs (drv_rail), drives a 2800 um
nfet_g5v0d10v5 switch in four amplitude slices (section 8), whose
off-state drain
capacitance (1.78 pF at 1.5 V and 1.67 pF at 5 V, bench switch at tt,
extracted layout) is the class-E shunt capacitor. The series load holds
a 13.7 nH coil (off the core), a 4-bit binary-weighted MIM bank and a
20 pF MIM capacitor C_fix. The code steps the series reactance by
26.7 ohm (bench bank at tt, extracted layout: -58.5 to -31.8 ohm), and
the output phase moves by 21 to 25 degrees over the corners while the
power changes by at most 2.4 dB over the codes. A 4.17 nH coil (off the core) and the
0.8 pF MIM capacitor C_m take the 50 ohm load to about 47 ohm; with the
bank's own wiring to the substrate the drain sees 20 to 29 ohm over the
codes at tt (section 6).

Each bit unit is a MIM Ca, a 330 um thick-oxide switch and a MIM Cb.
Three MIM strings form the base capacitor across the bank: A from xmid
to the p-well, then B1 and B2 in series to xin, so the p-well is held
at the bank's RF midpoint and the xin side's DC (VPA, through the coil)
is shared by two MIMs. The switches sit in one isolated p-well. Their gates, sources, drains, the
p-well and the deep n-well are each fed through res_high_po resistors
with time constants of at least 100 ns, so every terminal follows the
RF swing and only the DC bias sets the junctions. An on bit has its
gate at vcode and its source and drain at v_lo (vcode/3). An off bit
has its gate at 0 and its source and drain at v_hi (0.83 vcode), which
keeps the junctions reverse-biased and the body within 5.5 V of the
channel at both ends of the code rail.

A peak clamp holds the drain when the clock stops. A 200 um^2 p+ to
n-well 11 V diode leads from the drain to a 25.5 pF MIM reservoir, two
groups of 28 units of 30 um in series to vss with their midpoint held
at half the reservoir by a 2 x 250 kohm divider, and a 100 kohm bleed to
vcode discharges it. No MIM of the reservoir then depends on vcode for
its range (section 3.5). While the carrier
runs the reservoir rests near the running peak less a diode drop, so
the clamp is idle. A real-number model of the core, built by Verilator
from tables of block runs, gives the phase within 0.48 degrees of the
transistors at tt (model bench on commit a675c56, section 8.4) with
drv_last as its schematic and the switch, bank and clamp extracted. The
drawn drv_last delays the carrier phase by several degrees, and the
model was not compared with it.

2. Pins
=======

The core has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - clk
     - input
     - 0 to vdrv, 915 MHz
     - Carrier clock, 50 ohm source, 2 kohm to vss on the core. Must idle low
   * - code0 to code3
     - input
     - 0 or vcode, static
     - Phase code, binary, code0 the LSB
   * - amp0 to amp3
     - input
     - 0 or vdrv
     - Amplitude code, binary, amp0 the LSB; sampled only while the switch is off (section 8)
   * - drain
     - RF
     - see section 4
     - Switch drain, to the DC feed choke and the series coil
   * - xin
     - RF
     - see section 4
     - Bank side of the series coil
   * - xout
     - RF
     -
     - Bank output, to the match coil
   * - rfout
     - RF
     - 50 ohm
     - Output, with the shunt capacitor C_m
   * - vdrv
     - supply
     - 1.62 to 1.98 V
     - Pre-driver, through drv_rail (5 ohm and a bleed of 0.5 to 17 mA)
   * - vcode
     - supply
     - 3.0 to 3.6 V
     - Code rail and bank bias
   * - vss
     - ground
     -
     -

The PA supply VPA (1.2 to 1.8 V) reaches the drain only through the DC
feed choke, which is off the core with the two other coils.

3. Operating conditions
=======================

The core holds its figures over the conditions below. The corners of
section 5 sit at their ends.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - PA supply VPA
     - 1.2 to 1.8 V
   * - Pre-driver supply vdrv
     - 1.62 to 1.98 V
   * - Code rail vcode
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 105 C
   * - Clock
     - 915 MHz, 0 to vdrv, 50 ohm source, 100 ps edges, idles low
   * - Clock duty
     - 50 %; at 46 % the phase span at ss_hot with VPA 1.8 V is below the 20 degree row (section 3.6)
   * - Load
     - 50 ohm; device ranges hold to VSWR 1.5:1 at ss_cold only (section 3.7)
   * - Supply order
     - any order for the device ranges; vcode in range before the clock starts for the figures (section 3.5)
   * - Code pins
     - static, 0 or vcode; steps under carrier as in section 3.4

3.1 Clock and code
------------------

The clock must idle low. Three inversions in drv_front and one in
drv_last then hold the switch off, and the choke carries no current,
so the drain rests at VPA. The code pins are static while the carrier
runs. A code step moves the bank's bias with time constants of 100 to
300 ns, so the phase settles in 281 ns at tt (section 5).

3.2 Carrier stop and drain clamp
--------------------------------

The clock may stop at any cycle, idle low. The drain clamp then catches
the ring of the choke and series-coil current. Bench stop runs the whole
circuit at VPA 1.8 V twice at each corner: a step of the code from 15 to
0 followed 100 ns later by a clock stop, and a VPA step from 1.2 to
1.8 V followed by a stop. The table gives the peak drain voltage of each
run, from the stop bench of the clean-clone sign-off run of commit 0e38855 (before the amplitude slices) (``signoff sim
signoff/alnico_swing.toml stop --corner CORNER`` runs one corner) with
the netlists of section 5, against the project's own 7.5 V row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 15 to 0, then stop
     - VPA step, then stop
   * - tt
     - 6.21 V
     - 6.14 V
   * - ss_hot
     - 5.73 V
     - 5.43 V
   * - ss_cold
     - 5.94 V
     - 5.80 V
   * - ff_cold
     - 6.43 V
     - 6.25 V

In these runs the clamp's reservoir MIM holds at most 2.70 V (either
of its two groups), any bank MIM at most 3.84 V and the clamp diode at
most 5.92 V in reverse.

3.3 Clock stuck high
--------------------

A clock that stays high holds the switch on, and the choke then carries
the switch's saturation current from VPA. This state is outside the
operating conditions. The table gives the VPA current at code 8 from
bench stuck (``signoff sim signoff/alnico_swing.toml stuck --corner
CORNER`` on commit 1d82d90) on the extracted switch, driver and bank, with the gate at
the chain's idle rail (1.773 V at tt, 1.610 V at ss_hot, 1.617 V at
ss_cold and 1.908 V at ff_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - VPA
     - Current
   * - tt
     - 1.5 V
     - 269 mA
   * - ss_hot
     - 1.2 V
     - 163 mA
   * - ss_cold
     - 1.8 V
     - 209 mA
   * - ff_cold
     - 1.8 V
     - 397 mA

3.4 Code steps under carrier
----------------------------

The code may change while the carrier runs, but the bank's junctions
are then not held reverse-biased. Bench codestep steps the code from
15 to 0 and from 0 to 15 at 300 ns, carrier on, VPA 1.8 V at every
corner, and runs 1.7 us after each step until the bias has settled.
After the step to 0 the off-going bits open while their source and
drain still sit near v_lo, and a junction is briefly forward-biased.
The table gives the worst over each run (codestep in the clean-clone
sign-off run of commit 0e38855 (before the amplitude slices), extracted blocks); the body, Vgs and MIM figures stay in range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Junction, 15 to 0 (V)
     - Junction, 0 to 15 (V)
     - Body, least (V)
     - Vgs, least (V)
     - MIM, largest (V)
   * - ss_cold
     - -0.13
     - 0.34
     - -4.11
     - -3.97
     - 3.05
   * - ff_cold
     - -0.10
     - 0.34
     - -5.16
     - -4.99
     - 3.82

The project's own row step_junction_bias (at least 0.3 V) is therefore
missed and listed in signoff/pending; a sequenced bias that met it on a
scratch copy is not built (doc/design_notes.rst, section 1.20). ``make
codestep`` runs tt and ss_hot, recorded on the earlier core in the same
section.

3.5 Supply order
----------------

The device ranges hold in any order of the supplies. With VPA at
1.8 V and the clock running, bench supply holds vcode at 0, 0.5 and
1.5 V and then at the corner's value, 500 ns each with 20 ns ramps, fed
through 2 ohm and 2 nH, at code 0. The table gives the worst over the
four levels (``signoff sim signoff/alnico_swing.toml supply --corner
CORNER``, extracted blocks; ff_cold and ss_cold from the sign-off run
of commit 0e38855 (before the amplitude slices), tt and ss_hot from the ``make supply-corners`` run of
doc/design_notes.rst section 1.19).

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM, largest (V)
     - Body, least (V)
     - Vgs, least (V)
     - Junction, least (V)
     - Clamp diode (V)
   * - tt
     - 3.49
     - -4.19
     - -4.33
     - -0.73
     - 4.74
   * - ss_hot
     - 3.20
     - -3.39
     - -3.51
     - -0.59
     - 4.09
   * - ss_cold
     - 3.17
     - -3.33
     - -3.62
     - -0.83
     - 5.08
   * - ff_cold
     - 3.39
     - -4.43
     - -4.78
     - -0.84
     - 4.78

Every MIM and bank device stays in its range, rows supply_mim,
supply_body, supply_vgs_low and supply_clamp_diode at ff_cold and
ss_cold. With vcode below its range the bank's junctions are forward
by up to 0.84 V, so the figures of section 5 need vcode in range and
settled before the clock starts, and until it stops. The deep n-well
settles through its 100 kohm against about 9 pF of well junction, a
time constant near 1 us by hand estimate, so vcode should be in range
5 us before the clock starts; that time was not measured. At power-down
the clock stops first; if vcode falls first, the junctions conduct but
no device leaves its range. A falling vcode under carrier was not run.

The vcode pin sinks 0.07 to 0.10 mA on the mean with vcode at 0 (the
bleed and the wells' forward current), 0.18 to 0.47 mA at peak. In
range it sources 0.30 to 0.50 mA into the v_hi and v_lo divider, and
up to 1.0 mA while it ramps to its value. The reservoir returns its RF
current to vss, not to vcode (supply bench at the four corners).

3.6 Clock duty
--------------

The switch conducts for the clock's high time, so the clock's duty
moves every code's phase and changes the span. ``make duty`` runs the
pa bench at 45 and 55 % at the four corners, and ff_cold was run at 46
and 47 % as well (extracted blocks, on commit d585a7f with the switch
of 02aec0a, before the series reservoir of the clamp, which moved the
pa figures by under 0.01 V; doc/design_notes.rst, section 4.3). These
runs judged the phase at each corner's own VPA, where at 45 % the span
at ff_cold is 19.39 degrees, below the 20 degree row, while tt, ss_hot
and ss_cold keep 20.9, 22.1 and 20.9 degrees. At 46 % the phase span
at ss_hot with VPA 1.8 V falls below the 20 degree row, so the clock is
rated at 50 % duty. The largest phase step grows with the duty, to
3.86 degrees at ss_hot and 55 %. The figures of every run are in
doc/design_notes.rst, section 4.3.

3.7 Load mismatch
-----------------

``make vswr`` runs codes 0, 8 and 15 at ff_cold and ss_cold, VPA 1.8 V,
with eight loads on the VSWR 2:1 circle (series elements at 915 MHz) in
place of the 50 ohm load (run on the same netlists as the duty runs of
section 3.6). The drain stays at or under 8.46 V at every
point, against 10 V, but at code 0 the bank leaves its ranges: at
ff_cold the junction falls to -0.31 V, an off switch's Vgs to -5.98 V
and its body to -6.22 V (28 - j15 ohm), and at ss_cold the junction
falls to 0.10 V. On the earlier core, runs on the 1.5:1 circle held
every range at ss_cold, and ff_cold missed the body range even at
1.2:1 (-5.55 V). The core is therefore rated for a 50 ohm load, with
device ranges held to 1.5:1 at ss_cold only; 2:1 needs less RF across
each off bank switch (two stacked switches a bit), which is not built.
The table of every point is in doc/design_notes.rst, sections 4.2 and
4.3.

4. Off-core components
======================

The benches model the off-core coils as follows, and the figures of
section 5 hold for these values.

.. list-table::
   :header-rows: 1

   * - Component
     - Value
     - Model
   * - DC feed choke
     - 25 nH
     - Parallel resistance Q wL with Q 8 at 915 MHz, 1 ohm series DC resistance
   * - Series coil
     - 13.7 nH
     - Series resistance wL/Q, Q 40
   * - Match coil
     - 4.17 nH
     - Series resistance wL/Q, Q 40
   * - Load
     - 50 ohm
     -

The figures hold with no capacitance added at the pins. Capacitance at
xin, such as a pad's or a long route's, raises the drain peak at VPA
1.8 V.

5. Performance
==============

The table gives the worst value over the 16 codes at each corner of the
specification, from the pa runs of ``signoff run
signoff/alnico_swing.toml`` in the clean-clone run of .ci/run on
commit 0e38855, before the amplitude slices (``signoff sim
signoff/alnico_swing.toml pa --corner CORNER`` prints the same for one
corner). The README gives the same rows at amplitude code 15 from the
pa runs of the clean-clone run of commit 1eb9a2f, with the sliced switch drawn and drv_last
on its schematic. The largest change is at ss_cold, where the output at
code 8 fell from 15.85 to 15.07 dBm and the least efficiency from 50.5
to 46.7 %, most likely because each leg's switching pfet now pulls up through the
leg's enable pfet; every row stays met. pa_switch, drv_last, xbank
and drain_clamp are simulated as their extracted layouts, and drv_rail
and drv_front as their schematics (section 9). The
corners are tt (VPA 1.5 V, vdrv 1.8 V, vcode 3.3 V, 27 C), ss_hot
(1.2 V, 1.62 V, 3.0 V, 105 C), ss_cold (1.8 V, 1.62 V, 3.0 V, -40 C) and
ff_cold (1.8 V, 1.98 V, 3.6 V, -40 C). Each corner also runs at VPA
1.8 V, and a figure is the worst of both runs, except the output power
at code 8, taken at the corner's own VPA. The peak drain voltage is
taken at VPA 1.8 V at every corner, ring-down after the clock stop
included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Output power, code 8 (dBm)
     - at least 13 at tt
     - 15.45
     - 12.21
     - 15.85
     - 17.86
     - pa, extracted
   * - Output power, least over codes (dBm)
     - at least 8.5
     - 14.64
     - 11.58
     - 15.24
     - 16.98
     - pa, extracted
   * - Drain efficiency, least over codes (%)
     - 40 at tt, 30
     - 58.7
     - 46.6
     - 50.5
     - 63.9
     - pa, extracted
   * - Phase span (deg)
     - at least 20
     - 24.0
     - 22.8
     - 24.7
     - 24.2
     - pa, extracted
   * - Smallest phase step (deg)
     - at least 0
     - 0.80
     - 0.75
     - 0.77
     - 0.85
     - pa, extracted
   * - Largest phase step (deg)
     - at most 4
     - 2.90
     - 3.13
     - 2.96
     - 2.59
     - pa, extracted
   * - Peak drain voltage at VPA 1.8 V (V)
     - at most 7.5
     - 6.41
     - 5.74
     - 6.06
     - 6.60
     - pa, extracted
   * - Least bank junction reverse bias (V)
     - at least 0.3
     - 0.68
     - 0.64
     - 0.62
     - 0.77
     - pa, extracted
   * - Highest off bank switch Vgs (V)
     - at most 0.4
     - -0.86
     - -1.02
     - -0.88
     - -0.94
     - pa, extracted
   * - Bank switch Vgs or Vgd, least (V)
     - at least -5.5
     - -4.54
     - -3.84
     - -3.97
     - -4.97
     - pa, extracted
   * - Bank body below source or drain, least (V)
     - at least -5.5
     - -4.71
     - -3.97
     - -4.11
     - -5.15
     - pa, extracted
   * - Voltage across any MIM, largest (V)
     - at most 5.0
     - 3.38
     - 2.92
     - 2.96
     - 3.80
     - pa, extracted
   * - Clamp diode reverse voltage at VPA 1.8 V (V)
     - at most 11
     - 5.79
     - 4.83
     - 5.19
     - 6.04
     - pa, extracted
   * - Gate drive 1.8 V devices, largest abs(Vds) (V)
     - at most 1.98
     - 1.840
     - 1.731
     - 1.883
     - 1.951
     - pa, extracted
   * - Gate drive 1.8 V devices, largest abs(Vgs) (V)
     - at most 1.98
     - 1.819
     - 1.659
     - 1.673
     - 1.951
     - pa, extracted
   * - Gate drive 1.8 V devices, largest abs(Vgd) (V)
     - at most 1.98
     - 1.834
     - 1.663
     - 1.673
     - 1.960
     - pa, extracted

The total supply power at tt and code 8 is 81.3 mW, against the 100 mW
limit, of which drv_rail's bleed takes about 10 mW. The last eight rows
are the project's own bias and device-range rows. The three gate-drive
rows take every nfet_01v8 and pfet_01v8 of drv_front, drv_last and
drv_rail's bleed over the whole run, key-up and ring-down included,
each terminal from its node and each pfet against the chain's rail as
it moves (doc/design_notes.rst, section 1.18). The phase rows judge
each corner at its own VPA, where the span is 25.2, 25.9, 24.7 and
24.2 degrees; the table gives the worst of both runs.

The pa bench also prints three figures that no row judges, each per
code over the window of the last 20 carrier cycles:

- zvs_v, the drain voltage at the switch's turn-on, the instant its
  gate rises through the threshold, the highest of the window's 20
  turn-ons. The threshold comes from the same run: a one-finger copy
  of the switch's device (10 um, L 0.5 um, drain at 0.1 V, not
  connected to the core) is swept by a dc analysis before the
  transients, and the threshold is its gate voltage at 100 nA x W/L
  (switch_vth_v: 0.78 V at tt, 0.73 V at ss_hot, 0.93 V at
  ss_cold and 0.82 V at ff_cold).
- h2_dbc and h3_dbc, the second and third harmonics of rfout against
  its fundamental.

The table gives their range over the codes and both runs of each
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - zvs_v (V)
     - 0.58 to 1.83
     - 0.58 to 1.46
     - 0.75 to 1.55
     - 0.68 to 2.60
   * - h2_dbc (dBc)
     - -17.3 to -14.0
     - -16.6 to -14.1
     - -15.2 to -13.6
     - -18.2 to -13.9
   * - h3_dbc (dBc)
     - -29.8 to -27.5
     - -30.3 to -28.0
     - -29.8 to -28.0
     - -29.1 to -27.3

The switch therefore turns on at zero voltage only near the middle and
top of the code range: zvs_v is highest at the lowest codes, where the
drain has not rung down to zero when the gate rises, and the core is
better described as switching near zero voltage. The output network
filters little at 2 and 3 f0 and no harmonic filter is on the core.
The highest output power of the core is 19.03 dBm (ff_cold), and the
highest harmonic powers at rfout over every corner and code are
+3.2 dBm at 2 f0 and -8.3 dBm at 3 f0, so a -30 dBm spurious limit
needs at least 33.2 dB of off-core attenuation at 2 f0 and 21.7 dB at
3 f0.

The switch and bank figures of their own sign-off include a hand
estimate of the wiring resistance, which the capacitance-only
extraction leaves out (doc/design_notes.rst, section 5): 0.074 ohm in
the switch's drain and in its source, for switch_ron 2.41 ohm at
ss_hot, and about 20 ohm on each bank unit's tracks, for bank_q 24.5 at
ss_cold against the project's own 50. The bank's row is therefore
missed and listed in signoff/pending. The whole-circuit figures of
this section do not include that estimate, so their efficiency is
high by the bank's share of the loss, which was not measured.

The phase after a code step from 7 to 8 takes 281 ns at tt to come
within 2 degrees of its final value (``signoff sim
signoff/alnico_swing.toml step --corner tt``), against the 40 ns
stretch target, because the bank bias settles with time constants of
100 to 300 ns and the lower bits turn off before the top bit turns on.
The stretch row gates nothing and is listed in signoff/pending.

The plots of phase, output power and drain efficiency against code
were drawn by doc/plots/plots.tcl from the pa runs of the table above
(own VPA of each corner).

.. image:: plots/phase.png
.. image:: plots/power.png
.. image:: plots/efficiency.png

The drain and output waveforms at code 8 (pa at tt) and the phase after
a code step from 7 to 8 (step at tt) were drawn by doc/plots/runs.tcl
from the runs of the same sign-off run, on the extracted switch,
driver, bank and clamp.

.. image:: plots/waveform.png
.. image:: plots/step.png

6. Design set against simulation
================================

The ideal design set of design/classe.tcl (``make design``: VPA 1.5 V,
16 dBm, loaded Q 3.2) is set against the simulated core at code 8 and
tt in the table below. The drain load and the shunt capacitance come
from the block runs of the model bench (``signoff sim
signoff/alnico_swing.toml model --corner tt``): the load is the series
coil, the bank's T network from bench/bank_ports.sp and the match, seen
from the drain at 915 MHz, and the shunt capacitance is the switch's
c_dd at 1.5 V with its gate off plus the clamp diode's at its running
reservoir level. Peak, power and efficiency come from the pa bench at tt
of the sign-off run. Every simulated figure is on the extracted switch,
driver, bank and clamp.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Ideal
     - Simulated, code 8, tt
     - Run
   * - Load resistance R at the drain
     - 32.6 ohm
     - 26.1 ohm
     - model bench tables (bank_ports, harness)
   * - Shunt capacitance at the drain
     - 0.98 pF
     - 1.90 pF (switch 1.78 pF, clamp 0.12 pF)
     - switch at tt at 1.5 V (extracted), clamp_cdrain at tt
   * - Excess reactance X at the drain
     - 37.6 ohm
     - 29.6 ohm
     - model bench tables (bank_ports, harness)
   * - Peak drain voltage while running
     - 5.34 V
     - 5.52 V
     - pa, extracted
   * - Output power
     - 16.0 dBm
     - 15.62 dBm
     - pa, extracted
   * - Drain efficiency
     - 100 %
     - 66.0 %
     - pa, extracted

The switch's own drain capacitance is 1.6 times the classic shunt
capacitor, because its on-resistance must stay near 1.4 ohm, so the
zero-voltage window sits at a lower R and X than the classic set. The
bank's wiring and wells to the substrate form the shunt arm of its T
network and lower R further. Over the codes the drain sees 20.1 to
28.8 ohm and 12.9 to 36.6 ohm of reactance at tt (same tables). The
efficiency below the ideal's 100 % is lost in the switch's
on-resistance and transitions, the coils and the choke's feed; no run
breaks it down.

7. Real-number model
====================

The model (model/alnico_swing_model.sv, synthesisable-style
SystemVerilog built by Verilator with ``make model``) maps VPA and code
to the output's amplitude and phase. It integrates the state equations
below over carrier cycles, with a fixed fourth-order Runge-Kutta step
of 1/4096 of a cycle, until no state moves by more than 1 uV (a current
counted over 10 ohm) from one cycle to the next, and takes amplitude
and phase from the fundamental of v_out over that cycle, against the
clock's fundamental. The clamp's reservoir is set once a cycle, by a
Newton step, to the level at which the diode's mean current feeds the
bleed. A code takes 21 to 28 cycles to settle.

.. list-table::
   :header-rows: 1

   * - State
     - Equation
   * - i_choke
     - L_choke di_choke/dt = VPA - v_feed, with v_feed after the 1 ohm
       DC resistance and the Q resistance across the choke
   * - v_drain
     - (c_dd + c_clamp) dv_drain/dt - c_dg dv_gate/dt = i_feed -
       i_switch - i_clamp - i_series
   * - v_gate
     - (c_gg + c_out) dv_gate/dt - c_gd dv_drain/dt = i_driver +
       c_in dv_drive/dt
   * - i_series
     - L_s di_series/dt = v_drain - (R_s + r_bank) i_series - v_bank -
       v_center
   * - v_bank
     - c_bank dv_bank/dt = i_series
   * - v_well
     - c_well dv_well/dt = i_series - i_match
   * - v_fix
     - c_fix dv_fix/dt = i_match
   * - i_match
     - L_m di_match/dt = v_center - v_fix - (r_fix + R_m) i_match - v_out
   * - v_out
     - C_m dv_out/dt = i_match - v_out / R_load

Here v_center = v_well + r_well (i_series - i_match) is the middle of
the bank's T network, v_drive is drv_last's input, and the switch and
driver figures are read from their tables at the present gate, drain
and input voltages. The tables come from the block runs below, which
the model bench runs itself at the corner, through the corner's models
and netlists, in its own run folder.

.. list-table::
   :header-rows: 1

   * - Table
     - Block run
     - Grid
   * - Clock and drv_last input over one cycle
     - bench/drive.sp
     - 1024 points
   * - drv_last output current, c_out and c_in
     - bench/driver.sp
     - input -0.2 to 2.2 V, output -0.6 to 2.6 V, by 0.05 V (0.1 V for
       the capacitances)
   * - Switch drain current, c_dd, c_dg, c_gg and c_gd at each
       amplitude code
     - bench/switch_clamp.sp, one sweep a slice
     - gate -0.4 to 2.4 V by 0.05 V, drain -1.5 to 9.5 V by 0.1 V
       (0.1 V and 0.25 V for the capacitances)
   * - Clamp diode current and capacitance, bleed
     - bench/switch_clamp.sp
     - drain less reservoir -10 to 3 V by 0.02 V
   * - Bank T network per code, C_m
     - bench/bank_ports.sp
     - the 16 codes, at 915 MHz
   * - Coils, their Q, and the load
     - bench/harness.spice
     -

The model bench then runs the pa deck at the 16 codes and compares. The
table gives both at tt, from the model bench of the clean-clone sign-off
run of commit 0e38855 (before the amplitude slices) (pa deck and block runs on the extracted switch, driver, bank
and clamp, drv_rail and drv_front as schematics). The model bench now
takes drv_last as its schematic, and the model was not compared with
the drawn drv_last (section 8.4). The phase error is
0.07 to 0.57 degrees, within the 1.5 degree row, and the amplitude is
0.5 to 0.7 % above the transistors'. drv_last's tables are taken on the
chain's rail at its mean over the drive run's cycle (1.721 V at tt),
which bench/drive.sp reports and bench/model.tcl hands to
bench/driver.sp. The whole model bench takes about
2 min 40 s on two cores.

.. list-table::
   :header-rows: 1

   * - Code
     - Phase, model (deg)
     - Phase, transistors (deg)
     - Phase error (deg)
     - Amplitude, model (V)
     - Amplitude, transistors (V)
     - Power, model (dBm)
     - Power, transistors (dBm)
   * - 0
     - 17.554
     - 18.073
     - 0.518
     - 2.1851
     - 2.1753
     - 16.790
     - 16.750
   * - 1
     - 14.607
     - 15.175
     - 0.568
     - 2.1607
     - 2.1497
     - 16.692
     - 16.648
   * - 2
     - 11.803
     - 12.376
     - 0.573
     - 2.1209
     - 2.1096
     - 16.530
     - 16.484
   * - 3
     - 9.486
     - 10.040
     - 0.554
     - 2.0799
     - 2.0690
     - 16.361
     - 16.315
   * - 4
     - 7.108
     - 7.607
     - 0.499
     - 2.0324
     - 2.0214
     - 16.160
     - 16.113
   * - 5
     - 5.193
     - 5.637
     - 0.445
     - 1.9927
     - 1.9807
     - 15.989
     - 15.936
   * - 6
     - 3.293
     - 3.679
     - 0.386
     - 1.9510
     - 1.9390
     - 15.805
     - 15.752
   * - 7
     - 1.794
     - 2.130
     - 0.336
     - 1.9182
     - 1.9056
     - 15.658
     - 15.601
   * - 8
     - 0.290
     - 0.579
     - 0.289
     - 1.8845
     - 1.8724
     - 15.504
     - 15.448
   * - 9
     - -1.126
     - -0.883
     - 0.243
     - 1.8528
     - 1.8405
     - 15.357
     - 15.299
   * - 10
     - -2.349
     - -2.142
     - 0.207
     - 1.8256
     - 1.8134
     - 15.228
     - 15.170
   * - 11
     - -3.487
     - -3.312
     - 0.175
     - 1.8005
     - 1.7880
     - 15.108
     - 15.047
   * - 12
     - -4.534
     - -4.387
     - 0.147
     - 1.7771
     - 1.7652
     - 14.994
     - 14.936
   * - 13
     - -5.520
     - -5.401
     - 0.119
     - 1.7558
     - 1.7435
     - 14.889
     - 14.829
   * - 14
     - -6.423
     - -6.328
     - 0.095
     - 1.7359
     - 1.7242
     - 14.791
     - 14.732
   * - 15
     - -7.231
     - -7.158
     - 0.073
     - 1.7186
     - 1.7068
     - 14.703
     - 14.644

.. image:: plots/model.png

The specification compares the model at tt alone. The same bench was
also run once at the other corners, outside sign-off (``signoff sim
signoff/alnico_swing.toml model --corner CORNER``, each at its own VPA),
with the results below. Those runs were made with the driver rail but
before the switch's straps were restacked and the clamp's reservoir
was put in series to vss, and were not repeated on this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - VPA
     - Phase error over the codes (deg)
     - Amplitude, model against transistors
   * - ss_hot
     - 1.2 V
     - 0.02 to 1.20
     - +0.7 to +1.3 %
   * - ss_cold
     - 1.8 V
     - 0.14 to 2.48
     - -0.1 to +1.2 %
   * - ff_cold
     - 1.8 V
     - 0.00 to 0.09
     - 0.0 to +0.6 %

Before the driver rail (doc/design_notes.rst, section 1.18) the errors
were 0.03 to 0.44 degrees at ss_hot and 0.35 to 0.79 at ss_cold. With
it they grew at the low codes (largest at code 0 at both corners), so
the model no longer holds 1.5 degrees at ss_cold. The model takes
drv_last's tables at the rail's mean over a cycle and does not follow
the rail's ripple through the cycle; whether that is the cause was not
run down.

An ideal switch and a loss-free choke at a loaded Q of 100 give back
0.5768 VDD^2/R and a 3.562 VDD peak within 0.1 % and 0.4 %, and a
doubled VPA four times the power (tests/model.test).

8. Amplitude mode
=================

The switch is split into four slices of 8, 40, 80 and 152 fingers on one
drain and one source, and every row of the drawn switch holds one, five,
ten and 19 of them. Each slice's gate is driven by its own leg of
drv_last, a NOR of the drive and the slice's disable, so the amplitude
code amp[3:0] sets how much of the switch conducts. A disabled slice
holds its gate at vss through a hold nfet and keeps its drain
capacitance on the drain, so the class-E shunt element does not change
with the code, and the output falls as the on-resistance rises.
Amplitude code 15 is the whole switch, and every figure of sections 3
to 7 is taken there. Amplitude code 0 holds every slice off and stops
the carrier, as a clock stop does.

8.1 Amplitude pins
------------------

Each amplitude pin enters through an inverter of thick-oxide devices on
the chain's rail, so no 1.8 V device sees the pin's vdrv level, then a
low-pass filter of 5 k and 32 fF and a 1.8 V buffer, and then a latch
clocked by drv_last's own input. The filter keeps the pin's edge,
coupled through the thick-oxide inverter, off the buffer's gate. The
latch is transparent only while the drive holds the switch off, so
amp[3:0] is sampled only while the switch is off, and a change takes
effect at the next turn-on. With the clock idle low the latches are
transparent, and with the clock stuck high no change takes effect. A
change that reaches a latch as it closes still reaches the leg after
the switch has turned on and cuts that cycle's gate pulse short. The
filter delays a pin's edge, so at ff_cold an edge at the clock's rise
reaches the latch after it has closed, while at ss_cold it can arrive as
the latch closes (section 8.3).

8.2 Amplitude codes
-------------------

The amp bench (bench/amp.sp) runs the whole core at the 16 amplitude
codes at phase code 8, each from its own operating point with 100
carrier cycles, as the pa bench runs the phase codes. The table gives
the amplitude rows and the AM-PM at each corner's own VPA, from the amp
runs of the clean-clone .ci/run of commit 1eb9a2f (``signoff sim
signoff/alnico_swing.toml amp --corner CORNER`` prints one corner),
with drv_last on its schematic and the switch, bank and clamp
extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Code 15 less code 1, amp_range (dB)
     - at least 12
     - 20.30
     - 21.45
     - 22.41
     - 19.31
   * - Least step from code 1 to 15, amp_monotonic (dB)
     - at least 0
     - 0.054
     - 0.102
     - 0.048
     - 0.037
   * - Code 0 against code 15, amp_off (dBc)
     - at most -40
     - -70.9
     - -65.2
     - -72.3
     - -76.1
   * - AM-PM over codes 1 to 15 (deg)
     - printed
     - 27.2
     - 34.5
     - 33.4
     - 21.2
   * - Drain efficiency at code 1 (%)
     - printed
     - 6.2
     - 4.8
     - 4.1
     - 7.5

Every code at every corner meets the rows of the amplitude mode. The
largest step, 11.7 to 12.9 dB, is the one from code 1 to code 2, and
codes 1 to 3 run at 4 to 41 % efficiency. Code 1's phase lies 9 to 16
degrees above code 2's, where the model bench on commit e0d1ef0, before
slice 0's pull-up was strengthened (design notes section 1.25), gave
code 1 within 0.2 degrees of code 2 at tt. At VPA 1.8 V the drain peak
over every code is at most 6.48 V (ff_cold), and no 1.8 V device of the
drive exceeds 1.975 V (ff_cold, slice 0's pulldown at code 1).

8.3 Amplitude steps under carrier
---------------------------------

The ask bench (bench/ask.sp) runs the carrier at phase code 8 and VPA
1.8 V through the amplitude codes 15, 1, 15, 0 and 15, each held until
the output's envelope moves by less than 0.5 % over five cycles. Each
change is made while clk is high, 40 to 120 ps before the drive falls
or at the clock's rise if that is later. The table gives the figures of
``signoff sim signoff/alnico_swing.toml ask --corner CORNER`` at ff_cold
and ss_cold (the corners of its rows in sign-off) and of ``make
ask-corners`` at tt and ss_hot, on commits 174c282 and e78f9e2, which
hold the same drv_last (the ask runs of the clean-clone .ci/run of
commit 1eb9a2f give the same figures at ff_cold and ss_cold), with
drv_last on its schematic and the switch, bank and clamp extracted. The 10 to 90 % time
is that of the output's envelope, the fastest and the slowest of the
four steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Peak drain voltage (V)
     - 6.25
     - 5.65
     - 5.72
     - 6.47
   * - Bank junction bias, least (V)
     - 0.78
     - 0.71
     - 0.71
     - 0.90
   * - Bank switch Vgs, least (V)
     - -3.65
     - -3.21
     - -3.21
     - -4.03
   * - Voltage across a MIM, largest (V)
     - 3.07
     - 2.72
     - 2.72
     - 3.42
   * - Gate drive, largest \|Vds\|, \|Vgs\|, \|Vgd\| (V)
     - 1.842, 1.838, 1.844
     - 1.677, 1.669, 1.681
     - 1.799, 1.690, 1.702
     - 1.975, 1.977, 1.979
   * - Shortest gate pulse (ps), against the usual
     - 342, 538
     - 224, 528
     - 370, 515
     - 531, 541
   * - Envelope 10 to 90 % (ns)
     - 0.61 to 2.66
     - 0.61 to 2.19
     - 0.55 to 2.60
     - 0.61 to 2.66

At ff_cold the filtered pin edge reaches the latches after they have
closed, and every pulse is whole. At the other corners an edge at the
clock's rise reaches a latch as it closes and cuts one pulse of the
step to between 224 and 370 ps; a whole pulse at every corner is listed
in signoff/pending (design notes section 1.25). The gate drive at
ff_cold is within 5 mV of the 1.98 V row.

After a step to code 0 every slice's gate stays low from two cycles
after the step on drv_last's schematic (the stop bench's check, which
passes at ss_hot and ss_cold on commit 174c282), and the drain clamp
holds the ring. On drv_last's extraction the two-cycle bound is missed
at tt and ss_cold (section 9). The stop bench adds a step of the
amplitude code from 15 to 0 under carrier (section 3.2).

8.4 Model against transistors
-----------------------------

The model bench at tt runs the amp deck beside the pa deck and the model
at phase code 8 over amplitude codes 1 to 15 (code 0 has no carrier and
is judged by amp_off). For each code it runs the drive bench with only
that code's legs enabled and takes drv_last's tables at that code's rail
(doc/design_notes.rst, section 1.23). The switch's tables of each code
are composed from four sweeps of bench/switch_clamp.sp, each of one
slice's gate with the other gates at vss. A code's switch is the switch
with every gate low plus what each enabled slice's gate adds to it, and
the wiring between two enabled gates is taken out of c_gg, because both
gates move together. Each gate thus keeps its own wiring from the
extraction, where slice 0 (8 of the 280 fingers) has about 14 fF of
gate wiring to vss and 16 fF to slice 2's gate in the merged netlist.

The table gives the figures of the model bench at tt (``signoff sim
signoff/alnico_swing.toml model --corner tt``, commit a675c56), with
drv_last on its schematic and the switch, bank and clamp extracted.
The drawn drv_last delays the carrier phase by several degrees, and the
model was not compared with it. model_amp_db is met at 0.23 dB and
model_amp_phase at 1.40 degrees (code 3). model_phase over the 16
phase codes at amplitude code 15 is 0.48 degrees in the same run. Slice 0's pull-up is about twice its
share of drv_last's pull-ups while its pulldown is in proportion
(design notes section 1.25), so the model scales the driver's sourcing current by the
enabled legs' pull-up widths, with each leg's two series pfets taken as
one, and its sinking current by their pull-down widths. With a single
share for both, code 1 was 4.66 degrees from the transistors (model
bench on commit e78f9e2). The largest errors remain at codes 3 and 5, where slice 0
joins a larger slice.

.. list-table::
   :header-rows: 1

   * - Amplitude code
     - Model (dBm)
     - Transistors (dBm)
     - Model phase (deg)
     - Transistors' phase (deg)
   * - 1
     - -4.86
     - -4.90
     - 24.28
     - 24.09
   * - 2
     - 7.70
     - 7.68
     - 13.59
     - 13.43
   * - 3
     - 9.42
     - 9.19
     - 15.39
     - 13.99
   * - 4
     - 12.30
     - 12.25
     - 10.70
     - 10.70
   * - 5
     - 12.98
     - 12.82
     - 11.05
     - 10.63
   * - 6
     - 13.91
     - 13.85
     - 8.18
     - 8.18
   * - 7
     - 14.22
     - 14.11
     - 7.90
     - 7.75
   * - 8
     - 14.53
     - 14.49
     - 6.04
     - 6.33
   * - 9
     - 14.72
     - 14.64
     - 5.42
     - 5.61
   * - 10
     - 14.96
     - 14.91
     - 2.98
     - 3.34
   * - 11
     - 15.07
     - 15.00
     - 2.29
     - 2.60
   * - 12
     - 15.21
     - 15.17
     - 0.03
     - 0.39
   * - 13
     - 15.29
     - 15.24
     - -0.60
     - -0.28
   * - 14
     - 15.37
     - 15.34
     - -2.73
     - -2.42
   * - 15
     - 15.43
     - 15.39
     - -3.41
     - -3.10

9. Verification status
======================

Every figure above comes from transistor-level simulation with junction
areas. pa_switch, xbank and drain_clamp are drawn, pass DRC and LVS in
their own configurations, and are simulated as their capacitance-only
extractions with the fingers of each transistor merged
(layout/merge.tcl); the bank's merged netlist leaves out Magic's linear
well capacitors, which the junction cards of spice/bank_wells.spice
replace (doc/design_notes.rst, section 1.13), and the clamp's diode
takes the series resistance of the kit's per-device card (section
1.17). drv_front and drv_rail are not drawn; drv_rail's 102 pF of MIM
and its 5 ohm resistor are schematic devices only. drv_last is drawn
since the runs above, which simulated it on its schematic and so leave
out its wiring capacitance. It passes DRC and LVS in
signoff/drv_last.toml, and on its merged extraction the drive bench
there gives a gate fall of 79.8 ps at tt, 109.6 ps at ss_hot and
59.3 ps at ff_cold (commit de2d86c). The whole circuit still simulates
drv_last's schematic, because on its extraction the latch clock (about
56 fF of line) and the amplitude inputs are slower, and the stop
bench's amplitude step leaves a gate switching after its two-cycle
bound at tt and ss_cold (design notes section 1.26, signoff/pending).
The switch's fingers are each fed from one end of their poly
(doc/design_notes.rst, section 1.24), and no poly resistance is in the
extraction. At the corner crossing ff_cold_low_code
(outside the specification's corners) the bank junction bias was 0.16 V
at code 0 before the driver rail, the restacked switch and the series
reservoir (not rerun since), against 0.3 V, and the row is believed out of reach in this
bias scheme (doc/design_notes.rst, section 3). The real-number model is
compared with the transistors at tt alone, where the specification sets
its row, and with drv_last as its schematic. The capacitance-only
extraction has no wiring resistance: the switch's and the bank's own sign-off add a hand estimate of it
(doc/design_notes.rst, section 5), and the whole-circuit figures do
not. The bank misses its own Q row with that estimate, and the
switch's finger strips exceed the estimated metal1 current limit; the
straps, buses and clamp feed meet it. The PDK carries no
electromigration table, so the published estimates of the open_pdks
maintainers are used and no via is judged. The envelope benches of
section 3 (codestep and supply at ff_cold and ss_cold in CI; duty and
VSWR in make targets) are judged as stated there. The open items are
listed in signoff/pending.

.. image:: plots/pa_switch.png
.. image:: plots/xbank.png
.. image:: plots/drain_clamp.png
.. image:: plots/drv_last.png
