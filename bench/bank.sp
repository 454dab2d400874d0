Phase bank impedance at 915 MHz over the 16 codes
* ----------------------------------------------------------------------
* bank.sp  Bank reactance and loss per code
* ----------------------------------------------------------------------

.include spice/bank_wells.spice

* ----------------------------------------------------------------------
* Bank and bias supply
* ----------------------------------------------------------------------
vcode  vcode 0 dc {vcode}
vc0    c0    0 dc 0
vc1    c1    0 dc 0
vc2    c2    0 dc 0
vc3    c3    0 dc 0

xbank  xin xout c0 c1 c2 c3 vcode 0 pwell dnwell xbank
xwells pwell dnwell 0 bank_wells

* ----------------------------------------------------------------------
* Terminations
* ----------------------------------------------------------------------
* drain side, near the series coil's 32 ohm
vdrive drive 0     dc 0 ac 1
rdrive drive src   32
vprobe src   xin   dc 0

* match coil (Q 40), shunt capacitor and load
vout   xout  xm    dc 0
lmatch xm    lm1   4.17n
rmatch lm1   rfout 0.599
cmatch rfout 0     0.8p
rload  rfout 0     50

* ----------------------------------------------------------------------
* Impedance per code
* ----------------------------------------------------------------------
* x_k is the imaginary part of (V(xin) - V(xout))/I(xin). r_k is the
* power lost between xin and xout over |I(xin)|^2. The real part of
* the same ratio is not used, because the well junctions and resistor
* ends shunt the bank to ground and turn it negative by 1 to 3 ohm.
.control
set num_threads=1
echo "f0 915e6" > bank.meta
op
let high = v(vcode)
set vhigh = "$&high"

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($k - 2*floor($k/2))*$vhigh
  let level1 = (floor($k/2) - 2*floor($k/4))*$vhigh
  let level2 = (floor($k/4) - 2*floor($k/8))*$vhigh
  let level3 = floor($k/8)*$vhigh
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  op
  ac lin 1 915e6 915e6

  let pin  = real(v(xin)*conj(i(vprobe)))
  let pout = real(v(xout)*conj(i(vout)))
  let xk   = imag((v(xin) - v(xout))/i(vprobe))
  let rk   = (pin - pout)/mag(i(vprobe))^2
  if (real(frequency) > 9e8) & (xk < 0) & (rk > 0)
    echo "x_$k $&xk" >> bank.meta
    echo "r_$k $&rk" >> bank.meta
  else
    echo "Error: bank impedance at code $k failed"
  end
end
.endc

.end
