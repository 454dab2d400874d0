* ----------------------------------------------------------------------
* drv_rail.spice  On-core supply rail of the gate-drive chain
* ----------------------------------------------------------------------
* The chain (drv_front and drv_last) sits on vchain, fed from the vdrv
* pin through a 5 ohm poly resistor and held by about 100 pF of MIM.
* Each inverter's input edge couples through its Cgd onto its output,
* which then overshoots its rails by tens of mV, and the switch's
* gate-drain capacitance kicks the gate below vss when the drain falls.
* At ff_cold the vdrv pin is at 1.98 V, the limit of the 1.8 V devices,
* so the chain's own rail must stay below it by more than those bumps
* at every instant: before the first clock edge, while the carrier runs
* and through the ring-down after the clock stops.
*
* Two diode-connected nfets in series bleed the rail to vss, so that the
* rail sits below the pin even with the chain idle: 17.4 mA and 0.072 V
* of drop at ff_cold (1.98 V, -40 C), 5.4 mA at tt, 1.65 mA at ss_hot
* and 0.53 mA at ss_cold, where the drop is not needed and would cost
* gate drive (the rail alone, idle, operating point). A resistor bleed
* would draw in proportion to vdrv and take the same drop at the slow
* corners. While the carrier runs the chain's own mean current adds
* 0.04 to 0.06 V across the resistor. The MIM bank holds the charge of
* each edge (about 10 pC) with a ripple of tens of mV, and the rail's
* time constant (0.5 ns) stays short against a carrier cycle.
* doc/design_notes.rst, section 1.18, gives the runs.

.subckt drv_rail vdrv vchain vss

* ----------------------------------------------------------------------
* Series resistor
* ----------------------------------------------------------------------
xrs vdrv vchain sky130_fd_pr__res_generic_po w=48 l=5   $ 5 ohm, 0.1 squares of 48 ohm poly, 48 um wide for 25 mA

* ----------------------------------------------------------------------
* Bleed, two diode-connected nfets
* ----------------------------------------------------------------------
xbleed1 vchain vchain bleed vss   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=212 ps=212   $ fingers of 5 um, body on vss (no isolated well)
xbleed2 bleed  bleed  vss   vss   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=212 ps=212   $ about 0.95 V across each at ff_cold

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------
xdec0   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec1   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec2   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec3   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec4   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec5   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec6   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec7   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec8   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec9   vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec10  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec11  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec12  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec13  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec14  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec15  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec16  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec17  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec18  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec19  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec20  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec21  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec22  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec23  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec24  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec25  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec26  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec27  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec28  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec29  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec30  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec31  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec32  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec33  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec34  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec35  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec36  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec37  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec38  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec39  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec40  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec41  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec42  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec43  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec44  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec45  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec46  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec47  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec48  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec49  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec50  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec51  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec52  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec53  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec54  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF
xdec55  vchain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 56 make 102 pF

.ends drv_rail
