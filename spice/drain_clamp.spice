* ----------------------------------------------------------------------
* drain_clamp.spice  Peak clamp that catches the drain ring-down
* ----------------------------------------------------------------------
* The reservoir rests up to about 6.5 V above ground, and a MIM holds
* 5.0 V, so it returns to vss through two MIM groups in series. It
* must not return to vcode: with the carrier running and vcode low, a
* MIM to vcode carries the whole reservoir level. The bleed still
* returns to vcode, so the code rail must sink its current (about
* 30 uA at the corner's vcode, 60 uA with vcode at 0).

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
* Each group carries half of the reservoir level. 28 units a group in
* series make the 25.5 pF of the single group to vcode that it replaces.
xrtop0  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop1  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop2  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop3  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop4  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop5  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop6  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop7  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop8  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop9  reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop10 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop11 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop12 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop13 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop14 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop15 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop16 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop17 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop18 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop19 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop20 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop21 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop22 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop23 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop24 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop25 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop26 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrtop27 reservoir middle sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF

xrbot0  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot1  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot2  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot3  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot4  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot5  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot6  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot7  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot8  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot9  middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot10 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot11 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot12 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot13 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot14 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot15 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot16 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot17 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot18 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot19 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot20 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot21 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot22 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot23 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot24 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot25 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot26 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF
xrbot27 middle    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF unit, 28 make 51 pF

* ----------------------------------------------------------------------
* Midpoint and bleed
* ----------------------------------------------------------------------
* The divider matches the groups' ratio, so it holds the midpoint at
* half the reservoir level with no slow settling.
xdivtop reservoir middle vss sky130_fd_pr__res_high_po_0p35 l=250    $ 250 k, 13 uA at 6.5 V
xdivbot middle    vss    vss sky130_fd_pr__res_high_po_0p35 l=250    $ 250 k, 13 uA at 6.5 V
xbleed  reservoir vcode  vss sky130_fd_pr__res_high_po_0p35 l=88.9   $ 100 k, 2.5 us with the reservoir

.ends drain_clamp
