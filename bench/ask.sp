alnico-swing ask bench, amplitude steps under carrier at phase code 8
* ----------------------------------------------------------------------
* ask.sp  Amplitude code steps 15 to 1 to 15 to 0 to 15 under carrier
* ----------------------------------------------------------------------
* VPA is 1.8 V whatever the corner gives, and the phase code is 8. The
* carrier runs from the operating point at amplitude code 15 to the end
* of the run. bench/ask_post.tcl reads the files.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param cycles   = 300

* ----------------------------------------------------------------------
* Code pins at phase code 8, from vcode-domain logic
* ----------------------------------------------------------------------
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 {vcode}

.control
* print keeps twelve digits, echo only six
set numdgt = 12
let period = 1/915e6
let t_edge = 100e-12

* ----------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------
* Amplitude codes 15, 1, 15, 0 and 15, each to the carrier cycle given
* here. The first level holds longer, because the clamp's reservoir
* charges from the first peaks after key-up and the envelope creeps with
* it.
let level_end  = vector(5)
let level_end[0] = 60
let level_end[1] = 90
let level_end[2] = 120
let level_end[3] = 150
let level_end[4] = 190
let t_end = 1e-9 + level_end[4] * period

* ----------------------------------------------------------------------
* Instant of each change
* ----------------------------------------------------------------------
* The latches close as drive falls, some 200 to 430 ps after clk rises.
* A change that reaches them just before that instant is the one that
* could cut a pulse or start a runt, so a short run at code 15 measures
* drive's fall after clk's rise, and each amplitude edge is centred a
* lead before it (120 ps for the first and last step, 40 ps for the
* others), never before clk has crossed half its swing.
alterparam vpa = 1.8
reset
let vdd_level = @vdrv_supply[dc]
let half = vdd_level / 2
tran 10p 6n 0 5p
let clk_rise = 0
let drive_fall = 0
meas tran clk_rise when v(clk)=$&half rise=3
meas tran drive_fall when v(xcore.drive)=$&half fall=3
let drive_delay = drive_fall - clk_rise
let clk_offset = clk_rise - 1e-9 - 2 * period
if (clk_offset lt 0) | (drive_delay lt 50e-12) | (drive_delay gt 0.5 * period)
  echo "Error: ask run reads clk rising at $&clk_rise s and drive falling $&drive_delay s later"
  quit 1
end
set vdd_value = "$&vdd_level"
set delay_value = "$&drive_delay"
set offset_value = "$&clk_offset"
destroy all
let vdd_level = $vdd_value
let drive_delay = $delay_value
let clk_offset = $offset_value

* centre of each edge after its cycle's start, then the edge's start
let fall_at  = clk_offset + drive_delay
let earliest = clk_offset + t_edge / 2
let centre = fall_at - 120e-12
let centre = (centre lt earliest) ? earliest : centre
let t1 = 1e-9 + level_end[0] * period + centre - t_edge / 2
let centre = fall_at - 40e-12
let centre = (centre lt earliest) ? earliest : centre
let t2 = 1e-9 + level_end[1] * period + centre - t_edge / 2
let centre = fall_at - 40e-12
let centre = (centre lt earliest) ? earliest : centre
let t3 = 1e-9 + level_end[2] * period + centre - t_edge / 2
let centre = fall_at - 120e-12
let centre = (centre lt earliest) ? earliest : centre
let t4 = 1e-9 + level_end[3] * period + centre - t_edge / 2

* amplitude pins: bit 0 falls only at code 0, bits 1 to 3 at codes 1 and 0
let t1e = t1 + t_edge
let t2e = t2 + t_edge
let t3e = t3 + t_edge
let t4e = t4 + t_edge
let high = vdd_level
alterparam vpa = 1.8
reset
alter @vamp0[pwl] = [ 0 $&high $&t3 $&high $&t3e 0 $&t4 0 $&t4e $&high ]
alter @vamp1[pwl] = [ 0 $&high $&t1 $&high $&t1e 0 $&t2 0 $&t2e $&high $&t3 $&high $&t3e 0 $&t4 0 $&t4e $&high ]
alter @vamp2[pwl] = [ 0 $&high $&t1 $&high $&t1e 0 $&t2 0 $&t2e $&high $&t3 $&high $&t3e 0 $&t4 0 $&t4e $&high ]
alter @vamp3[pwl] = [ 0 $&high $&t1 $&high $&t1e 0 $&t2 0 $&t2e $&high $&t3 $&high $&t3e 0 $&t4 0 $&t4e $&high ]
* the run goes 0.1 ns beyond t_end, because $& rounds t_end to six digits
let t_run = t_end + 1e-10
tran 10p $&t_run 0 5p

* ----------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------
* A run that ended early or a VPA other than 1.8 V gives no files.
let t_last = 0
let t_last = vecmax(time)
if t_last lt (t_end - 1e-12)
  echo "Error: ask run ended at $&t_last s, before $&t_end s"
  quit 1
end
let vpa_low  = vecmin(v(vpa))
let vpa_high = vecmax(v(vpa))
if (abs(vpa_low - 1.8) gt 1e-3) | (abs(vpa_high - 1.8) gt 1e-3)
  echo "Error: ask run has VPA from $&vpa_low to $&vpa_high V, not 1.8 V"
  quit 1
end

* ----------------------------------------------------------------------
* Device ranges over the whole run
* ----------------------------------------------------------------------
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
+                 xfront.xp1    - n1    clkin rail  rail
+                 xfront.xn2    - n2    n1    zero  zero
+                 xfront.xp2    - n2    n1    rail  rail
+                 xfront.xn3    - drive n2    zero  zero
+                 xfront.xp3    - drive n2    rail  rail
+                 xrail.xbleed1 - rail  rail  bleed zero
+                 xrail.xbleed2 - bleed bleed zero  zero
+                 xlast.xclkn   - inb   drive zero  zero
+                 xlast.xclkp   - inb   drive rail  rail )
set drv_slice = ( xlast.xbuf    n ampin ampb  zero  zero
+                 xlast.xbuf    p ampin ampb  rail  rail
+                 xlast.xtin    n held  drive ampin zero
+                 xlast.xtin    p held  inb   ampin rail
+                 xlast.xinv    n heldb held  zero  zero
+                 xlast.xinv    p heldb held  rail  rail
+                 xlast.xfbi    n en    heldb zero  zero
+                 xlast.xfbi    p en    heldb rail  rail
+                 xlast.xtfb    n held  inb   en    zero
+                 xlast.xtfb    p held  drive en    rail
+                 xlast.xoff    n off   en    zero  zero
+                 xlast.xoff    p off   en    rail  rail
+                 xlast.xpull   - gate  drive zero  zero
+                 xlast.xhold   - gate  off   zero  zero
+                 xlast.xpen    - mid   off   rail  rail
+                 xlast.xmid    n mid   off   zero  zero
+                 xlast.xpush   - gate  drive mid   rail )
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

* bank switches, gate against each channel end
let vgsmin = 1e3
let vgsmax = -1e3
foreach bit 0 1 2 3
  foreach end sa sb
    let vgs = v(xcore.xbank.g{$bit}) - v(xcore.xbank.{$end}{$bit})
    if vecmin(vgs) < vgsmin
      let vgsmin = vecmin(vgs)
    end
    if vecmax(vgs) > vgsmax
      let vgsmax = vecmax(vgs)
    end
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

* drain clamp
let reservoir   = v(xcore.xclamp.reservoir)
let clamp_diode = vecmax(reservoir - v(drain))

* ----------------------------------------------------------------------
* Files for the post script
* ----------------------------------------------------------------------
let clk   = v(clksrc)
let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
set wr_singlescale
set wr_vecnames
wrdata ask.dat clk rfout gate0 gate1 gate2 gate3

let vpeak = vecmax(v(drain))
let rail_mean = mean(rail)
let junction_min = jmin
let bank_vgs_min = vgsmin
let bank_vgs_max = vgsmax
let bank_vbs_min = vbsmin
let mim_max = mimmax
let switch_vgs_max = swvgs
let driver_vds_max = drvvds
let driver_vgs_max = drvvgs
let driver_vgd_max = drvvgd
let driver_body_max = drvbody
let change_1 = t1
let change_2 = t2
let change_3 = t3
let change_4 = t4
let end_1 = level_end[0]
let end_2 = level_end[1]
let end_3 = level_end[2]
let end_4 = level_end[3]
let end_5 = level_end[4]
echo "f0 915e6"                    > ask.meta
echo "sequence 15-1-15-0-15"     >> ask.meta
print vdd_level                   >> ask.meta
print rail_mean                   >> ask.meta
print t_end                       >> ask.meta
print drive_delay                 >> ask.meta
print change_1                    >> ask.meta
print change_2                    >> ask.meta
print change_3                    >> ask.meta
print change_4                    >> ask.meta
print end_1                       >> ask.meta
print end_2                       >> ask.meta
print end_3                       >> ask.meta
print end_4                       >> ask.meta
print end_5                       >> ask.meta
print vpeak                       >> ask.meta
print clamp_mim                   >> ask.meta
print clamp_diode                 >> ask.meta
print junction_min                >> ask.meta
print bank_vgs_min                >> ask.meta
print bank_vgs_max                >> ask.meta
print bank_vbs_min                >> ask.meta
print mim_max                     >> ask.meta
print switch_vgs_max              >> ask.meta
print driver_vds_max              >> ask.meta
print driver_vgs_max              >> ask.meta
print driver_vgd_max              >> ask.meta
print driver_body_max             >> ask.meta
echo "driver_vds_at $drv_vds_at"  >> ask.meta
echo "driver_vgs_at $drv_vgs_at"  >> ask.meta
echo "driver_vgd_at $drv_vgd_at"  >> ask.meta
echo "driver_body_at $drv_body_at" >> ask.meta
.endc

.end
