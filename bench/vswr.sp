alnico-swing vswr bench, whole core into a mismatched load
* ----------------------------------------------------------------------
* vswr.sp  Whole core at codes 0, 8 and 15 into one load
* ----------------------------------------------------------------------
* The load is the reflection gamma at the angle theta against 50 ohm,
* made at the carrier by a resistor, a coil and a capacitor in series in
* place of the harness's 50 ohm resistor, which is left open. A positive
* reactance takes the coil and a 10 nF capacitor, a negative one the
* capacitor and a 10 pH coil, so the harmonics see a plain series load.
* VPA is 1.8 V whatever the corner gives. Each code runs as in the pa
* bench, and bench/vswr_post.tcl reads the files.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param code     = 0
.param cycles   = 100
.param gamma    = 0.333333333333
.param theta    = 0
.param bit0     = {code - 2*floor(code/2)}
.param bit1     = {floor(code/2) - 2*floor(code/4)}
.param bit2     = {floor(code/4) - 2*floor(code/8)}
.param bit3     = {floor(code/8) - 2*floor(code/16)}

* ----------------------------------------------------------------------
* Load on the reflection circle
* ----------------------------------------------------------------------
.param angle    = {theta*3.14159265358979/180}
.param denom    = {1 - 2*gamma*cos(angle) + gamma*gamma}
.param rvalue   = {50*(1 - gamma*gamma)/denom}
.param xvalue   = {100*gamma*sin(angle)/denom}
.param cbig     = 10n
.param lsmall   = 10p
.param wload    = {2*3.14159265358979*f0}
.param lvalue   = {xvalue > 0 ? (xvalue + 1/(wload*cbig))/wload : lsmall}
.param cvalue   = {xvalue > 0 ? cbig : 1/(wload*(wload*lsmall - xvalue))}

rvswr     rfout    vswr_rl  {rvalue}
lvswr     vswr_rl  vswr_lc  {lvalue}
cvswr     vswr_lc  vswr_gnd {cvalue}
vswr_load vswr_gnd 0        0

* ----------------------------------------------------------------------
* Code pins, static, from vcode-domain logic
* ----------------------------------------------------------------------
vcode0 codesrc0 0 {vcode*bit0}
vcode1 codesrc1 0 {vcode*bit1}
vcode2 codesrc2 0 {vcode*bit2}
vcode3 codesrc3 0 {vcode*bit3}

.control
set numdgt = 12
let window_cycles = 20
let t_stop  = 1e-9 + 100/915e6
let t_start = t_stop - window_cycles/915e6
let t_end   = t_stop + 16/915e6

set nodes = ( clksrc drain vpa vcode xin xout rfout xcore.pwell xcore.dnwell
+ xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3
+ xcore.xclamp.reservoir xcore.xclamp.middle xcore.xbank.xmid xcore.xbank.bn xcore.xbank.vlo xcore.xbank.vhi
+ xcore.xbank.sa0 xcore.xbank.sa1 xcore.xbank.sa2 xcore.xbank.sa3
+ xcore.xbank.sb0 xcore.xbank.sb1 xcore.xbank.sb2 xcore.xbank.sb3
+ xcore.xbank.g0 xcore.xbank.g1 xcore.xbank.g2 xcore.xbank.g3 )

* A capacitive load can stop a run with a timestep too small, so a run
* that ends early is run again with gear integration, and then with a
* 2 ps maximum step as well.
foreach code 0 8 15
  let attempt  = 0
  let finished = 0
  while (attempt lt 3) & (finished lt 0.5)
    alterparam code = $code
    alterparam vpa = 1.8
    reset
    alter rload = 1e12
    let max_step = 5e-12
    if attempt gt 0.5
      option method=gear
      echo "vswr code $code run again with gear integration"
    end
    if attempt gt 1.5
      let max_step = 2e-12
      echo "vswr code $code run again with a 2 ps maximum step"
    end
    save $nodes vswr_load#branch
    tran 10p $&t_end 0 $&max_step
    let t_last = 0
    let t_last = vecmax(time)
    if t_last ge (t_end - 1e-12)
      let finished = 1
    else
      echo "Error: vswr code $code ended at $&t_last s, before $&t_end s"
      destroy all
      let attempt = attempt + 1
    end
  end
  option method=trap

  * ----------------------------------------------------------------------
  * Checks
  * ----------------------------------------------------------------------
  * A run that stopped early in every attempt, a missing node, a VPA
  * other than 1.8 V or a 50 ohm resistor still in place gives the status
  * failed, and the post script reports the point as failed.
  let ok = finished
  foreach node $nodes
    let found = 0
    let found = length(v($node))
    if found lt 1
      echo "Error: vswr code $code has no node $node"
      let ok = 0
    end
  end
  let vpa_value = 0
  let vpa_value = @vpa_supply[dc]
  if abs(vpa_value - 1.8) gt 1e-3
    echo "Error: vswr code $code has VPA $&vpa_value V, not 1.8 V"
    let ok = 0
  end
  let r_open = 0
  let r_open = @rload[resistance]
  if r_open lt 1e11
    echo "Error: vswr code $code has $&r_open ohm in place of the open 50 ohm resistor"
    let ok = 0
  end

  if ok gt 0.5
    set wr_singlescale
    set wr_vecnames
    let clk   = v(clksrc)
    let iload = i(vswr_load)
    wrdata vswr_{$code}.dat clk rfout iload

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

    * switch gate, drain and drain clamp
    let reservoir      = v(xcore.xclamp.reservoir)
    let vpeak          = vecmax(v(drain))
    let junction_min   = jmin
    let bank_vgs_min   = vgsmin
    let bank_vgs_max   = vgsmax
    let bank_vbs_min   = vbsmin
    let mim_max        = mimmax
    let switch_vgs_max = 0
    foreach slice 0 1 2 3
      let j = vecmax(abs(v(xcore.gate$slice)))
      let switch_vgs_max = (j gt switch_vgs_max) ? j : switch_vgs_max
    end
    let clamp_diode    = vecmax(reservoir - v(drain))
    let r_load = @rvswr[resistance]
    let l_load = @lvswr[inductance]
    let c_load = @cvswr[capacitance]

    echo "status done"              > vswr_{$code}.meta
    echo "code $code"              >> vswr_{$code}.meta
    echo "attempts $&attempt"      >> vswr_{$code}.meta
    echo "f0 915e6"                >> vswr_{$code}.meta
    print r_load                   >> vswr_{$code}.meta
    print l_load                   >> vswr_{$code}.meta
    print c_load                   >> vswr_{$code}.meta
    print t_start                  >> vswr_{$code}.meta
    print t_stop                   >> vswr_{$code}.meta
    print vpeak                    >> vswr_{$code}.meta
    print junction_min             >> vswr_{$code}.meta
    print bank_vgs_min             >> vswr_{$code}.meta
    print bank_vgs_max             >> vswr_{$code}.meta
    print bank_vbs_min             >> vswr_{$code}.meta
    print mim_max                  >> vswr_{$code}.meta
    print switch_vgs_max           >> vswr_{$code}.meta
    print clamp_mim                >> vswr_{$code}.meta
    print clamp_diode              >> vswr_{$code}.meta
  else
    echo "status failed"            > vswr_{$code}.meta
    echo "code $code"              >> vswr_{$code}.meta
  end
  destroy all
end
.endc

.end
