alnico-swing supply bench, carrier at VPA 1.8 V with the code rail low
* ----------------------------------------------------------------------
* supply.sp  Carrier under a late code rail
* ----------------------------------------------------------------------
* The clock runs at code 0 from 1 ns to the end, while the code rail
* is held at 0, 0.5 and 1.5 V and then at the corner's vcode, 500 ns at
* each level. VPA is 1.8 V whatever the corner gives.
* bench/supply_post.tcl reads the files.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param cycles     = 1832
.param rcode_line = 2
.param lcode_line = 2n

* ----------------------------------------------------------------------
* Code rail
* ----------------------------------------------------------------------
* The rail comes from a regulator off the core. rcode_line is its
* source resistance with the trace, and lcode_line the bond wire and
* package lead of the pin, so the core's RF return on vcode meets a
* real line and not an ideal source.

* ----------------------------------------------------------------------
* Code pins, code 0 from vcode-domain logic
* ----------------------------------------------------------------------
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 0

.control
set num_threads = 1
set numdgt = 12

* The well junctions forward-biased at a low vcode make the run stiff,
* so it integrates with gear.
option method = gear
alterparam vpa = 1.8
reset

* vcode at 0, 0.5 and 1.5 V and the corner's value, 500 ns each with
* 20 ns ramps
let hold   = 500e-9
let t_end  = 4*hold
let corner = @vcode_supply[dc]
alter vcode_supply dc = 0
alter @vcode_supply[pwl] = [ 0 0 500e-9 0 520e-9 0.5 1000e-9 0.5 1020e-9 1.5 1500e-9 1.5 1520e-9 $&corner ]
set nodes = ( drain vpa vcode vcode_source xin xout rfout xcore.xclamp.reservoir xcore.xclamp.middle
+ xcore.xbank.xmid xcore.pwell xcore.dnwell xcore.xbank.bn xcore.xbank.vlo xcore.xbank.vhi
+ xcore.xbank.sa0 xcore.xbank.sa1 xcore.xbank.sa2 xcore.xbank.sa3
+ xcore.xbank.sb0 xcore.xbank.sb1 xcore.xbank.sb2 xcore.xbank.sb3
+ xcore.xbank.g0 xcore.xbank.g1 xcore.xbank.g2 xcore.xbank.g3 )
save $nodes vcode_supply#branch
tran 10p $&t_end 0 5p

* ----------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------
* A missing node, a run that ended early or a VPA other than 1.8 V
* gives no figure. A failed let keeps the old value, so each node's
* length starts at 0.
let ok = 1
foreach node $nodes
  let found = 0
  let found = length(v($node))
  if found lt 1
    echo "Error: supply run has no node $node"
    let ok = 0
  end
end
let found = 0
let found = length(vcode_supply#branch)
if found lt 1
  echo "Error: supply run has no current of vcode_supply"
  let ok = 0
end
let t_last = 0
let t_last = vecmax(time)
if t_last lt (t_end - 1e-12)
  echo "Error: supply run ended at $&t_last s, before $&t_end s"
  let ok = 0
end

* ----------------------------------------------------------------------
* Figures, one set for each held level and the ramp into it
* ----------------------------------------------------------------------
if ok gt 0.5
  let vpa_low  = vecmin(v(vpa))
  let vpa_high = vecmax(v(vpa))
  if (abs(vpa_low - 1.8) gt 1e-3) | (abs(vpa_high - 1.8) gt 1e-3)
    echo "Error: supply run has VPA from $&vpa_low V to $&vpa_high V, not 1.8 V"
    let ok = 0
  end
end
if ok gt 0.5
  let level_v = vector(4)
  let level_v[0] = 0
  let level_v[1] = 0.5
  let level_v[2] = 1.5
  let level_v[3] = v(vcode_source)[length(time) - 1]
  let reservoir = v(xcore.xclamp.reservoir)
  let middle    = v(xcore.xclamp.middle)
  let pwell     = v(xcore.pwell)
  let dnwell    = v(xcore.dnwell)

  * meta file for the post script
  echo "hold $&hold"       > supply.meta
  echo "t_end $&t_end"    >> supply.meta

  let k = 0
  while k lt 4
    let inside  = (time ge k*hold) * (time le (k + 1)*hold)
    let outside = 1e3*(1 - inside)
    let swing = vecmax(v(drain) - outside) - vecmin(v(drain) + outside)
    if swing lt 2
      echo "Error: supply level $&k has a drain swing of $&swing V, no carrier"
      let ok = 0
    end
    let k = k + 1
  end
end
if ok gt 0.5
  let k = 0
  while k lt 4
    * outside lifts every sample beyond the level's span by 1 kV, so a
    * masked sample never wins a least or a largest
    let inside  = (time ge k*hold) * (time le (k + 1)*hold)
    let outside = 1e3*(1 - inside)
    let vcode_v = level_v[k]
    echo "level_$&k $&vcode_v" >> supply.meta

    * clamp reservoir, its two MIM groups and the diode
    let reservoir_v = vecmax(reservoir - outside)
    let mim_v       = vecmax(abs(reservoir - middle) - outside)
    let across      = vecmax(abs(middle) - outside)
    let mim_v       = (across gt mim_v) ? across : mim_v
    let diode_v     = vecmax(reservoir - v(drain) - outside)

    * bank, base strings, levels and C_m
    let across = vecmax(abs(v(xout) - v(xcore.xbank.xmid)) - outside)
    let mim_v  = (across gt mim_v) ? across : mim_v
    let across = vecmax(abs(v(xcore.xbank.xmid) - pwell) - outside)
    let mim_v  = (across gt mim_v) ? across : mim_v
    let across = vecmax(abs(pwell - v(xcore.xbank.bn)) - outside)
    let mim_v  = (across gt mim_v) ? across : mim_v
    let across = vecmax(abs(v(xin) - v(xcore.xbank.bn)) - outside)
    let mim_v  = (across gt mim_v) ? across : mim_v
    foreach node rfout xcore.xbank.vlo xcore.xbank.vhi
      let across = vecmax(abs(v($node)) - outside)
      let mim_v  = (across gt mim_v) ? across : mim_v
    end

    * bank switches: MIMs, body, junctions and gate against each channel end
    let junction_v = vecmin(dnwell - pwell + outside)
    let least      = vecmin(dnwell + outside)
    let junction_v = (least lt junction_v) ? least : junction_v
    let body_v     = 1e3
    let vgs_low_v  = 1e3
    let vgs_high_v = -1e3
    foreach bit 0 1 2 3
      let across = vecmax(abs(v(xcore.xbank.xmid) - v(xcore.xbank.sa$bit)) - outside)
      let mim_v  = (across gt mim_v) ? across : mim_v
      let across = vecmax(abs(v(xcore.xbank.sb$bit) - v(xin)) - outside)
      let mim_v  = (across gt mim_v) ? across : mim_v
      foreach end sa sb
        let channel    = v(xcore.xbank.{$end}{$bit})
        let least      = vecmin(channel - pwell + outside)
        let junction_v = (least lt junction_v) ? least : junction_v
        let least      = vecmin(pwell - channel + outside)
        let body_v     = (least lt body_v) ? least : body_v
        let vgs        = v(xcore.xbank.g{$bit}) - channel
        let least      = vecmin(vgs + outside)
        let vgs_low_v  = (least lt vgs_low_v) ? least : vgs_low_v
        let most       = vecmax(vgs - outside)
        let vgs_high_v = (most gt vgs_high_v) ? most : vgs_high_v
      end
    end

    print vcode_v
    print reservoir_v
    print mim_v
    print diode_v
    print body_v
    print junction_v
    print vgs_low_v
    print vgs_high_v
    let k = k + 1
  end
end

* ----------------------------------------------------------------------
* Waveforms for the post script
* ----------------------------------------------------------------------
* The sink current flows from the core's vcode pin into the rail.
if ok gt 0.5
  let vcode_pin = v(vcode)
  let sink      = vcode_supply#branch
  set wr_singlescale
  set wr_vecnames
  wrdata supply.dat vcode_pin sink
else
  echo "Error: supply run gives no figure"
end
.endc

.end
