* ----------------------------------------------------------------------
* drv_front.spice  First three stages of the gate-drive chain
* ----------------------------------------------------------------------
* Three inversions here and one in drv_last, so a clock idling low
* holds the switch gate low and the choke carries no current. The
* chain's supply is vchain of drv_rail, a little below the vdrv pin.

.subckt drv_front clk out vdrv vss

* clock termination: with the 50 ohm source it takes the clock's high
* level 2.4 % below the pin's, 1.93 V at ff_cold, so that the first
* stage's gate stays under the 1.98 V of the 1.8 V devices (the clock
* idles low and costs 0.8 mW at tt while it runs)
xrterm clk vss sky130_fd_pr__res_generic_po w=1 l=40   $ 2 kohm

* stage one
xn1 n1 clk vss  vss  sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=5.0 ps=5.0           $ 12 fF on the 50 ohm clock source
xp1 n1 clk vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2         $ 2.2 times the nfet for equal edges

* stage two
xn2 n2 n1 vss  vss  sky130_fd_pr__nfet_01v8 w=11.25 l=0.15 nf=2 ad=1.63 as=3.26 pd=12 ps=24      $ taper of five from stage one
xp2 n2 n1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.63 as=5.44 pd=26.5 ps=39.8     $ 2.2 times the nfet for equal edges

* stage three
xn3 out n2 vss  vss  sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.4 as=13 pd=78 ps=98         $ taper of six, drives the 1.5 pF of drv_last
xp3 out n2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=26.2 pd=170 ps=192    $ 2.2 times the nfet for equal edges

.ends drv_front
