* ----------------------------------------------------------------------
* pa_switch.spice  Thick-oxide class-E switch in four amplitude slices
* ----------------------------------------------------------------------
* 280 fingers of 10 um on one drain and one source, eight rows of 35.
* Each row holds 1, 5, 10 and 19 fingers of slices 0 to 3, so every
* slice sees the same drain wiring. A slice whose gate is held low
* keeps its drain capacitance on the drain, so the class-E shunt C does
* not change with the amplitude code. Strips 0.61 um wide (contact and
* poly spacing), 3.05 um2 of drain and 3.07 um2 of source a finger.

.subckt pa_switch drain gate0 gate1 gate2 gate3 vss

xslice0 drain gate0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80   l=0.5 nf=8   ad=24.4  as=24.6  pd=84.9 ps=85.5   $ least slice, one finger a row; with 16 the range at ff_cold was 13.6 dB, with 8 it is 19.5 dB (trial in design notes 1.21)
xslice1 drain gate1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400  l=0.5 nf=40  ad=122   as=122.9 pd=424  ps=427    $ five a row, above slice 0 so the power rises with the code
xslice2 drain gate2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800  l=0.5 nf=80  ad=244   as=245.7 pd=849  ps=855    $ ten a row, above slices 0 and 1 together
xslice3 drain gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1520 l=0.5 nf=152 ad=463.6 as=466.9 pd=1613 ps=1624   $ the rest of the 280, above slices 0 to 2 together

.ends pa_switch
