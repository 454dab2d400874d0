alnico-swing last driver tables for the model
* ----------------------------------------------------------------------
* driver.sp  drv_last output current and capacitances
* ----------------------------------------------------------------------
* The output current is a DC sweep over input and output. The
* capacitances come from the output admittance at 915 MHz, the output
* driven with the input held (c_out) and the input driven with the
* output held (c_in, the output charge that a rising input pushes in).

.include spice/drv_last.spice

* ----------------------------------------------------------------------
* Last driver, both ends held
* ----------------------------------------------------------------------
* drv_last's supply is the chain's rail (drv_rail), which sits below the
* vdrv pin while the carrier runs. The model bench (bench/model.tcl)
* sets vrail to its mean over the cycle that the drive run tabulates.
vdrv_supply vdrv 0 {vrail}
vinput  drive 0 dc 0 ac 0
voutput gate  0 dc 0 ac 0
xlast drive vdrv vdrv vdrv vdrv gate gate gate gate vdrv 0 drv_last

* A slice's latch is transparent only while the input is high, and an
* operating point with the input low leaves it metastable near half the
* rail, so every latch is started holding its enable.
.nodeset v(xlast.held0)={vrail} v(xlast.held1)={vrail} v(xlast.held2)={vrail} v(xlast.held3)={vrail}

.control
set num_threads = 1
set numdgt = 12
set wr_singlescale
set wr_vecnames
let omega = 2*pi*915e6

* output current into the gate, output inner, input outer
dc voutput -0.6 2.6 0.05 vinput -0.2 2.2 0.05
let iout = i(voutput)
wrdata driver_dc.dat v(drive) iout
let rail = @vdrv_supply[dc]
foreach slice 0 1 2 3
  let enable = vecmin(v(xlast.en{$slice}))
  if enable lt 0.9*rail
    echo "Error: driver sweep with slice $slice disabled"
  end
end
destroy all

* capacitances, input and output on a coarser grid
echo "vin vout c_out c_in" > driver_caps.dat
let vin = -0.2
while vin < 2.25
  alter vinput dc = $&vin
  let vout = -0.6
  while vout < 2.65
    alter voutput dc = $&vout
    alter voutput ac = 1
    alter vinput ac = 0
    ac lin 1 915e6 915e6
    let cout = imag(-i(voutput))/omega
    set output_cap = "$&cout"
    alter voutput ac = 0
    alter vinput ac = 1
    ac lin 1 915e6 915e6
    let cin = imag(i(voutput))/omega
    if real(frequency) gt 9e8
      echo "$&vin $&vout $output_cap $&cin" >> driver_caps.dat
    else
      echo "Error: driver AC run failed at input $&vin output $&vout"
    end
    destroy all
    let vout = vout + 0.1
  end
  let vin = vin + 0.1
end
.endc

.end
