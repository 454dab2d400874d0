* ----------------------------------------------------------------------
* pa_switch.spice  Thick-oxide class-E switch, drain is the shunt C
* ----------------------------------------------------------------------
* 280 fingers of 10 um with 140 shared drain strips, source on both
* sides of each drain. Strips 0.61 um wide (contact and poly spacing).

.subckt pa_switch drain gate vss

xswitch drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2800 l=0.5 nf=280 ad=854 as=860 pd=2971 ps=2992   $ 1.4 ohm on, off-state drain C 1.38 pF at 1.5 V is the whole shunt C

.ends pa_switch
