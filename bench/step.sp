alnico-swing step bench, code step from 7 to 8 under carrier
* ----------------------------------------------------------------------
* step.sp  Code step from 7 to 8 with the carrier on
* ----------------------------------------------------------------------
* The carrier runs from the operating point at code 7 and the code pins
* switch to 8 after it has settled. bench/step_post.tcl reads the files.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param cycles   = 1200
.param t_step   = 200n
.param t_edge   = 100p

* ----------------------------------------------------------------------
* Code pins, 7 to 8, from vcode-domain logic
* ----------------------------------------------------------------------
vcode0 codesrc0 0 pwl(0 {vcode} {t_step} {vcode} {t_step+t_edge} 0)
vcode1 codesrc1 0 pwl(0 {vcode} {t_step} {vcode} {t_step+t_edge} 0)
vcode2 codesrc2 0 pwl(0 {vcode} {t_step} {vcode} {t_step+t_edge} 0)
vcode3 codesrc3 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vcode})

.control
* print keeps twelve digits, echo only six
set numdgt = 12
let t_step = 200e-9
let t_stop = 1e-9 + 1100/915e6
tran 10p $&t_stop 0 8p

set wr_singlescale
set wr_vecnames
let clk = v(clksrc)
wrdata step.dat clk rfout

echo "f0 915e6"          > step.meta
print t_step            >> step.meta
print t_stop            >> step.meta
.endc

.end
