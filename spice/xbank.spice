* ----------------------------------------------------------------------
* xbank.spice  Series MIM phase bank with bootstrapped bias
* ----------------------------------------------------------------------

.subckt xbank xin xout code0 code1 code2 code3 vcode vss pwell dnwell

* ----------------------------------------------------------------------
* Fixed series capacitor
* ----------------------------------------------------------------------
* C_fix follows the bank, with its bottom plates on xmid, where the
* voltage to the substrate is least. Drawn on the coil side, its 0.5 pF
* of bottom plate to the substrate cut the load resistance at code 0
* from 25 to 12 ohm. The bank's input side sits at VPA through the coil.
xcfix0  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix1  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix2  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix3  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix4  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix5  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix6  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix7  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix8  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix9  xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix10 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix11 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix12 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix13 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix14 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix15 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix16 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix17 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix18 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix19 xout xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix

* ----------------------------------------------------------------------
* Base capacitor
* ----------------------------------------------------------------------
* The whole bank voltage, about 8 V peak at code 0 with VPA 1.8 V at
* ff_cold, lies across the base capacitor, so each of its three strings
* is A from xmid to the p-well, then B1 and B2 in series to xin. The
* p-well is the strings' midpoint, which holds it at the bank's RF
* midpoint, so the well follows the channels against the substrate. xin
* sits at VPA through the coil, so B2 also carries VPA: one MIM there
* took 5.3 V; B1 and B2 of twice A's capacitance halve its RF share.
* bn, B1's and B2's bottom plates, rests at 0 V through rbn. The strings
* come to 0.73 pF, less than the schematic alone would take, because
* the smaller base widens the drawn bank's reactance span.
xcbase0a xmid  pwell sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5     $ 0.48 pF
xcbase0b pwell bn    sky130_fd_pr__cap_mim_m3_1 w=30 l=15.5       $ 0.93 pF, B1 and B2 in series, with their wiring, match A
xcbase0c xin   bn    sky130_fd_pr__cap_mim_m3_1 w=30 l=15.5       $ 0.93 pF, B1 and B2 in series, with their wiring, match A
xcbase1a xmid  pwell sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5     $ 0.48 pF
xcbase1b pwell bn    sky130_fd_pr__cap_mim_m3_1 w=30 l=15.5       $ 0.93 pF, B1 and B2 in series, with their wiring, match A
xcbase1c xin   bn    sky130_fd_pr__cap_mim_m3_1 w=30 l=15.5       $ 0.93 pF, B1 and B2 in series, with their wiring, match A
xcbase2a xmid  pwell sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5     $ 0.48 pF
xcbase2b pwell bn    sky130_fd_pr__cap_mim_m3_1 w=30 l=15.5       $ 0.93 pF, B1 and B2 in series, with their wiring, match A
xcbase2c xin   bn    sky130_fd_pr__cap_mim_m3_1 w=30 l=15.5       $ 0.93 pF, B1 and B2 in series, with their wiring, match A

* ----------------------------------------------------------------------
* Binary bits
* ----------------------------------------------------------------------
* A unit is Ca, one switch and Cb. The drawn switch adds source-to-drain
* and gate wiring capacitance to its off state, so the switch is half
* the width that the schematic alone would choose. The drawn bank's
* reactance runs from -59 to -33 ohm at the typical corner (bank
* bench on the merged extraction).

* bit 0
xca0_0 xmid sa0 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xsw0_0 sa0 g0 sb0 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xcb0_0 sb0 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF

* bit 1
xca1_0 xmid sa1 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca1_1 xmid sa1 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xsw1_0 sa1 g1 sb1 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw1_1 sa1 g1 sb1 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xcb1_0 sb1 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb1_1 sb1 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF

* bit 2
xca2_0 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca2_1 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca2_2 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca2_3 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xsw2_0 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw2_1 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw2_2 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw2_3 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xcb2_0 sb2 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb2_1 sb2 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb2_2 sb2 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb2_3 sb2 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF

* bit 3
xca3_0 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca3_1 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca3_2 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca3_3 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca3_4 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca3_5 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca3_6 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xca3_7 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xsw3_0 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw3_1 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw3_2 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw3_3 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw3_4 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw3_5 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw3_6 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xsw3_7 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, so the drawn unit adds 45 fF, not 0.1 pF, across it
xcb3_0 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb3_1 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb3_2 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb3_3 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb3_4 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb3_5 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb3_6 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF
xcb3_7 sb3 xin sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25   $ 0.53 pF, a unit steps the bank by 0.18 pF

* ----------------------------------------------------------------------
* Gate, source and drain bias
* ----------------------------------------------------------------------
* bit 0
xrg0  code0 g0  vss sky130_fd_pr__res_high_po_0p35 l=227.5   $ 228 k, about 125 ns with the on gate (about 0.55 pF a unit)
xrsa0 lev0 sa0 vss sky130_fd_pr__res_high_po_0p35 l=263   $ 263 k, 140 ns with its Ca group
xrsb0 lev0 sb0 vss sky130_fd_pr__res_high_po_0p35 l=263   $ 263 k, 140 ns with its Cb group
xlp0  lev0 code0 vhi vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln0  lev0 code0 vlo vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* bit 1
xrg1  code1 g1  vss sky130_fd_pr__res_high_po_0p35 l=113.8   $ 114 k, about 125 ns with the on gate (about 0.55 pF a unit)
xrsa1 lev1 sa1 vss sky130_fd_pr__res_high_po_0p35 l=131.6   $ 132 k, 140 ns with its Ca group
xrsb1 lev1 sb1 vss sky130_fd_pr__res_high_po_0p35 l=131.6   $ 132 k, 140 ns with its Cb group
xlp1  lev1 code1 vhi vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln1  lev1 code1 vlo vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* bit 2
xrg2  code2 g2  vss sky130_fd_pr__res_high_po_0p35 l=56.9   $ 57 k, about 125 ns with the on gate (about 0.55 pF a unit)
xrsa2 lev2 sa2 vss sky130_fd_pr__res_high_po_0p35 l=65.8   $ 66 k, 140 ns with its Ca group
xrsb2 lev2 sb2 vss sky130_fd_pr__res_high_po_0p35 l=65.8   $ 66 k, 140 ns with its Cb group
xlp2  lev2 code2 vhi vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln2  lev2 code2 vlo vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* bit 3
xrg3  code3 g3  vss sky130_fd_pr__res_high_po_0p35 l=28.4   $ 28 k, about 125 ns with the on gate (about 0.55 pF a unit)
xrsa3 lev3 sa3 vss sky130_fd_pr__res_high_po_0p35 l=32.9   $ 33 k, 140 ns with its Ca group
xrsb3 lev3 sb3 vss sky130_fd_pr__res_high_po_0p35 l=32.9   $ 33 k, 140 ns with its Cb group
xlp3  lev3 code3 vhi vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln3  lev3 code3 vlo vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* ----------------------------------------------------------------------
* Well bias and DC paths
* ----------------------------------------------------------------------
xrpw   pwell vss    vss sky130_fd_pr__res_high_po_0p35 l=99.3   $ 100 k, over 400 ns with the well junctions
xrdnw  vcode dnwell vss sky130_fd_pr__res_high_po_0p35 l=99.3   $ 100 k, lets the deep n-well follow the p-well
xrmid  xmid  vss    vss sky130_fd_pr__res_high_po_0p35 l=1002   $ 1 Mohm, DC path only, 11 uW at code 0
xrbn   bn    vss    vss sky130_fd_pr__res_high_po_0p35 l=1002   $ 1 Mohm, DC path of the base strings' inner node

* ----------------------------------------------------------------------
* Off and on levels
* ----------------------------------------------------------------------
* The off level v_hi is 0.83 vcode, so that the off window (junction
* bias at least 0.3 V, body at most 5.5 V below the channel) holds at
* both ends of the code rail. v_lo is vcode/3.
xrtop vcode vhi vss sky130_fd_pr__res_high_po_1p41 l=5.2    $ 1.35 k, v_hi from 1.15 kohm
xrmidl vhi  vlo vss sky130_fd_pr__res_high_po_1p41 l=18.1   $ 4.65 k, sets v_hi at 0.83 vcode
xrbot vlo   vss vss sky130_fd_pr__res_high_po_1p41 l=11.7   $ 3.0 k, v_lo at vcode/3 from 2 kohm
xchi0 vhi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 4 hold v_hi at a code step
xchi1 vhi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 4 hold v_hi at a code step
xchi2 vhi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 4 hold v_hi at a code step
xchi3 vhi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 4 hold v_hi at a code step
xclo0 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo1 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo2 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo3 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo4 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo5 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo6 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo7 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo8 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step
xclo9 vlo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 10 hold v_lo at a code step

.ends xbank
