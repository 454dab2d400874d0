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
ddiode drain reservoir pd2nw_11v0 area=200 pj=60   $ 3 ohm for the ring current, 0.16 pF at 0 V and 0.08 pF at 5 V on the drain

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

* ----------------------------------------------------------------------
* P+ to n-well 11 V junction
* ----------------------------------------------------------------------
* The kit's sky130_fd_pr__diode_pd2nw_11v0 card with rs restored to
* 600 ohm um^2 over the area, the value of the kit's own device model
* file. The combined subcircuit gives rs as 600e-12 over an area in
* um^2, which leaves no series resistance (1 A at 1.2 V for 100 um^2),
* and the whole circuit then fails with a timestep too small at the
* first carrier cycle.
.model pd2nw_11v0 d
+ level = 3
+ tlevc = 1
+ area  = 1e12
+ cj    = {0.00077547*1e-12*sw_func_psd_nw_cj}
+ mj    = 0.33956
+ pb    = 0.6587
+ cjsw  = {9.8717e-011*1e-6*sw_func_psd_nw_cj}
+ mjsw  = 0.24676
+ php   = 1
+ cta   = 0.00096
+ ctp   = 3e-005
+ tpb   = 0.001671
+ tphp  = 0
+ js    = 2.1483e-017
+ jsw   = 4.02e-018
+ n     = 1.3632
+ rs    = 600
+ ik    = {4.76e-008/1e-12}
+ ikr   = 0
+ bv    = {12.69/sw_func_psd_nw_cj}
+ ibv   = 0.00106
+ trs   = 0
+ eg    = 1.05
+ xti   = 10
+ tref  = 30
+ tcv   = 0
+ gap1  = 0.000473
+ gap2  = 1110
+ ttt1  = 0
+ ttt2  = 0
+ tm1   = 0
+ tm2   = 0
+ lm    = 0
+ lp    = 0
+ wm    = 0
+ wp    = 0
+ xm    = 0
+ xoi   = 10000
+ xom   = 10000
+ xp    = 0
+ xw    = 0

.ends drain_clamp
