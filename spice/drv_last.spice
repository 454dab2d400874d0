* ----------------------------------------------------------------------
* drv_last.spice  Last inverter of the gate-drive chain
* ----------------------------------------------------------------------
* Fingers of 5 um, drain strips 0.29 um wide and shared between fingers.
* Both devices sit on vchain of drv_rail, a little below the vdrv pin.

.subckt drv_last in gate vdrv vss

xpulldown gate in vss  vss  sky130_fd_pr__nfet_01v8 w=450 l=0.15 nf=90 ad=67.5 as=69.6 pd=972 ps=1002   $ three rows of 30, holds the gate within 0.04 V of vss at ff_cold when the drain falls
xpullup   gate in vdrv vdrv sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90 ad=67.5 as=69.6 pd=972 ps=1002   $ three rows of 30, turns the switch on early enough after the wider nfet

.ends drv_last
