alnico-swing pa bench, whole core at the 16 phase codes
* ----------------------------------------------------------------------
* pa.sp  Whole core at every code, 100 carrier cycles each
* ----------------------------------------------------------------------
* Every code starts from its own operating point with the clock low, so
* the bank bias has settled before the carrier starts. The clock stops
* low after 100 cycles and the run goes on through the ring-down, which
* counts in the peak drain voltage. bench/pa_post.tcl reads the files.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param code     = 8
.param cycles   = 100
.param bit0     = {code - 2*floor(code/2)}
.param bit1     = {floor(code/2) - 2*floor(code/4)}
.param bit2     = {floor(code/4) - 2*floor(code/8)}
.param bit3     = {floor(code/8) - 2*floor(code/16)}

* ----------------------------------------------------------------------
* Code pins, static, from vcode-domain logic
* ----------------------------------------------------------------------
vcode0 codesrc0 0 {vcode*bit0}
vcode1 codesrc1 0 {vcode*bit1}
vcode2 codesrc2 0 {vcode*bit2}
vcode3 codesrc3 0 {vcode*bit3}

* ----------------------------------------------------------------------
* Threshold of the class-E switch
* ----------------------------------------------------------------------
* A separate one-finger copy of the switch's device (10 um, L 0.5 um),
* drain at 0.1 V, not connected to the core. The control block sweeps
* its gate before the transients. The switch's threshold is the gate
* voltage at a constant drain current of 100 nA x W/L = 2 uA, at this
* run's corner and temperature. The switch turns on when its gate rises
* through it, and pa_post.tcl takes the drain voltage at that instant
* (zvs_v).
vvth_drain vth_drain 0 0.1
vvth_gate  vth_gate  0 0
xvth vth_drain vth_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

.control
* print keeps twelve digits, echo only six
set numdgt = 12
let window_cycles = 20
let t_stop  = 1e-9 + 100/915e6
let t_start = t_stop - window_cycles/915e6
let t_end   = t_stop + 16/915e6

* threshold of the switch, gate voltage at 2 uA of drain current. Each
* sweep point solves the whole core again, so the sweep takes 10 mV
* steps and the crossing is read on the logarithm of the current, which
* is nearly straight between them. A sweep that never reaches 2 uA
* leaves no vector, and the set below fails.
dc vvth_gate 0 2.5 10m
let vth_log = log10(abs(i(vvth_drain)) + 1e-18)
meas dc vth_at find v(vth_gate) when vth_log=-5.698970004336
set switch_vth = "$&vth_at"
destroy all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  tran 10p $&t_end 0 5p

  * 1.8 V devices of the gate drive, every one as drain, gate, source
  * and body, over the whole run and before the clk vector below
  * replaces the clk node: drv_front's three inverters, the two
  * diode-connected bleed nfets of drv_rail, and in drv_last the latch
  * clock inverter and, for each slice, the latch (input and feedback
  * pass gates, two inverters), the off buffer and the leg (pulldown,
  * hold nfet, enable pfet to mid, mid's pulldown, switching pfet). nfets
  * sit in vss, the core's ground tied to the deck's ground, and pfets in
  * vchain, the chain's rail as the run sees it. Each amplitude pin
  * enters through a thick-oxide inverter, which is not a 1.8 V device,
  * and a low-pass filter, then a 1.8 V buffer onto vchain, listed here.
  let zero  = 0 * v(clk)
  let rail  = v(xcore.vchain)
  let clkin = v(clk)
  let n1    = v(xcore.xfront.n1)
  let n2    = v(xcore.xfront.n2)
  let drive = v(xcore.drive)
  let bleed = v(xcore.xrail.bleed)
  let inb   = v(xcore.xlast.inb)
  set drv_fixed = ( xfront.xn1    - n1    clkin zero  zero
+                   xfront.xp1    - n1    clkin rail  rail
+                   xfront.xn2    - n2    n1    zero  zero
+                   xfront.xp2    - n2    n1    rail  rail
+                   xfront.xn3    - drive n2    zero  zero
+                   xfront.xp3    - drive n2    rail  rail
+                   xrail.xbleed1 - rail  rail  bleed zero
+                   xrail.xbleed2 - bleed bleed zero  zero
+                   xlast.xclkn   - inb   drive zero  zero
+                   xlast.xclkp   - inb   drive rail  rail )
  set drv_slice = ( xlast.xbuf    n ampin ampb  zero  zero
+                   xlast.xbuf    p ampin ampb  rail  rail
+                   xlast.xtin    n held  drive ampin zero
+                   xlast.xtin    p held  inb   ampin rail
+                   xlast.xinv    n heldb held  zero  zero
+                   xlast.xinv    p heldb held  rail  rail
+                   xlast.xfbi    n en    heldb zero  zero
+                   xlast.xfbi    p en    heldb rail  rail
+                   xlast.xtfb    n held  inb   en    zero
+                   xlast.xtfb    p held  drive en    rail
+                   xlast.xoff    n off   en    zero  zero
+                   xlast.xoff    p off   en    rail  rail
+                   xlast.xpull   - gate  drive zero  zero
+                   xlast.xhold   - gate  off   zero  zero
+                   xlast.xpen    - mid   off   rail  rail
+                   xlast.xmid    n mid   off   zero  zero
+                   xlast.xpush   - gate  drive mid   rail )
  let drvvds  = 0
  let drvvgs  = 0
  let drvvgd  = 0
  let drvbody = 0
  set drv_vds_at  = none
  set drv_vgs_at  = none
  set drv_vgd_at  = none
  set drv_body_at = none
  foreach part fixed 0 1 2 3
    strcmp fixed_part $part fixed
    if $fixed_part eq 0
      set table = ( $drv_fixed )
      set number = ""
    else
      let held  = v(xcore.xlast.held{$part})
      let heldb = v(xcore.xlast.heldb{$part})
      let en    = v(xcore.xlast.en{$part})
      let off   = v(xcore.xlast.off{$part})
      let mid   = v(xcore.xlast.mid{$part})
      let gate  = v(xcore.gate{$part})
      let ampb  = v(xcore.xlast.ampb{$part})
      let ampin = v(xcore.xlast.ampin{$part})
      set table = ( $drv_slice )
      set number = $part
    end
    let word  = 1
    let words = $#table
    while word lt words
      set prefix = $table[$&word]
      let word = word + 1
      set suffix = $table[$&word]
      let word = word + 1
      set drain_node = $table[$&word]
      let word = word + 1
      set gate_node = $table[$&word]
      let word = word + 1
      set source_node = $table[$&word]
      let word = word + 1
      set body_node = $table[$&word]
      let word = word + 1
      strcmp plain $suffix -
      if $plain eq 0
        set device = {$prefix}{$number}
      else
        set device = {$prefix}{$number}{$suffix}
      end
      let vd = $drain_node
      let vg = $gate_node
      let vs = $source_node
      let vb = $body_node
      let j = vecmax(abs(vd - vs))
      if j > drvvds
        let drvvds = j
        set drv_vds_at = $device
      end
      let j = vecmax(abs(vg - vs))
      if j > drvvgs
        let drvvgs = j
        set drv_vgs_at = $device
      end
      let j = vecmax(abs(vg - vd))
      if j > drvvgd
        let drvvgd = j
        set drv_vgd_at = $device
      end
      let j = vecmax(abs(vb - vd))
      let k = vecmax(abs(vb - vs))
      let j = (k gt j) ? k : j
      let k = vecmax(abs(vb - vg))
      let j = (k gt j) ? k : j
      if j > drvbody
        let drvbody = j
        set drv_body_at = $device
      end
    end
  end

  * waveforms for the post script
  let clk   = v(clksrc)
  let ipa   = -i(vpa_supply)
  let idrv  = -i(vdrv_supply)
  let icode = -(i(vcode_supply) + i(vcode0) + i(vcode1) + i(vcode2) + i(vcode3))
  let vdrain = v(drain)
  let vgate = v(xcore.gate3)
  set wr_singlescale
  set wr_vecnames
  wrdata pa_{$code}.dat clk rfout ipa idrv icode vdrain vgate

  * bank junctions, reverse bias, and body below source and drain
  let jmin = vecmin(v(xcore.dnwell) - v(xcore.pwell))
  let j = vecmin(v(xcore.dnwell))
  if j < jmin
    let jmin = j
  end
  let vbsmin = 1e3
  foreach node sa0 sb0 sa1 sb1 sa2 sb2 sa3 sb3
    let j = vecmin(v(xcore.xbank.$node) - v(xcore.pwell))
    if j < jmin
      let jmin = j
    end
    let j = vecmin(v(xcore.pwell) - v(xcore.xbank.$node))
    if j < vbsmin
      let vbsmin = j
    end
  end

  * bank switches, gate against each channel end, on and off
  let c = $code
  let offvgs = -1e3
  let offcount = 0
  let vgsmin = 1e3
  let vgsmax = -1e3
  foreach bit 0 1 2 3
    let weight = 2^$bit
    let on = floor(c/weight) - 2*floor(c/(2*weight))
    foreach end sa sb
      let vgs = v(xcore.xbank.g{$bit}) - v(xcore.xbank.{$end}{$bit})
      if vecmin(vgs) < vgsmin
        let vgsmin = vecmin(vgs)
      end
      if vecmax(vgs) > vgsmax
        let vgsmax = vecmax(vgs)
      end
      if (on < 0.5) & (vecmax(vgs) > offvgs)
        let offvgs = vecmax(vgs)
      end
    end
    if on < 0.5
      let offcount = offcount + 1
    end
  end

  * every MIM of the core, across its plates
  let mimmax = vecmax(abs(v(xout) - v(xcore.xbank.xmid)))
  let vmim = vecmax(abs(v(xcore.xbank.xmid) - v(xcore.pwell)))
  if vmim > mimmax
    let mimmax = vmim
  end
  let vmim = vecmax(abs(v(xcore.pwell) - v(xcore.xbank.bn)))
  if vmim > mimmax
    let mimmax = vmim
  end
  let vmim = vecmax(abs(v(xin) - v(xcore.xbank.bn)))
  if vmim > mimmax
    let mimmax = vmim
  end
  foreach bit 0 1 2 3
    let vmim = vecmax(abs(v(xcore.xbank.xmid) - v(xcore.xbank.sa{$bit})))
    if vmim > mimmax
      let mimmax = vmim
    end
    let vmim = vecmax(abs(v(xcore.xbank.sb{$bit}) - v(xin)))
    if vmim > mimmax
      let mimmax = vmim
    end
  end
  foreach node rfout xcore.xbank.vlo xcore.xbank.vhi
    let vmim = vecmax(abs(v($node)))
    if vmim > mimmax
      let mimmax = vmim
    end
  end
  * clamp reservoir, its two groups in series to vss
  let clamp_mim = vecmax(abs(v(xcore.xclamp.reservoir) - v(xcore.xclamp.middle)))
  let vmim = vecmax(abs(v(xcore.xclamp.middle)))
  if vmim > clamp_mim
    let clamp_mim = vmim
  end
  if clamp_mim > mimmax
    let mimmax = clamp_mim
  end

  * class-E switch gate against its grounded source
  let swvgs = 0
  foreach slice 0 1 2 3
    let j = vecmax(abs(v(xcore.gate{$slice})))
    if j > swvgs
      let swvgs = j
    end
  end

  * drain clamp, running peak before the clock stop and reservoir level
  * over the last cycle before it
  let before      = time le t_stop
  let last_cycle  = before * (time gt (t_stop - 1/915e6))
  let reservoir   = v(xcore.xclamp.reservoir)
  let run_peak    = vecmax(v(drain) * before)
  let clamp_rest  = vecmax(reservoir * last_cycle)
  let clamp_diode = vecmax(reservoir - v(drain))

  let vpeak = vecmax(v(drain))
  let junction_min = jmin
  let offvgs_max = offvgs
  let vpa_value   = @vpa_supply[dc]
  let vdd_value   = @vdrv_supply[dc]
  let vcode_value = @vcode_supply[dc]
  echo "code $code"                > pa_{$code}.meta
  echo "f0 915e6"                 >> pa_{$code}.meta
  echo "rload 50"                 >> pa_{$code}.meta
  echo "vpa $&vpa_value"          >> pa_{$code}.meta
  echo "vdd $&vdd_value"          >> pa_{$code}.meta
  echo "vcode $&vcode_value"      >> pa_{$code}.meta
  echo "switch_vth $switch_vth"   >> pa_{$code}.meta
  print t_start                   >> pa_{$code}.meta
  print t_stop                    >> pa_{$code}.meta
  print vpeak                     >> pa_{$code}.meta
  print run_peak                  >> pa_{$code}.meta
  print clamp_rest                >> pa_{$code}.meta
  print clamp_mim                 >> pa_{$code}.meta
  print clamp_diode               >> pa_{$code}.meta
  print junction_min              >> pa_{$code}.meta
  let bank_vgs_min = vgsmin
  let bank_vgs_max = vgsmax
  let bank_vbs_min = vbsmin
  let mim_max = mimmax
  let switch_vgs_max = swvgs
  print bank_vgs_min              >> pa_{$code}.meta
  print bank_vgs_max              >> pa_{$code}.meta
  print bank_vbs_min              >> pa_{$code}.meta
  print mim_max                   >> pa_{$code}.meta
  print switch_vgs_max            >> pa_{$code}.meta
  let driver_vds_max = drvvds
  let driver_vgs_max = drvvgs
  let driver_vgd_max = drvvgd
  print driver_vds_max            >> pa_{$code}.meta
  print driver_vgs_max            >> pa_{$code}.meta
  print driver_vgd_max            >> pa_{$code}.meta
  let driver_body_max = drvbody
  print driver_body_max           >> pa_{$code}.meta
  echo "driver_vds_at $drv_vds_at"   >> pa_{$code}.meta
  echo "driver_vgs_at $drv_vgs_at"   >> pa_{$code}.meta
  echo "driver_vgd_at $drv_vgd_at"   >> pa_{$code}.meta
  echo "driver_body_at $drv_body_at" >> pa_{$code}.meta
  if offcount > 0.5
    print offvgs_max              >> pa_{$code}.meta
  else
    echo "offvgs_max none"        >> pa_{$code}.meta
  end
  destroy all
end
.endc

.end
