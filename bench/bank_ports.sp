alnico-swing bank two-port and match capacitor for the model
* ----------------------------------------------------------------------
* bank_ports.sp  Bank admittance matrix per code and C_m
* ----------------------------------------------------------------------
* The whole core sits with its clock low, so that the bank carries its
* own wells and bias exactly as in the pa bench. xin and xout are driven
* in turn at 915 MHz with the other held, and rfout alone gives C_m. The
* drain is held at VPA, where the choke leaves it.

.include spice/alnico_swing.spice
.include spice/bank_wells.spice

* ----------------------------------------------------------------------
* Core, clock low
* ----------------------------------------------------------------------
vdrv_supply  vdrv  0 {vdd}
vcode_supply vcode 0 {vcode}
vclock clk   0 dc 0
vdrain drain 0 dc {vpa}
vc0    code0 0 dc 0
vc1    code1 0 dc 0
vc2    code2 0 dc 0
vc3    code3 0 dc 0
vin    xin   0 dc {vpa} ac 0
vout   xout  0 dc 0 ac 0
vrf    rfout 0 dc 0 ac 0

xcore clk code0 code1 code2 code3 vdrv vdrv vdrv vdrv drain xin xout rfout vdrv vcode 0
+ alnico_swing

.control
set num_threads = 1
let omega = 2*pi*915e6
let high = @vcode_supply[dc]
echo "code y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im" > bank_ports.dat

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($k - 2*floor($k/2))*high
  let level1 = (floor($k/2) - 2*floor($k/4))*high
  let level2 = (floor($k/4) - 2*floor($k/8))*high
  let level3 = floor($k/8)*high
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3

  * xin driven
  alter vin ac = 1
  alter vout ac = 0
  ac lin 1 915e6 915e6
  let y11_re = real(-i(vin))
  let y11_im = imag(-i(vin))
  let y21_re = real(-i(vout))
  let y21_im = imag(-i(vout))
  set column1 = "$&y11_re $&y11_im $&y21_re $&y21_im"
  let found = real(frequency) gt 9e8
  set found_in = "$&found"
  destroy all

  * xout driven
  alter vin ac = 0
  alter vout ac = 1
  ac lin 1 915e6 915e6
  let y12_re = real(-i(vin))
  let y12_im = imag(-i(vin))
  let y22_re = real(-i(vout))
  let y22_im = imag(-i(vout))
  let found = real(frequency) gt 9e8
  if found and $found_in
    echo "$k $column1 $&y12_re $&y12_im $&y22_re $&y22_im" >> bank_ports.dat
  else
    echo "Error: bank AC run failed at code $k"
  end
  destroy all
  alter vout ac = 0
end

* C_m at rfout, every code pin low
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vrf ac = 1
ac lin 1 915e6 915e6
let c_match_f = imag(-i(vrf))/omega
if real(frequency) gt 9e8
  print c_match_f > match.dat
else
  echo "Error: match capacitor AC run failed"
end
.endc

.end
