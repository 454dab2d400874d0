* ----------------------------------------------------------------------
* alnico_swing.spice  Top of the class-E core
* ----------------------------------------------------------------------
* The DC feed choke, the series coil and the match coil are off the
* core. The supply VPA reaches the drain only through the choke. A
* bench includes bank_wells.spice beside this file.


.subckt alnico_swing clk code0 code1 code2 code3 amp0 amp1 amp2 amp3
+ drain xin xout rfout vdrv vcode vss

* ----------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------
* The chain's 1.8 V devices sit on vchain, below the vdrv pin (drv_rail)
xrail  vdrv vchain vss drv_rail
xfront clk drive vchain vss drv_front
xlast  drive amp0 amp1 amp2 amp3 gate0 gate1 gate2 gate3 vchain vss drv_last

* ----------------------------------------------------------------------
* Switch, four amplitude slices
* ----------------------------------------------------------------------
xswitch drain gate0 gate1 gate2 gate3 vss pa_switch

* ----------------------------------------------------------------------
* Drain clamp
* ----------------------------------------------------------------------
xclamp drain vcode vss drain_clamp

* ----------------------------------------------------------------------
* Phase bank
* ----------------------------------------------------------------------
xbank xin xout code0 code1 code2 code3 vcode vss pwell dnwell xbank
xwells pwell dnwell vss bank_wells

* ----------------------------------------------------------------------
* Match shunt capacitor
* ----------------------------------------------------------------------
* four 10 um units, 0.8 pF, take the 50 ohm load to about 47 ohm (by hand); the
* drawn bank's wiring to the substrate already lowers the resistance
* at the drain, to 20 to 29 ohm over the codes at tt (AC run of the load
* seen from the drain, switch left out, extracted bank; scratch deck)
xmatch1 rfout vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xmatch2 rfout vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xmatch3 rfout vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xmatch4 rfout vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0


.ends alnico_swing
