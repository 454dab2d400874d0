======================================
alnico-swing design review findings
======================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in
it, and again later from the plan and the specification alone. Each
finding below was worked by hand arithmetic, not by simulation. The table
gives the failing case, its severity, the fix or the reason for none, and
the run or test that covers it. Bench runs are named as
``signoff sim signoff/alnico_swing.toml BENCH --corner CORNER`` (short:
BENCH at CORNER), and sign-off runs as ``signoff run`` of the same file.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DC feed of 1 to 2 R whose wL/Q resistance carries the DC. The
       classic constants no longer hold, the feed loses about a third of
       the DC power, and the drain rings to 8 to 12 V at key-up.
     - serious
     - The feed is a choke. Its Q of 8 is a parallel resistance Q wL and
       its DC resistance is 1 ohm (bench/harness.spice). The choke is
       25 nH (4.5 R) rather than 30 to 60 nH, see R11.
     - pa at every corner: eff_typ, eff_min, pout_typ, pout_min, vpeak
       (peak over the whole run, key-up included).
   * - R2
     - Bias resistors sized for a 2 to 8 ns time constant burn 7 to 28 %
       of the VPA power at code 0.
     - serious
     - Every bias resistor is sized for a time constant of at least
       100 ns counting its MIM group (spice/xbank.spice). Each code of the
       pa bench starts from its own operating point. The 40 ns settling
       stretch row is expected to be missed and is printed.
     - pa: eff_typ, eff_min; step at tt: settle (stretch).
   * - R3
     - A v_lo divider within 0.1 mW (24 kohm Thevenin) is lifted by the
       MSB's charge at a code change and the MSB stays off for up to
       230 ns.
     - serious
     - v_lo has at most 2 kohm Thevenin resistance and at least 10 pF of
       MIM. The pa bench no longer steps codes within one transient.
       The step bench still shows bits 0 to 2 turning off before bit 3
       turns on, a 15 degree excursion for about 200 ns
       (doc/design_notes.rst, section 1.7).
     - step at tt; pa: phase_monotonic, phase_step.
   * - R4
     - The node between C_fix and the bank has no DC path.
     - minor
     - A loss-sized resistor to vss (spice/xbank.spice).
     - Every pa and bank run completes its operating point.
   * - R5
     - Largest phase step at the low-X end of a bank judged in ohms.
     - serious
     - The bank is chosen in degrees. The transistor runs show the phase
       slope rising with X (doc/design_notes.rst), so the bank's large low-code
       reactance steps fall where the phase moves least.
     - pa at every corner: phase_step; tests/classe.test on the reported
       worst step.
   * - R6
     - The MIM corner shifts the reactance window by a third of its range.
     - serious
     - The bank is sized at both MIM corners. With the drawn bank the
       whole circuit gives 21.1 to 24.6 degrees of span and at most
       3.42 degrees a step over the four corners and both VPA runs
       (pa at each corner, extracted bank).
     - pa at ss_hot, ss_cold, ff_cold: phase_span, phase_step.
   * - R7
     - Bank junctions at VPA 1.8 V with a 3.0 V code rail.
     - serious
     - ss_cold runs VPA 1.8 V with vcode 3.0 V in every row. One shared
       isolated p-well, the deep n-well fed through its own resistor. The
       pa bench prints the least junction reverse bias and the highest
       off-switch Vgs for each code.
     - pa at ss_cold: bank_junction_bias, bank_off_vgs (the project's
       own rows).
   * - R8
     - Clock stuck high at start-up.
     - minor
     - The chain holds the switch off for an idle-low clock, and every pa
       run starts with the clock low. The datasheet states the stuck-high
       current.
     - pa: vpeak over the whole run.
   * - R9
     - The loss budget did not add up.
     - minor
     - The budget was recomputed. Efficiency is now taken from the runs.
     - pa at tt: eff_typ and the stretch row.
   * - R10
     - The CI time rested on an unmeasured transient.
     - minor
     - The time of one whole-circuit transient is measured and recorded
       in doc/design_notes.rst: about 6 s of CPU time, and 172 s for
       the whole CI script on eight cores.
     - The first CI run, whose duration is recorded.
   * - R11
     - Stopping the carrier. The clock stops low, the next turn-on never
       comes, and the choke current charges the drain capacitance. By
       hand, about 5 VPA with a 60 nH choke.
     - serious
     - Confirmed by simulation: 8.0 V at VPA 1.8 V with a 45 nH choke,
       9.18 V at code 0 with the 25 nH choke of the design. The pa bench
       stops the clock after the DFT window and runs through the
       ring-down, which counts in vpeak. A smaller choke costs
       efficiency and raises the running peak, so the drain clamp
       (spice/drain_clamp.spice) catches the ring, see F12.
     - pa at every corner with VPA 1.8 V: vpeak.
   * - R12
     - The bank's well junctions are in no netlist, so the p-well follows
       the RF swing almost fully and the junction margin reads high.
     - serious
     - xbank brings the p-well and the deep n-well out as ports, and the
       kit's parasitic well diodes (spice/bank_wells.spice) are connected
       there in every bench. Their junctions count in the margin.
     - pa at ss_cold: bank_junction_bias; bank.
   * - R13
     - Class-E load equations assume a sinusoidal load current and cannot
       reach 1.5 degrees at a loaded Q of 2 to 3.
     - serious
     - The real-number model (model/) integrates the state equations of
       the choke, the drain, the gate, the series coil, the bank's T
       network, the match coil and the output over carrier cycles until
       the waveform repeats, and takes phase and amplitude from the
       output's fundamental. Its tables come from block runs at the
       same corner (doc/datasheet.rst, section 7).
     - model at tt: model_phase, 0.05 to 0.31 deg over the 16 codes;
       tests/model.test (the ideal stage gives 0.5768 VDD^2/R and
       3.562 VDD within 1 %).

2. Second round: device ranges, carrier stop and model
======================================================

The plan was reviewed a second time after the first whole circuit had
been run, by a reviewer who read only the specification, the changed
plan and the locked limits. The table keeps those findings under their
own numbers, F11 to F16, with the run that now covers each. Runs are
named as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - ff_cold, VPA 1.8 V, code 0: an off bank switch at Vgs -6.09 V and
       Vbs -6.39 V, and a bank MIM at 4.89 V, with nothing checking the
       kit's ranges.
     - serious
     - The pa bench prints, per code and over the whole run, the most
       negative and the highest Vgs and Vgd of any bank switch, the
       least body-to-channel voltage, the largest voltage across any
       MIM of the core and the switch's largest Vgs, held in the rows
       bank_vgs_low, bank_vgs_high, bank_body, mim_range and switch_vgs.
       The bank was redesigned to meet them (doc/design_notes.rst,
       section 1.8).
     - pa at every corner, own VPA and 1.8 V: the five device-range rows;
       tests/pa_deck.test.
   * - F12
     - A step from code 15 to code 0 and a clock stop 100 ns later: the
       clamp's reservoir still sits at the code 15 level.
     - serious
     - The drain clamp (spice/drain_clamp.spice) holds the highest
       running peak at 6.76 V at VPA 1.8 V (pa at ff_cold, extracted
       bank). bench/stop.sp runs the
       15 to 0 step then a stop, and a VPA step then a stop, at every
       corner, held in stop_vpeak, stop_bank_mim, stop_clamp_mim and
       stop_clamp_diode.
     - stop at every corner; pa at VPA 1.8 V: vpeak.
   * - F13
     - ff_cold, code 0: the off window 5.2 - 2a is empty for a channel
       excursion of 2.79 V against the body.
     - serious
     - The bank's voltage at code 0 was lowered by a smaller reactance
       there (78 ohm with C_fix, bench bank at tt), and the off level
       became the v_hi tap at 0.83 vcode. Two stacked forms were run
       first and did not help, because the p-well follows only part of
       the swing (section 1.8 of the design notes).
     - pa at every corner: bank_junction_bias, bank_off_vgs, bank_body,
       bank_vgs_low.
   * - F14
     - The largest bank swing (ff, MIM low, VPA 1.8 V) with the lowest
       code rail (3.0 V) is no corner.
     - serious
     - The crossing ff_cold_low_code of bench/crossings.toml runs it.
       With the drawn bank the least junction bias there is 0.16 V at
       code 0, against the 0.3 V row: the off channels reach 0.158 V
       against the p-well and the deep n-well 0.217 V against the
       substrate. Four mends are recorded in doc/design_notes.rst,
       section 3; none meets both junctions from vcode while the body
       row holds at ff_cold, and the row is believed out of reach in
       this bias scheme.
     - make crossings (doc/design_notes.rst, section 3); the miss is
       listed in signoff/pending.
   * - F15
     - The model leaves out the clamp's capacitance and the moving
       turn-off instant.
     - serious
     - The model's drain capacitance is the switch's c_dd over its gate
       and drain grid plus the clamp diode's against the drain less the
       reservoir, which the model holds at the level where the diode's
       mean current feeds the bleed. The switch is a conductance table
       against gate and drain, and its gate is a state driven by
       drv_last's own tables from the drive bench's waveform at
       drv_last's input, because the drain moves the gate through c_gd
       by about 15 ps at turn-on at code 0 (doc/design_notes.rst,
       sections 1.14 to 1.16).
     - model at tt: model_phase.
   * - F16
     - The reservoir rise and the bleed cost were underestimated.
     - minor
     - The reservoir (25.5 pF) and its 100 kohm bleed return to vcode.
       The reservoir MIM stays at or under 2.15 V at VPA 1.8 V (pa at
       each corner, extracted bank) and its dissipation under 0.1 mW.
     - pa at VPA 1.8 V: clamp_mim, clamp_diode; stop at every corner.

2. Third round: the landed core
===============================

The landed core was read again with its netlists, benches and
sign-off configurations, and cases outside the corners were run on
scratch copies of its benches. The table gives each finding with the
row or run that now covers it. Figures are from the runs named in the
datasheet and the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F17
     - Bank margins are judged only with the code held; a step from 15
       to 0 under carrier took the junction to 0.33 V at ff_cold.
     - serious
     - The codestep bench (bench/code_step.sp) steps 15 to 0 and 0 to
       15 under carrier at VPA 1.8 V and holds the pa bench's bank
       figures. The junction row is missed after the 15 to 0 step,
       because the off-going bits open while their source and drain
       still sit near v_lo; three mends are recorded
       (doc/design_notes.rst, section 1.20), a sequenced bias is the
       one that met the row on a scratch copy, and it is not built.
     - codestep at ff_cold and ss_cold: step_junction_bias (listed in
       signoff/pending), step_body, step_vgs_low, step_mim; make
       codestep at tt and ss_hot.
   * - F18
     - With vcode low while VPA and the clock run, the clamp's
       reservoir MIM exceeds 5.0 V and the bank junctions conduct.
     - serious
     - The reservoir is two MIM groups in series to vss with a
       2 x 250 kohm divider at their midpoint, its bleed still to vcode,
       so no reservoir MIM depends on vcode. The bank's junctions
       still conduct with vcode low, with their current bounded by the
       MIM coupling and the bias resistors. The well cards' sidewall
       potentials were raised by 3.4 and 9.7 % so that ngspice's
       junction charge is continuous, and the runs at vcode near 0 then
       finish (doc/design_notes.rst, section 1.19). The datasheet gives
       the supply order and the vcode pin's current.
     - supply at ff_cold and ss_cold: supply_mim, supply_body; make
       target at tt and ss_hot.
   * - F19
     - At ff_cold the switch's c_gd kicks the gate beyond both rails
       and the 1.8 V devices of the drive see up to 2.12 V.
     - serious
     - The chain runs on its own rail, drv_rail (5 ohm from vdrv, 102
       pF of MIM and a diode bleed), so that at ff_cold it sits below
       the pin; drv_last's pulldown and pullup are 450 um and
       drv_front is resized, with a clock termination
       (doc/design_notes.rst, section 1.18). gate_fall is 97 ps at
       ss_hot.
     - pa at every corner: driver_vds, driver_vgs, driver_vgd.
   * - F20
     - A 45 % clock duty took the phase span below 20 degrees at
       ss_cold.
     - serious
     - No mend was taken. The clock is rated at 50 % duty, since at
       46 % the span at ss_hot with VPA 1.8 V is below 20 degrees,
       which make duty did not judge (doc/design_notes.rst, section
       4.3).
     - make duty (recorded, outside CI); clock_duty_45_55 in
       signoff/pending.
   * - F21
     - A VSWR 2:1 load takes an off bank switch's body beyond 5.5 V
       at ff_cold and the junction to 0.08 V.
     - serious
     - No mend was taken: a moved off level holds 1.2:1 at ff_cold only
       by spending junction margin, and 2:1 needs two stacked switches
       a bit. The datasheet states the VSWR that holds
       (doc/design_notes.rst, section 4.2).
     - make vswr (recorded, outside CI); vswr_2to1 in signoff/pending.
   * - F22
     - The zero-voltage switching claim has no figure.
     - minor
     - The pa bench prints zvs_v for each code against the run's own
       switch threshold, and the README and datasheet state the claim
       from it: the drain is not at zero at turn-on at the low codes.
     - pa at every corner: zvs_v (printed).
   * - F23
     - bank_q holds by 0.3 % on an extraction without wiring
       resistance.
     - minor
     - The wiring resistance was estimated by hand and enters the
       switch and bank benches (layout/wire.tcl). switch_ron holds at
       2.41 ohm; bank_q falls to 24.5, because each unit's tracks add
       about 20 ohm, and three mends on scaled copies miss as well
       (doc/design_notes.rst, section 5.2). The switch's straps and
       buses were widened for current density (section 5.3).
     - signoff run of signoff/pa_switch.toml (switch_ron) and
       signoff/xbank.toml (bank_q, listed in signoff/pending).
   * - F24
     - Harmonics at the output are not stated.
     - minor
     - The pa bench prints h2_dbc and h3_dbc for each code, and the
       datasheet gives the off-core attenuation that a -30 dBm spurious
       limit needs.
     - pa at every corner: h2_dbc, h3_dbc (printed).

3. Fourth round: the amplitude slices
=====================================

The plan of the amplitude slices was read with findings 25 to 29 of the
fourth round in mind, and each was taken into the built design. The
table gives each finding with the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F25
     - In back-off the on slices pull the drain down at 30 to 50 V/ns,
       and a disabled slice's gate, held by a leg sized in proportion,
       is kicked below vss.
     - serious
     - Each leg of drv_last is a NOR of the drive and its slice's
       disable, with a hold nfet on the disable that holds a disabled
       gate all the time, beside the pulldown that switches.
     - amp at every corner: amp_driver_vds, amp_driver_vgs,
       amp_driver_vgd; ask at ff_cold and ss_cold: ask_driver_*.
   * - F26
     - A latch opened by clk changes a slice while its pulse is on.
     - serious
     - Each latch is clocked by drv_last's own input, the node that it
       gates, and is transparent only while that input holds the switch
       off. A change that arrives just before the latch closes still
       reaches the leg after the pulse has started (see section 8.3 of
       the datasheet and doc/design_notes.rst, section 1.22).
     - ask at ff_cold and ss_cold: the shortest gate pulse
       (pulse_min_ps, printed) and the ask rows.
   * - F27
     - 280 fingers do not divide into fifteenths, and the trial
       overstated the range at ff_cold.
     - serious
     - The slices keep the 280 fingers as 8, 40, 80 and 152, one, five,
       ten and 19 in every row, chosen from trials with proportional
       legs at ff_cold and ss_hot (doc/design_notes.rst, section 1.21).
     - amp at every corner: amp_range, amp_monotonic.
   * - F28
     - The model rows included amplitude code 0, where there is no
       carrier.
     - serious
     - model_amp_db and model_amp_phase are taken over amplitude codes 1
       to 15 at phase code 8; code 0 is judged by amp_off.
     - model at tt: model_amp_db, model_amp_phase; amp: amp_off.
   * - F29
     - The new benches would take CI to 25 to 30 minutes.
     - serious
     - ask runs in CI at ff_cold and ss_cold only, with tt and ss_hot in
       make ask-corners; the schedule was recomputed from the measured
       time per simulated nanosecond (doc/design_notes.rst, section 2).
     - .ci/run time, recorded in doc/design_notes.rst, section 2.
