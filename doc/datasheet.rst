========================
alnico-swing datasheet
========================

1. Description
==============

alnico-swing is a 915 MHz continuous class-E power amplifier core for
the UHF RFID reader radio in SKY130. A chain of four 1.8 V inverters
drives a 2800 um nfet_g5v0d10v5 switch, whose off-state drain
capacitance (1.38 pF at 1.5 V and 1.21 pF at 5 V, pa_switch alone at tt,
schematic) is the class-E shunt capacitor. The series load holds an 18
nH coil (off the core), a 20 pF MIM capacitor C_fix and a 4-bit binary-
weighted MIM bank. The code steps the bank from 1.93 pF to 3.87 pF (90
to 45 ohm, bench bank at tt), so the series reactance X runs from about
5 to 50 ohm. The drain keeps switching near zero voltage over that range
and the output phase moves by 26 to 31 degrees, while the power changes
by about 3 dB. A 4.17 nH coil (off the core) and the 2.61 pF MIM
capacitor C_m take the 50 ohm load to 32 ohm.

The bank switches are thick-oxide nfets in one isolated p-well. Their
gates, sources, drains, the p-well and the deep n-well are each fed
through res_high_po resistors with time constants of at least 100 ns,
so every terminal follows the RF swing and only the DC bias sets the
junctions. An on bit has its gate at vcode and its source and drain at
v_lo (vcode/3). An off bit has its gate at 0 and its source and drain at
vcode.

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
     - Carrier clock, 50 ohm source. Must idle low
   * - code0 to code3
     - input
     - 0 or vcode, static
     - Phase code, binary, code0 the LSB
   * - drain
     - RF
     - see section 4
     - Switch drain, to the DC feed choke and the series coil
   * - xin
     - RF
     -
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
     - Pre-driver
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

3. Off-core components
======================

The benches model the off-core coils as follows, and the figures of
section 4 hold for these values.

.. list-table::
   :header-rows: 1

   * - Component
     - Value
     - Model
   * - DC feed choke
     - 25 nH
     - Parallel resistance Q wL with Q 8 at 915 MHz, 1 ohm series DC resistance
   * - Series coil
     - 18 nH
     - Series resistance wL/Q, Q 40
   * - Match coil
     - 4.17 nH
     - Series resistance wL/Q, Q 40
   * - Load
     - 50 ohm
     -

4. Performance
==============

The table gives the worst value over the 16 codes at each corner of the
specification, from ``signoff run signoff/alnico_swing.toml`` on the
schematic netlists (no layout is extracted yet). The corners are tt
(VPA 1.5 V, vdrv 1.8 V, vcode 3.3 V, 27 C), ss_hot (1.2 V, 1.62 V,
3.0 V, 105 C), ss_cold (1.8 V, 1.62 V, 3.0 V, -40 C) and ff_cold (1.8 V,
1.98 V, 3.6 V, -40 C). The peak drain voltage is taken at VPA 1.8 V at
every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Output power, code 8 (dBm)
     - at least 13 at tt
     - 15.14
     - 11.45
     - 15.46
     - 17.92
   * - Output power, least over codes (dBm)
     - at least 8.5
     - 13.76
     - 10.21
     - 14.32
     - 16.66
   * - Drain efficiency, least over codes (%)
     - 40 at tt, 30
     - 58.5
     - 49.8
     - 50.0
     - 59.5
   * - Phase span (deg)
     - at least 20
     - 30.5
     - 30.6
     - 26.1
     - 27.5
   * - Smallest phase step (deg)
     - at least 0
     - 1.11
     - 1.02
     - 0.82
     - 1.21
   * - Largest phase step (deg)
     - at most 4
     - 3.00
     - 3.47
     - 3.16
     - 2.33
   * - Peak drain voltage at VPA 1.8 V (V)
     - at most 7.5
     - 9.18
     - 8.05
     - 8.59
     - 9.03
   * - Least bank junction reverse bias (V)
     - at least 0.3
     - 0.73
     - 0.73
     - 0.57
     - 0.75
   * - Highest off bank switch Vgs (V)
     - at most 0.4
     - -1.28
     - -1.57
     - -0.88
     - -1.19

The peak drain voltage misses its limit. While the carrier runs the
drain peaks at 5.3 to 6.9 V at VPA 1.8 V. The excess comes after the
clock stops low: the choke and the series coil then discharge into the
drain capacitance, most at the low codes. The row stays open in
signoff/pending.

The total supply power at tt and code 8 is 71.3 mW, against the 100 mW
limit. The bank's smallest reactance step at 915 MHz is 1.53 ohm over 20
mismatch samples at tt (bench bank). After a code step from 7 to 8 the
phase takes 420 ns at tt, 597 ns at ss_hot, 533 ns at ss_cold and
291 ns at ff_cold to come within 2 degrees of its final value (bench
step, run at each corner with signoff sim), against the 40 ns stretch target,
because the bank bias settles with time constants of 100 to 300 ns. On
the way the phase swings by up to 15 degrees towards the code 0 value,
since the lower bits turn off before the top bit turns on.

The plots below show phase, output power and drain efficiency against
code at the four corners from the same run (generated by
doc/plots/plots.tcl).

.. image:: plots/phase.png
.. image:: plots/power.png
.. image:: plots/efficiency.png

5. Clock stuck high
===================

A clock that stays high holds the switch on, and the choke then carries
the switch's saturation current from VPA. This state is outside the
operating conditions. The table gives the VPA current at code 8 from
bench stuck, on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - VPA
     - Current
   * - tt
     - 1.5 V
     - 279 mA
   * - ss_hot
     - 1.2 V
     - 166 mA
   * - ss_cold
     - 1.8 V
     - 210 mA
   * - ff_cold
     - 1.8 V
     - 428 mA

6. Verification status
======================

Every figure above comes from transistor-level simulation of the
schematic netlists with junction areas and estimated wire loads. The
switch, the last driver stage and the bank are not drawn yet, and no
figure comes from an extracted layout. The real-number model and its
comparison row are not built. The open items are listed in
signoff/pending.
