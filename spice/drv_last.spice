* ----------------------------------------------------------------------
* drv_last.spice  Last inverter of the gate-drive chain
* ----------------------------------------------------------------------
* Fingers of 5 um, drain strips 0.29 um wide and shared between fingers.

.subckt drv_last in gate vdrv vss

xpulldown gate in vss  vss  sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.5 as=23.2 pd=324 ps=334   $ about 11 ohm into the 4.5 pF switch gate, 100 ps edges
xpullup   gate in vdrv vdrv sky130_fd_pr__pfet_01v8 w=330 l=0.15 nf=66 ad=48.3 as=49.1 pd=696 ps=706   $ 2.2 times the nfet for equal rise and fall

.ends drv_last
