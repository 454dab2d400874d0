* ----------------------------------------------------------------------
* pa_switch.spice  Thick-oxide class-E switch, drain is the shunt C
* ----------------------------------------------------------------------
* 280 fingers of 10 um with 140 shared drain strips, source on both
* sides of each drain. Strips 0.61 um wide (contact and poly spacing).

.subckt pa_switch drain gate vss

* W sets the off-state drain capacitance near 1 pF, the shunt C for
* 32 ohm at 915 MHz, and gives about 1.4 ohm on-resistance at 1.8 V drive
xswitch drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5
+ w=2800 l=0.5 nf=280
+ ad=854 as=860 pd=2971 ps=2992

.ends pa_switch
