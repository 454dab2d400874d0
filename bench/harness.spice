* ----------------------------------------------------------------------
* harness.spice  Supplies, clock, core and off-core coils
* ----------------------------------------------------------------------
* Shared by the whole-circuit benches. A deck sets the number of clock
* cycles and drives the code pins codesrc0 to codesrc3.

.include spice/alnico_swing.spice
.include spice/bank_wells.spice

* ----------------------------------------------------------------------
* Carrier and off-core coils
* ----------------------------------------------------------------------
.param f0       = 915e6
.param period   = {1/f0}
.param omega    = {2*3.14159265*f0}
.param delay    = 1n
.param duty     = 0.5
.param lchoke   = 25n
.param lseries  = 13.7n
.param lmatch   = 4.17n
.param qchoke   = 8
.param qcoil    = 40

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The code rail reaches the vcode pin through its line, a short unless
* a deck sets rcode_line and lcode_line. The line's resistance is a
* current-controlled source, because a resistor cannot be zero.
.param rcode_line = 0
.param lcode_line = 0

vpa_supply   vpa          0            {vpa}
vdrv_supply  vdrv         0            {vdd}
vcode_supply vcode_source 0            {vcode}
hcode_line   vcode_line   vcode_source vcode_supply {rcode_line}
lcode_line   vcode_line   vcode        {lcode_line}

* ----------------------------------------------------------------------
* Clock, 50 ohm source with 100 ps edges, idles low
* ----------------------------------------------------------------------
* duty is the high time at half swing over the period
vclock clksrc 0 pulse(0 {vdd} {delay} 100p 100p {duty*period-100p} {period} {cycles})
rclock clksrc clk 50

* ----------------------------------------------------------------------
* Code pins, 1 kohm logic drive
* ----------------------------------------------------------------------
rcode0 codesrc0 code0 1k
rcode1 codesrc1 code1 1k
rcode2 codesrc2 code2 1k
rcode3 codesrc3 code3 1k

* ----------------------------------------------------------------------
* Amplitude pins, vdrv-domain logic, 1 kohm drive
* ----------------------------------------------------------------------
* amp is the amplitude code, 15 (the whole switch) unless a deck sets
* it. The sources are piecewise linear, so that a deck can alter them
* into a sequence of codes.
.param amp   = 15
.param abit0 = {amp - 2*floor(amp/2)}
.param abit1 = {floor(amp/2) - 2*floor(amp/4)}
.param abit2 = {floor(amp/4) - 2*floor(amp/8)}
.param abit3 = {floor(amp/8) - 2*floor(amp/16)}
vamp0 ampsrc0 0 pwl(0 {vdd*abit0} 1 {vdd*abit0})
vamp1 ampsrc1 0 pwl(0 {vdd*abit1} 1 {vdd*abit1})
vamp2 ampsrc2 0 pwl(0 {vdd*abit2} 1 {vdd*abit2})
vamp3 ampsrc3 0 pwl(0 {vdd*abit3} 1 {vdd*abit3})
ramp0 ampsrc0 amp0 1k
ramp1 ampsrc1 amp1 1k
ramp2 ampsrc2 amp2 1k
ramp3 ampsrc3 amp3 1k

* ----------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------
xcore clk code0 code1 code2 code3 amp0 amp1 amp2 amp3 drain xin xout rfout
+ vdrv vcode 0 alnico_swing

* ----------------------------------------------------------------------
* Off-core coils and load
* ----------------------------------------------------------------------
* The choke's Q is a parallel resistance, because its DC current
* must not flow through a series wL/Q.
lchoke   vpa    choke  {lchoke}
rchoke_q vpa    choke  {qchoke*omega*lchoke}
rchoke   choke  drain  1
lseries  drain  series {lseries}
rseries  series xin    {omega*lseries/qcoil}
lmatch   xout   match  {lmatch}
rmatch   match  rfout  {omega*lmatch/qcoil}
rload    rfout  0      50
