* ----------------------------------------------------------------------
* xbank.spice  Series MIM phase bank with bootstrapped bias
* ----------------------------------------------------------------------

.subckt xbank xin xout code0 code1 code2 code3 vcode vss pwell dnwell

* ----------------------------------------------------------------------
* Fixed series capacitor
* ----------------------------------------------------------------------
xcfix0  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix1  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix2  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix3  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix4  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix5  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix6  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix7  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix8  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix9  xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix10 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix11 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix12 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix13 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix14 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix15 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix16 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix17 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix18 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix
xcfix19 xin  xmid sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF unit, 20 make C_fix

* ----------------------------------------------------------------------
* Base capacitor
* ----------------------------------------------------------------------
xcbase0 xmid xout sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76   $ 0.333 pF, sets the code 0 reactance
xcbase1 xmid xout sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76   $ 0.333 pF, sets the code 0 reactance
xcbase2 xmid xout sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76   $ 0.333 pF, sets the code 0 reactance

* ----------------------------------------------------------------------
* Binary bits
* ----------------------------------------------------------------------
* bit 0
xca0_0 xmid sa0 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xsw0_0 sa0 g0 sb0 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xcb0_0 sb0 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF

* bit 1
xca1_0 xmid sa1 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca1_1 xmid sa1 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xsw1_0 sa1 g1 sb1 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw1_1 sa1 g1 sb1 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xcb1_0 sb1 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb1_1 sb1 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF

* bit 2
xca2_0 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca2_1 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca2_2 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca2_3 xmid sa2 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xsw2_0 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw2_1 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw2_2 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw2_3 sa2 g2 sb2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xcb2_0 sb2 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb2_1 sb2 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb2_2 sb2 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb2_3 sb2 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF

* bit 3
xca3_0 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca3_1 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca3_2 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca3_3 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca3_4 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca3_5 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca3_6 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xca3_7 xmid sa3 sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xsw3_0 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw3_1 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw3_2 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw3_3 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw3_4 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw3_5 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw3_6 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xsw3_7 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33 ad=105.4 as=105.4 pd=31.08 ps=31.08   $ 10 ohm on, Coff 0.42 Cb0 limits the off swing
xcb3_0 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb3_1 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb3_2 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb3_3 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb3_4 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb3_5 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb3_6 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF
xcb3_7 sb3 xout sky130_fd_pr__cap_mim_m3_1 w=13.29 l=13.29   $ 2 Cb0 = 0.361 pF, step near 0.129 pF

* ----------------------------------------------------------------------
* Gate, source and drain bias
* ----------------------------------------------------------------------
* bit 0
xrg0  code0 g0  vss sky130_fd_pr__res_high_po_0p35 l=454.9   $ 455 k, 250 ns with the on gate (0.56 pF a unit)
xrsa0 lev0 sa0 vss sky130_fd_pr__res_high_po_0p35 l=415.5   $ 415 k, 150 ns with its 2 Cb MIM group
xrsb0 lev0 sb0 vss sky130_fd_pr__res_high_po_0p35 l=415.5   $ 415 k, 150 ns with its 2 Cb MIM group
xlp0  lev0 code0 vcode vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln0  lev0 code0 vlo   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* bit 1
xrg1  code1 g1  vss sky130_fd_pr__res_high_po_0p35 l=227   $ 227 k, 250 ns with the on gate (0.56 pF a unit)
xrsa1 lev1 sa1 vss sky130_fd_pr__res_high_po_0p35 l=207.3   $ 208 k, 150 ns with its 2 Cb MIM group
xrsb1 lev1 sb1 vss sky130_fd_pr__res_high_po_0p35 l=207.3   $ 208 k, 150 ns with its 2 Cb MIM group
xlp1  lev1 code1 vcode vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln1  lev1 code1 vlo   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* bit 2
xrg2  code2 g2  vss sky130_fd_pr__res_high_po_0p35 l=113   $ 114 k, 250 ns with the on gate (0.56 pF a unit)
xrsa2 lev2 sa2 vss sky130_fd_pr__res_high_po_0p35 l=103.1   $ 104 k, 150 ns with its 2 Cb MIM group
xrsb2 lev2 sb2 vss sky130_fd_pr__res_high_po_0p35 l=103.1   $ 104 k, 150 ns with its 2 Cb MIM group
xlp2  lev2 code2 vcode vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln2  lev2 code2 vlo   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* bit 3
xrg3  code3 g3  vss sky130_fd_pr__res_high_po_0p35 l=56   $ 57 k, 250 ns with the on gate (0.56 pF a unit)
xrsa3 lev3 sa3 vss sky130_fd_pr__res_high_po_0p35 l=51.1   $ 52 k, 150 ns with its 2 Cb MIM group
xrsb3 lev3 sb3 vss sky130_fd_pr__res_high_po_0p35 l=51.1   $ 52 k, 150 ns with its 2 Cb MIM group
xlp3  lev3 code3 vcode vcode sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.24 as=1.24 pd=5.24 ps=5.24   $ static level, carries leakage only
xln3  lev3 code3 vlo   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.62 as=0.62 pd=3.24 ps=3.24   $ static level, carries leakage only

* ----------------------------------------------------------------------
* Well and midpoint bias
* ----------------------------------------------------------------------
xrpw  pwell vss   vss sky130_fd_pr__res_high_po_0p35 l=99.3   $ 100 k, over 400 ns with the well junctions
xrdnw vcode dnwell vss sky130_fd_pr__res_high_po_0p35 l=99.3   $ 100 k, lets the deep n-well follow the p-well
xrmid xmid  vss   vss sky130_fd_pr__res_high_po_0p35 l=1002   $ 1 Mohm, DC path only, 11 uW at code 0

* ----------------------------------------------------------------------
* v_lo divider
* ----------------------------------------------------------------------
xrtop vcode vlo vss sky130_fd_pr__res_high_po_1p41 l=22.2   $ 5.4 k, vcode/3 from 2 kohm at res high
xrbot vlo   vss vss sky130_fd_pr__res_high_po_1p41 l=10.5   $ 2.7 k, vcode/3 from 2 kohm at res high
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
