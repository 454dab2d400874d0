# alnico-swing

alnico-swing is hard IP for the UHF RFID reader radio in SKY130: a
915 MHz continuous class-E transmit power amplifier that delivers 13 dBm
into 50 ohm and steps its carrier phase with a 4-bit code. A tapered
chain of 1.8 V inverters, on its own rail a little below the vdrv pin,
drives a thick-oxide nfet_g5v0d10v5 switch whose own drain capacitance
is the class-E shunt capacitor. The series load
holds a fixed coil, a fixed MIM capacitor and a 4-bit binary-weighted
MIM bank, so the code steps the series reactance X. The drain switches
near zero voltage over most of the range of X (at the lowest codes it
is still 1.4 to 2.6 V when the switch turns on, zvs_v), and the output phase
follows with little change of power or efficiency. A peak clamp on the
drain catches the ring when the clock stops.

```
              vdrv --[drv_rail]-- vchain         VPA 1.2-1.8 V
                                   |                |
 clk --[drv_front]--[drv_last]--gate[3:0]--[pa_switch]  L_dc choke (Q 8)
                       |                      |     |
                   amp[3:0]                   +- drain -+-- L_s (Q 40) -- xin
                                                                         |
                              code[3:0], vcode --[xbank: C_fix, 4-bit bank, bias]
                                                                         |
                                             rfout -- L_m (Q 40) -- xout
                                               |
                                        C_m (MIM) || 50 ohm load
```

## 1. Results

The table gives the worst value over the 16 codes at each corner, from
the pa runs of the clean-clone .ci/run of commit 1eb9a2f (`signoff sim
signoff/alnico_swing.toml pa --corner CORNER` prints one corner), at
amplitude code 15: pa_switch, xbank and drain_clamp are simulated as
their extracted layouts (capacitance only, fingers merged), while
drv_rail, drv_front and drv_last are simulated as their schematics.
Each corner runs at its own VPA and again at VPA 1.8 V; a figure is
the worst of both runs, except the output power at code 8 and the
supply power, which are taken at the corner's own VPA. The peak drain
voltage counts the clock stop in every run.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power, code 8 (dBm) | at least 13 at tt | 15.39 | 12.04 | 15.07 | 17.83 |
| Output power, least (dBm) | at least 8.5 | 14.61 | 11.45 | 14.56 | 16.95 |
| Drain efficiency, least (%) | 40 at tt, 30 | 58.2 | 45.1 | 46.7 | 63.8 |
| Phase span (deg) | at least 20 | 23.9 | 22.2 | 23.4 | 24.2 |
| Largest phase step (deg) | at most 4 | 2.89 | 3.08 | 2.94 | 2.60 |
| Smallest phase step (deg) | at least 0 | 0.80 | 0.72 | 0.70 | 0.85 |
| Peak drain voltage at VPA 1.8 V (V) | at most 7.5 | 6.38 | 5.64 | 5.76 | 6.58 |
| Total supply power, code 8 (mW) | at most 100 at tt | 81.6 | | | |
| Bank switch Vgs, least (V) | at least -5.5 | -4.50 | -3.77 | -3.81 | -4.96 |
| Bank body below channel, least (V) | at least -5.5 | -4.67 | -3.89 | -3.93 | -5.14 |
| Voltage across a MIM, largest (V) | at most 5.0 | 3.37 | 2.90 | 2.91 | 3.80 |
| Bank junction reverse bias, least (V) | at least 0.3 | 0.70 | 0.65 | 0.65 | 0.78 |
| Gate drive, 1.8 V devices: largest \|Vds\|, \|Vgs\|, \|Vgd\| (V) | at most 1.98 | 1.820, 1.819, 1.833 | 1.684, 1.659, 1.658 | 1.807, 1.673, 1.672 | 1.951, 1.951, 1.961 |
| Model against transistors (drv_last as its schematic), phase error, largest (deg) | at most 1.5 at tt | 0.48 | | | |

The five rows above the last are the project's own device-range and
bias rows. The phase rows judge each corner at its own VPA, where the
span is 25.1, 25.2, 23.4 and 24.2 degrees; the table gives the worst of
both runs. The pa bench also prints, with no row, the drain voltage at
the switch's turn-on (zvs_v, against the run's own switch threshold:
0.51 to 1.70 V at tt over the codes and both runs, highest at code 0,
and up to 2.48 V at ff_cold) and the second and third harmonics of
rfout (h2_dbc -18.1 to -12.9 dBc, h3_dbc -30.8 to -27.2 dBc over the
corners). A -30 dBm spurious limit needs an off-core filter of at least
33.1 dB at 2 f0 and 21.7 dB at 3 f0 (H2 reaches +3.1 dBm and H3 -8.3 dBm at
rfout, ff_cold at VPA 1.8 V).

The operating envelope beyond the corners is set out in the datasheet
(section 3): the device ranges hold in any supply order, the clock is
rated at 50 % duty (at 46 % the phase span at ss_hot with VPA 1.8 V is
below the 20 degree row), and the load is rated at 50 ohm. The figures
hold with no capacitance added at the pins. Capacitance at xin, such as
a pad's or a long route's, raises the drain peak at VPA 1.8 V.
A code step under carrier briefly forward-biases a bank junction, a
VSWR 2:1 load takes the bank out of its ranges at code 0, and the bank
misses its own Q row once the hand estimate of its track resistance is
added; signoff/pending lists these with their records.

The amplitude code amp[3:0] turns on four slices of the switch, of 8,
40, 80 and 152 fingers, each with its own leg of drv_last and a latch
that takes the code only while the switch is off. At phase code 8 the
output falls from code 15 to code 1 by 20.3 dB at tt, 21.5 dB at
ss_hot, 22.4 dB at ss_cold and 19.3 dB at ff_cold, rising with every
code, and code 0 stops the carrier (65 to 76 dB below code 15). The
phase moves by 21 to 35 degrees over the codes and the efficiency falls
to 4 to 8 % at code 1 (amp runs of the same .ci/run; datasheet section
8). Under amplitude steps the 1.8 V driver devices stay within their
range at ff_cold and ss_cold, by a few millivolts at ff_cold, and a
code change that reaches a latch as it closes can still cut a gate
pulse short at tt, ss_hot and ss_cold; that is listed in
signoff/pending. These runs simulated drv_last on its schematic.
drv_last is drawn and passes DRC and LVS, but the whole circuit still
simulates its schematic, because on its extraction the amplitude stop
misses its two-cycle bound at tt and ss_cold (listed in
signoff/pending).

The last row compares the real-number model (model/) with the
same pa deck at tt; the model bench (`signoff sim
signoff/alnico_swing.toml model --corner tt`) runs the block benches
that give its tables, the model and the whole circuit itself, with
drv_last as its schematic. The drawn drv_last delays the carrier phase
by several degrees, and the model was not compared with it.
The datasheet, doc/datasheet.rst, gives the rest, and signoff/pending
lists every row not met and every part not built yet with its reason.

## 2. Blocks

The core is built from the blocks in the table below. Each is one
hand-written SPICE subcircuit under spice/. The four drawn blocks are
drawn by layout/draw.tcl with the kit's device generators.

| Block | Devices | Function | Drawn |
|---|---|---|---|
| drv_rail | res_generic_po, cap_mim_m3_1, nfet_01v8 | The chain's rail vchain: 5 ohm from vdrv, 102 pF, a bleed of two diode-connected nfets | no |
| drv_front | nfet_01v8, pfet_01v8, res_generic_po | First three inverters of the tapered chain, from the 50 ohm clock, with a 2 kohm clock termination | no |
| drv_last | nfet_01v8, pfet_01v8, nfet/pfet_g5v0d10v5, res_high_po, cap_mim_m3_1 | Last stage: one NOR leg a slice, gated by a latch of the amplitude code that is transparent only while the switch is off, with thick-oxide amplitude inputs | yes |
| pa_switch | nfet_g5v0d10v5, 2800 um, L = 0.5 um | Class-E switch in four amplitude slices of 8, 40, 80 and 152 fingers on one drain, its drain capacitance is the shunt element | yes |
| xbank | cap_mim_m3_1, nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po | C_fix, 4-bit bank with base strings, bias, v_hi and v_lo taps | yes |
| drain_clamp | pd2nw_11v0 diode, cap_mim_m3_1, res_high_po | Catches the drain ring when the clock stops | yes |
| bank_wells | parasitic well diodes | Isolated p-well and deep n-well junctions of the bank | |
| alnico_swing | the above, C_m | Top of the core | |

The real-number model of the core is synthesisable-style SystemVerilog
under model/ (alnico_swing_model.sv and its package), with a table
loader and code sweep around it (model_main.sv), built by Verilator.

The coils (DC feed choke 25 nH with Q 8, series coil 13.7 nH and match
coil 4.17 nH with Q 40) and the 50 ohm load are off the core and sit in
bench/harness.spice.

## 3. Commands

The pa bench at the typical corner, which prints every figure of the
whole circuit at the 16 codes:

    make pa

The tests, then the whole sign-off (this is the test command that CI
runs):

    make check

`make layout` draws the four drawn blocks into build/gds, `make extracted`
writes their extracted netlists with merged fingers, and `make
layout-plots` redraws their pictures in doc/plots. `make stop`, `make
switch`, `make drive`, `make bank`, `make step` and `make stuck` run
one bench at `CORNER` (default tt), and `make amp` and `make ask` the
amplitude benches there; `make ask-corners` runs the ask bench at tt and
ss_hot, which CI leaves out. `make codestep`, `make supply-corners`, `make duty` and `make vswr`
run the envelope benches outside CI (code steps and supply order at tt
and ss_hot, the clock duty at 45 and 55 %, and loads on the VSWR 2:1
circle). `make -j5 crossings` runs the
block benches and the pa bench at the corner crossings of
bench/crossings.toml. `make design` prints the ideal class-E design set
of design/classe.tcl, `make model` builds the real-number model into
build/model, and `make plots` redraws doc/plots from the last sign-off
run (it needs gnuplot).

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the
machine, together with ngspice, Magic, Verilator 5 with g++, tclsh with
tcltest, make and the SKY130 PDK under $PDK_ROOT. `signoff run signoff/alnico_swing.toml` judges every
row of the specification, which is locked in
signoff/alnico_swing.limits.toml. The drawn blocks have configurations
of kind analog of their own (signoff/pa_switch.toml, signoff/xbank.toml,
signoff/drain_clamp.toml, signoff/drv_last.toml), each with zero DRC
errors, an LVS match and rows on the block alone. `make check` runs all
five. Only a run that ends in SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending, and is not a sign-off.
