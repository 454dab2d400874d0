* ----------------------------------------------------------------------
* drain_clamp.spice  Peak clamp that catches the drain ring-down
* ----------------------------------------------------------------------
* The reservoir and its bleed return to vcode, not to vss, because the
* reservoir rests up to about 6 V above ground and a MIM holds 5.0 V.
* The bleed current flows into vcode, so the code rail must sink it
* (about 20 uA).

.subckt drain_clamp drain vcode vss

* ----------------------------------------------------------------------
* Peak diode
* ----------------------------------------------------------------------
* One 10 x 20 um p+ island in its n-well, area in um^2 and perimeter in
* um. The n-well to substrate junction is left out, because on the
* reservoir it sits beside 25 pF.
*
* rs_int restores the kit card's series resistance to 600 ohm um^2 over
* the area, the value of the kit's per-device model file. The combined
* subcircuit sets it to 600e-12, which leaves the diode with none (1 A
* at 1.2 V for 100 um^2), and the whole circuit then stops with a
* timestep too small in the first carrier cycle. layout/merge.tcl puts
* the same value on the extracted diode.
xdiode drain reservoir sky130_fd_pr__diode_pd2nw_11v0 area=200 perim=60 rs_int=600   $ 3 ohm for the ring current, 0.16 pF at 0 V and 0.08 pF at 5 V on the drain

* ----------------------------------------------------------------------
* Reservoir
* ----------------------------------------------------------------------
xres0  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres1  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres2  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres3  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres4  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres5  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres6  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres7  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres8  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres9  reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres10 reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres11 reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres12 reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF
xres13 reservoir vcode sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 14 make 25.5 pF

* ----------------------------------------------------------------------
* Bleed
* ----------------------------------------------------------------------
xbleed reservoir vcode vss sky130_fd_pr__res_high_po_0p35 l=88.9   $ 100 k, 2.5 us with the reservoir

.ends drain_clamp
