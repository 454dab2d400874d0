alnico-swing stuck bench, clock held high at the PA supply
* ----------------------------------------------------------------------
* stuck.sp  PA supply current with the clock stuck high
* ----------------------------------------------------------------------
* A clock held high keeps the switch on, so the choke carries VPA over
* the switch and choke resistance. The clock rises once and the run
* lasts five choke time constants. The figure has no row of the
* specification and is printed for the datasheet.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
* A one-second period holds the single clock pulse high for the run
.param period = 1
.param cycles = 1

* ----------------------------------------------------------------------
* Code pins at code 8
* ----------------------------------------------------------------------
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 {vcode}

.control
tran 100p 60n
let ipa = -i(vpa_supply)
let stuck_ma = 0
meas tran stuck_ma avg ipa from=50n to=60n
* every slice's gate, amplitude code 15
let vgate = 1e3
foreach slice 0 1 2 3
  let level = 0
  meas tran level avg v(xcore.gate$slice) from=50n to=60n
  let vgate = (level lt vgate) ? level : vgate
end
if (vgate > 0.9*@vdrv_supply[dc]) & (stuck_ma > 0)
  let stuck_current_ma = 1000*stuck_ma
  print stuck_current_ma
else
  echo "Error: switch gate not high or no supply current with the clock stuck high"
end
.endc

.end
