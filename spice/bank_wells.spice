* ----------------------------------------------------------------------
* bank_wells.spice  Isolated p-well and deep n-well junctions
* ----------------------------------------------------------------------
* The drawn p-well (layout/draw.tcl, xbank) holds 16 switch units of
* 33 fingers of 10 um on a 4 x 4 grid. The deep n-well is 147.3 x
* 153.41 um, and its n-well ring reaches 0.55 um beyond that edge and
* 1.03 um inside it, so the p-well inside the ring is 145.24 x 151.35 um
* and the n-type region facing the substrate is 148.4 x 154.51 um. The
* cards take area in um^2 and perimeter in um, unscaled.
*
* The capacitance-only extraction of the drawn bank gives the wells
* only as linear capacitors, at zero bias. layout/merge.tcl leaves those
* two out of the merged netlist that the benches simulate, so these
* cards alone count the junctions, with their bias.
*
* The two cards are the kit's diode_pw2dn and diode_ps2dn without rs.
* Leave rs out because the kit's value (9e-10 over the area) is a 1e13 S
* branch on the well node, which leaves about 2 mS of false conductance
* in the AC solution and several ohms of false bank loss.
*
* ngspice's diode continues the sidewall charge above fc times php
* with the bottom's coefficient (pb and mj), so with the kit's sidewall
* potential the charge jumps where a forward-biased junction crosses
* that point, and a run with vcode near 0 at -40 C stopped there with a
* timestep too small. php and tphp are therefore raised until the two
* coefficients agree at every temperature, by 3.4 % on the p-well card
* and 9.7 % on the substrate card (php = pb k_b / k_sw, with k = (1 -
* 0.5^(1 - m)) / (1 - m) for fc 0.5). The sidewall capacitance moves by
* under 3 % at the bank's reverse bias.

.subckt bank_wells pwell dnwell vss

dpw pwell dnwell pw2dn area=21982 pj=593.2   $ p-well 145.24 x 151.35 um
dnw vss   dnwell ps2dn area=22929 pj=605.8   $ deep n-well and ring 148.4 x 154.51 um

* ----------------------------------------------------------------------
* P-well to deep n-well
* ----------------------------------------------------------------------
.model pw2dn d
+ level = 3
+ tlevc = 1
+ area  = 1e12
+ cj    = {sw_pw_dnw_cj*1e-12}
+ mj    = 0.33982
+ pb    = 0.58758
+ cjsw  = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw  = 0.23357
+ php   = 0.6078
+ cta   = 0.0016157
+ ctp   = 0.0008
+ tpb   = 0.0025003
+ tphp  = 0.0025864
+ js    = 1.4693e-017
+ jsw   = 7.41e-018
+ n     = 1.0791
+ ik    = {2.08e-009/1e-12}
+ ikr   = {0/1e-12}
+ bv    = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv   = 0.00106
+ trs   = 0
+ eg    = 1.17
+ xti   = 3.0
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

* ----------------------------------------------------------------------
* Substrate to deep n-well
* ----------------------------------------------------------------------
.model ps2dn d
+ level = 3
+ tlevc = 1
+ area  = 1e12
+ cj    = {sw_dnw_sub_cj*1e-12}
+ mj    = 0.49
+ pb    = 0.5348
+ cjsw  = {8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw  = 0.20024
+ php   = 0.58684
+ cta   = 0.0016157
+ ctp   = 0.0008
+ tpb   = 0.0025003
+ tphp  = 0.0027436
+ js    = 6.1049e-017
+ jsw   = 8.1115e-016
+ n     = 1.0791
+ ik    = {2.08e-009/1e-12}
+ ikr   = {0/1e-12}
+ bv    = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv   = 0.00106
+ trs   = 0
+ eg    = 1.17
+ xti   = 1.0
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

.ends bank_wells
