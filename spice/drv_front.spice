* ----------------------------------------------------------------------
* drv_front.spice  First three stages of the gate-drive chain
* ----------------------------------------------------------------------
* Three inversions here and one in drv_last, so a clock idling low
* holds the switch gate low and the choke carries no current.

.subckt drv_front clk out vdrv vss

* stage one
xn1 n1 clk vss  vss  sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=5.0 ps=5.0           $ 12 fF on the 50 ohm clock source
xp1 n1 clk vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2         $ 2.2 times the nfet for equal edges

* stage two
xn2 n2 n1 vss  vss  sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.31 as=2.61 pd=9.6 ps=19.2        $ taper of four from stage one
xp2 n2 n1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8       $ 2.2 times the nfet for equal edges

* stage three
xn3 out n2 vss  vss  sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.2 as=6.5 pd=39 ps=49           $ taper of four, drives the 0.8 pF of drv_last
xp3 out n2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=85 ps=96        $ 2.2 times the nfet for equal edges

.ends drv_front
