alnico-swing codestep bench, bank margins through code steps under carrier
* ----------------------------------------------------------------------
* code_step.sp  Bank margins through code steps 15 to 0 and 0 to 15
* ----------------------------------------------------------------------
* VPA is 1.8 V in both runs, whatever the corner gives. Each run starts
* from the operating point of its first code, and the carrier runs to
* the end of the run. The bank's bias follows a step in 100 to 300 ns,
* so each run goes on for 1.7 us after the step, and a run whose
* figures still grow worse over its last two windows gives no figure.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param cycles    = 2000
.param code_from = 15
.param code_to   = 0
.param t_code    = 300n
.param t_edge    = 100p
.param from0     = {code_from - 2*floor(code_from/2)}
.param from1     = {floor(code_from/2) - 2*floor(code_from/4)}
.param from2     = {floor(code_from/4) - 2*floor(code_from/8)}
.param from3     = {floor(code_from/8) - 2*floor(code_from/16)}
.param to0       = {code_to - 2*floor(code_to/2)}
.param to1       = {floor(code_to/2) - 2*floor(code_to/4)}
.param to2       = {floor(code_to/4) - 2*floor(code_to/8)}
.param to3       = {floor(code_to/8) - 2*floor(code_to/16)}

* ----------------------------------------------------------------------
* Code pins, code_from to code_to at t_code, from vcode-domain logic
* ----------------------------------------------------------------------
vcode0 codesrc0 0 pwl(0 {vcode*from0} {t_code} {vcode*from0} {t_code+t_edge} {vcode*to0})
vcode1 codesrc1 0 pwl(0 {vcode*from1} {t_code} {vcode*from1} {t_code+t_edge} {vcode*to1})
vcode2 codesrc2 0 pwl(0 {vcode*from2} {t_code} {vcode*from2} {t_code+t_edge} {vcode*to2})
vcode3 codesrc3 0 pwl(0 {vcode*from3} {t_code} {vcode*from3} {t_code+t_edge} {vcode*to3})

.control
set numdgt = 12

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
let run_from = vector(2)
let run_to   = vector(2)
let run_from[0] = 15
let run_to[0]   = 0
let run_from[1] = 0
let run_to[1]   = 15
let t_code   = 300e-9
let t_end    = 2.0e-6
let t_window = 100e-9
let settled  = 0.02

set nodes = ( drain vpa vcode xin xout rfout xcore.pwell xcore.dnwell
+ xcore.xclamp.reservoir xcore.xbank.xmid xcore.xbank.bn xcore.xbank.vlo xcore.xbank.vhi
+ xcore.xbank.sa0 xcore.xbank.sa1 xcore.xbank.sa2 xcore.xbank.sa3
+ xcore.xbank.sb0 xcore.xbank.sb1 xcore.xbank.sb2 xcore.xbank.sb3
+ xcore.xbank.g0 xcore.xbank.g1 xcore.xbank.g2 xcore.xbank.g3 )

let run = 0
while run lt 2
  let code_start = run_from[run]
  let code_end   = run_to[run]
  alterparam code_from = $&code_start
  alterparam code_to = $&code_end
  alterparam vpa = 1.8
  reset
  save $nodes
  tran 10p $&t_end 0 5p

  * ----------------------------------------------------------------------
  * Checks
  * ----------------------------------------------------------------------
  * A missing node, a run that ended early, a VPA other than 1.8 V, a
  * carrier that never ran or a top bit whose gate did not follow the
  * step gives no figure. A failed let keeps the old value, so each
  * node's length starts at 0.
  let ok = 1
  foreach node $nodes
    let found = 0
    let found = length(v($node))
    if found lt 1
      echo "Error: codestep run $&run has no node $node"
      let ok = 0
    end
  end
  if ok gt 0.5
    let t_last = vecmax(time)
    if t_last lt (t_end - 1e-12)
      echo "Error: codestep run $&run ended at $&t_last s, before $&t_end s"
      let ok = 0
    end
    let vpa_low  = vecmin(v(vpa))
    let vpa_high = vecmax(v(vpa))
    if (abs(vpa_low - 1.8) gt 1e-3) | (abs(vpa_high - 1.8) gt 1e-3)
      echo "Error: codestep run $&run has VPA from $&vpa_low to $&vpa_high V, not 1.8 V"
      let ok = 0
    end
    let last = time gt (t_end - t_window)
    let swing = vecmax(v(drain) * last) + vecmax(-v(drain) * last)
    if swing lt 2
      echo "Error: codestep run $&run has a drain swing of $&swing V at its end, no carrier"
      let ok = 0
    end
    let before = time lt t_code
    let gate_before = mean(v(xcore.xbank.g3) * before) / mean(before)
    let gate_after  = mean(v(xcore.xbank.g3) * last) / mean(last)
    let gate_move   = (gate_after - gate_before) * (code_end - code_start) / 15
    let vcode_level = vecmax(v(vcode))
    if gate_move lt (0.5 * vcode_level)
      echo "Error: codestep run $&run moved the top bit's gate from $&gate_before to $&gate_after V"
      let ok = 0
    end
  end

  * ----------------------------------------------------------------------
  * Margins over the whole run and over its last two windows
  * ----------------------------------------------------------------------
  * Each figure is computed exactly as in bench/pa.sp. Outside a window
  * the bias is moved 1 kV away from the worst, so vecmin and vecmax
  * see only the window.
  if ok gt 0.5
    let window_start = vector(3)
    let window_end   = vector(3)
    let window_start[0] = 0
    let window_end[0]   = t_end
    let window_start[1] = t_end - 2*t_window
    let window_end[1]   = t_end - t_window
    let window_start[2] = t_end - t_window
    let window_end[2]   = t_end
    let junction = vector(3)
    let body     = vector(3)
    let vgs_low  = vector(3)
    let vgs_high = vector(3)
    let mim      = vector(3)

    let window = 0
    while window lt 3
      let inside = (time ge window_start[window]) * (time le window_end[window])
      let away   = 1e3 * (1 - inside)

      * bank junctions, reverse bias, and body below source and drain
      let jmin = vecmin(v(xcore.dnwell) - v(xcore.pwell) + away)
      let j = vecmin(v(xcore.dnwell) + away)
      if j < jmin
        let jmin = j
      end
      let vbsmin = 1e3
      foreach node sa0 sb0 sa1 sb1 sa2 sb2 sa3 sb3
        let j = vecmin(v(xcore.xbank.$node) - v(xcore.pwell) + away)
        if j < jmin
          let jmin = j
        end
        let j = vecmin(v(xcore.pwell) - v(xcore.xbank.$node) + away)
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
          if vecmin(vgs + away) < vgsmin
            let vgsmin = vecmin(vgs + away)
          end
          if vecmax(vgs - away) > vgsmax
            let vgsmax = vecmax(vgs - away)
          end
        end
      end

      * every MIM of the core, across its plates
      let mimmax = vecmax(abs(v(xout) - v(xcore.xbank.xmid)) - away)
      let vmim = vecmax(abs(v(xcore.xbank.xmid) - v(xcore.pwell)) - away)
      if vmim > mimmax
        let mimmax = vmim
      end
      let vmim = vecmax(abs(v(xcore.pwell) - v(xcore.xbank.bn)) - away)
      if vmim > mimmax
        let mimmax = vmim
      end
      let vmim = vecmax(abs(v(xin) - v(xcore.xbank.bn)) - away)
      if vmim > mimmax
        let mimmax = vmim
      end
      foreach bit 0 1 2 3
        let vmim = vecmax(abs(v(xcore.xbank.xmid) - v(xcore.xbank.sa{$bit})) - away)
        if vmim > mimmax
          let mimmax = vmim
        end
        let vmim = vecmax(abs(v(xcore.xbank.sb{$bit}) - v(xin)) - away)
        if vmim > mimmax
          let mimmax = vmim
        end
      end
      foreach node rfout xcore.xbank.vlo xcore.xbank.vhi
        let vmim = vecmax(abs(v($node)) - away)
        if vmim > mimmax
          let mimmax = vmim
        end
      end
      let vmim = vecmax(abs(v(xcore.xclamp.reservoir) - v(vcode)) - away)
      if vmim > mimmax
        let mimmax = vmim
      end

      let junction[window] = jmin
      let body[window]     = vbsmin
      let vgs_low[window]  = vgsmin
      let vgs_high[window] = vgsmax
      let mim[window]      = mimmax
      let window = window + 1
    end

    * Settling: the largest change of any figure between the last two
    * windows, and the largest change towards its limit
    let drift = abs(junction[2] - junction[1])
    let change = abs(body[2] - body[1])
    let drift = (change gt drift) ? change : drift
    let change = abs(vgs_low[2] - vgs_low[1])
    let drift = (change gt drift) ? change : drift
    let change = abs(vgs_high[2] - vgs_high[1])
    let drift = (change gt drift) ? change : drift
    let change = abs(mim[2] - mim[1])
    let drift = (change gt drift) ? change : drift
    let worse = junction[1] - junction[2]
    let change = body[1] - body[2]
    let worse = (change gt worse) ? change : worse
    let change = vgs_low[1] - vgs_low[2]
    let worse = (change gt worse) ? change : worse
    let change = vgs_high[2] - vgs_high[1]
    let worse = (change gt worse) ? change : worse
    let change = mim[2] - mim[1]
    let worse = (change gt worse) ? change : worse
    if worse gt settled
      echo "Error: codestep run $&run still grows worse by $&worse V over its last two windows"
      let ok = 0
    end
  end

  * ----------------------------------------------------------------------
  * Figures
  * ----------------------------------------------------------------------
  if ok gt 0.5
    let junction_min = junction[0]
    let vbsmin       = body[0]
    let vgsmin       = vgs_low[0]
    let vgsmax       = vgs_high[0]
    let mimmax       = mim[0]
    let junction_end = junction[2]
    let vbs_end      = body[2]
    let vgs_low_end  = vgs_low[2]
    let vgs_high_end = vgs_high[2]
    let mim_end      = mim[2]
    let settle_drift = drift
    echo "codestep run $&run from code $&code_start to $&code_end"
    print junction_min
    print vbsmin
    print vgsmin
    print vgsmax
    print mimmax
    print junction_end
    print vbs_end
    print vgs_low_end
    print vgs_high_end
    print mim_end
    print settle_drift
  else
    echo "Error: codestep run $&run gives no figure"
  end

  destroy all
  let run = run + 1
end
.endc

.end
