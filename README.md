# alnico-swing

alnico-swing is hard IP for the UHF RFID reader radio in SKY130: a
915 MHz continuous class-E transmit power amplifier that delivers 13 dBm
into 50 ohm and steps its carrier phase with a 4-bit code. A tapered
chain of 1.8 V inverters drives a thick-oxide nfet_g5v0d10v5 switch whose
own drain capacitance is the class-E shunt capacitor. The series load
holds a fixed coil, a fixed MIM capacitor and a 4-bit binary-weighted
MIM bank, so the code steps the series reactance X. The drain keeps
switching at zero voltage over the range of X, and the output phase
follows with little change of power or efficiency.

```
                     vdrv                        VPA 1.2-1.8 V
                      |                             |
 clk --[drv_front]--[drv_last]--gate--[pa_switch]  L_dc choke (Q 8)
                                         |          |
                                         +-- drain -+-- L_s (Q 40) -- xin
                                                                       |
                              code[3:0], vcode --[xbank: C_fix, 4-bit bank, bias]
                                                                       |
                                             rfout -- L_m (Q 40) -- xout
                                               |
                                        C_m (MIM) || 50 ohm load
```

## 1. Results

The figures come from transistor-level runs of the schematic netlists,
since no layout is drawn yet.

The table gives the worst value over the 16 codes at each corner
(`signoff run signoff/alnico_swing.toml`, schematic netlists). The peak
drain voltage is taken at VPA 1.8 V at every corner.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power, code 8 (dBm) | at least 13 at tt | 15.14 | 11.45 | 15.46 | 17.92 |
| Output power, least (dBm) | at least 8.5 | 13.76 | 10.21 | 14.32 | 16.66 |
| Drain efficiency, least (%) | 40 at tt, 30 | 58.5 | 49.8 | 50.0 | 59.5 |
| Phase span (deg) | at least 20 | 30.5 | 30.6 | 26.1 | 27.5 |
| Largest phase step (deg) | at most 4 | 3.00 | 3.47 | 3.16 | 2.33 |
| Smallest phase step (deg) | at least 0 | 1.11 | 1.02 | 0.82 | 1.21 |
| Peak drain voltage at VPA 1.8 V (V) | at most 7.5 | 9.18 | 8.05 | 8.59 | 9.03 |
| Total supply power, code 8 (mW) | at most 100 at tt | 71.3 | | | |

The bank's smallest reactance step is 1.53 ohm over 20 mismatch samples
(bench bank, tt). The peak drain voltage misses its limit after the
clock stops, and the model and its phase row are not built. The
datasheet, doc/datasheet.rst, gives the rest.

Rows not met, and parts not built yet, are listed in signoff/pending
with their best figure and reason.

## 2. Blocks

The core is built from the blocks in the table below. Each is one
hand-written SPICE subcircuit under spice/.

| Block | Devices | Function |
|---|---|---|
| drv_front | nfet_01v8, pfet_01v8 | First three inverters of the tapered chain, from the 50 ohm clock |
| drv_last | nfet_01v8, pfet_01v8 | Last inverter, drives the switch gate (about 4.5 pF, estimated) |
| pa_switch | nfet_g5v0d10v5, 2800 um, L = 0.5 um | Class-E switch, its drain capacitance is the shunt element |
| xbank | cap_mim_m3_1, nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po | C_fix, 4-bit bank, bootstrapped switch bias, v_lo divider |
| bank_wells | parasitic well diodes | Isolated p-well and deep n-well junctions of the bank |
| alnico_swing | the above, C_m | Top of the core |

The coils (DC feed choke 25 nH with Q 8, series coil 18 nH and match
coil 4.17 nH with Q 40) and the 50 ohm load are off the core and sit in
bench/harness.spice.

## 3. Commands

The pa bench at the typical corner, which prints every figure of the
whole circuit at the 16 codes:

    make pa

The tests, then the whole sign-off (this is the test command that CI
runs):

    make check

`make design` prints the ideal class-E design set of design/classe.tcl.
`make stuck CORNER=tt` prints the PA supply current with the clock stuck
high, and `make plots` redraws doc/plots from the last sign-off run
(it needs gnuplot).

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the
machine, together with ngspice, tclsh with tcltest, make and the SKY130
PDK under $PDK_ROOT. `signoff run signoff/alnico_swing.toml` judges every
row of the specification, which is locked in
signoff/alnico_swing.limits.toml. Only a run that ends in SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending, and is not a sign-off.
