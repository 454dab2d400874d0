alnico-swing stop bench, carrier stop after a code step and a VPA step
* ----------------------------------------------------------------------
* stop.sp  Carrier stop after a code step and after a VPA step
* ----------------------------------------------------------------------
* VPA is 1.8 V at the stop in every run, whatever the corner gives. The
* first run's clock stops 100 ns after the code step from 15 to 0, while
* the drain clamp's reservoir still sits near the code 15 level. The
* second stops the clock after a VPA step. The third repeats the first
* with the clock running on, and the amplitude code steps from 15 to 0
* instead, so the carrier stops through the latches of drv_last.

.include bench/harness.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param cycles    = 457
.param code_from = 15
.param t_code    = 400n
.param t_edge    = 100p
.param bit0      = {code_from - 2*floor(code_from/2)}
.param bit1      = {floor(code_from/2) - 2*floor(code_from/4)}
.param bit2      = {floor(code_from/4) - 2*floor(code_from/8)}
.param bit3      = {floor(code_from/8) - 2*floor(code_from/16)}

* ----------------------------------------------------------------------
* Code pins, code_from to 0 at t_code, from vcode-domain logic
* ----------------------------------------------------------------------
vcode0 codesrc0 0 pwl(0 {vcode*bit0} {t_code} {vcode*bit0} {t_code+t_edge} 0)
vcode1 codesrc1 0 pwl(0 {vcode*bit1} {t_code} {vcode*bit1} {t_code+t_edge} 0)
vcode2 codesrc2 0 pwl(0 {vcode*bit2} {t_code} {vcode*bit2} {t_code+t_edge} 0)
vcode3 codesrc3 0 pwl(0 {vcode*bit3} {t_code} {vcode*bit3} {t_code+t_edge} 0)

.control
set numdgt = 12

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
* Each run gives its code at the start, its VPA at the start, its
* carrier cycles and how the carrier stops. The clock stops low at 1 ns
* plus the cycles, or runs on while the amplitude pins fall in the
* middle of the clock's next high half.
let run_code   = vector(3)
let run_vpa    = vector(3)
let run_cycles = vector(3)
let run_amp    = vector(3)
let run_code[0]   = 15
let run_vpa[0]    = 1.8
let run_cycles[0] = 457
let run_amp[0]    = 0
let run_code[1]   = 0
let run_vpa[1]    = 1.2
let run_cycles[1] = 366
let run_amp[1]    = 0
let run_code[2]   = 15
let run_vpa[2]    = 1.8
let run_cycles[2] = 457
let run_amp[2]    = 1

set nodes = ( drain vpa vcode xin xout rfout xcore.xclamp.reservoir xcore.xclamp.middle xcore.xbank.xmid
+ xcore.pwell xcore.xbank.bn xcore.xbank.vlo xcore.xbank.vhi xcore.xbank.sa0 xcore.xbank.sa1 xcore.xbank.sa2 xcore.xbank.sa3
+ xcore.xbank.sb0 xcore.xbank.sb1 xcore.xbank.sb2 xcore.xbank.sb3
+ xcore.gate0 xcore.gate1 xcore.gate2 xcore.gate3 )

let run = 0
while run lt 3
  let code_start   = run_code[run]
  let vpa_start    = run_vpa[run]
  let cycle_count  = run_cycles[run]
  let amp_stop     = run_amp[run]
  let clock_cycles = cycle_count + 20 * amp_stop
  alterparam code_from = $&code_start
  alterparam vpa = $&vpa_start
  alterparam cycles = $&clock_cycles
  reset

  * amplitude step of the third run, every pin from vdrv to 0
  if amp_stop gt 0.5
    let amp_high = @vdrv_supply[dc]
    let t_amp = 1e-9 + (cycle_count + 0.25)/915e6 - 50e-12
    let t_amp_end = t_amp + 100e-12
    alter @vamp0[pwl] = [ 0 $&amp_high $&t_amp $&amp_high $&t_amp_end 0 ]
    alter @vamp1[pwl] = [ 0 $&amp_high $&t_amp $&amp_high $&t_amp_end 0 ]
    alter @vamp2[pwl] = [ 0 $&amp_high $&t_amp $&amp_high $&t_amp_end 0 ]
    alter @vamp3[pwl] = [ 0 $&amp_high $&t_amp $&amp_high $&t_amp_end 0 ]
  end

  * VPA ramp of the second run, 1.2 to 1.8 V in 10 ns from 300 ns
  if run gt 0
    alter @vpa_supply[pwl] = [ 0 1.2 3e-7 1.2 3.1e-7 1.8 ]
  end

  let t_stop = 1e-9 + cycle_count/915e6
  let t_end  = t_stop + 16/915e6
  save $nodes
  tran 10p $&t_end 0 5p

  * ----------------------------------------------------------------------
  * Checks
  * ----------------------------------------------------------------------
  * A missing node, a run that ended early, a carrier that never ran or
  * a VPA other than 1.8 V at the stop gives no figure. A failed let
  * keeps the old value, so each node's length starts at 0.
  let ok = 1
  foreach node $nodes
    let found = 0
    let found = length(v($node))
    if found lt 1
      echo "Error: stop run $&run has no node $node"
      let ok = 0
    end
  end
  let t_last = vecmax(time)
  if t_last lt (t_end - 1e-12)
    echo "Error: stop run $&run ended at $&t_last s, before $&t_end s"
    let ok = 0
  end
  let before = time le t_stop
  let after  = time gt t_stop
  let vpa_stop = vecmax(v(vpa) * before * (time gt (t_stop - 1e-9)))
  if abs(vpa_stop - 1.8) gt 1e-3
    echo "Error: stop run $&run has VPA $&vpa_stop V at the clock stop, not 1.8 V"
    let ok = 0
  end
  let swing = vecmax(v(drain) * before) + vecmax(-v(drain) * before)
  if swing lt 2
    echo "Error: stop run $&run has a drain swing of $&swing V before the stop, no carrier"
    let ok = 0
  end

  * every slice's gate must stay low from two cycles after the stop
  if ok gt 0.5
    let stopped = time gt (t_stop + 2/915e6)
    let gate_late = 0
    foreach slice 0 1 2 3
      let j = vecmax(v(xcore.gate$slice) * stopped)
      let gate_late = (j gt gate_late) ? j : gate_late
    end
    let gate_limit = 0.5 * @vdrv_supply[dc]
    if gate_late gt gate_limit
      echo "Error: stop run $&run has a switch gate at $&gate_late V after the stop"
      let ok = 0
    end
  end

  * ----------------------------------------------------------------------
  * Figures
  * ----------------------------------------------------------------------
  if ok gt 0.5
    let reservoir   = v(xcore.xclamp.reservoir)
    let vpeak_v     = vecmax(v(drain))
    let ring_v      = vecmax(v(drain) * after)
    let rest_v      = vecmax(reservoir * before * (time gt (t_stop - 1e-9)))
    let reservoir_v = vecmax(reservoir)
    let diode_v     = vecmax(reservoir - v(drain))

    * clamp reservoir's two groups, then every MIM of the bank and the match
    let clamp_mim_v = vecmax(abs(reservoir - v(xcore.xclamp.middle)))
    let across      = vecmax(abs(v(xcore.xclamp.middle)))
    let clamp_mim_v = (across gt clamp_mim_v) ? across : clamp_mim_v
    let bank_mim_v  = vecmax(abs(v(xout) - v(xcore.xbank.xmid)))
    let across      = vecmax(abs(v(xcore.xbank.xmid) - v(xcore.pwell)))
    let bank_mim_v  = (across gt bank_mim_v) ? across : bank_mim_v
    let across      = vecmax(abs(v(xcore.pwell) - v(xcore.xbank.bn)))
    let bank_mim_v  = (across gt bank_mim_v) ? across : bank_mim_v
    let across      = vecmax(abs(v(xin) - v(xcore.xbank.bn)))
    let bank_mim_v  = (across gt bank_mim_v) ? across : bank_mim_v
    let across      = vecmax(abs(v(xcore.xbank.vlo)))
    let bank_mim_v  = (across gt bank_mim_v) ? across : bank_mim_v
    let across      = vecmax(abs(v(xcore.xbank.vhi)))
    let bank_mim_v  = (across gt bank_mim_v) ? across : bank_mim_v
    let across      = vecmax(abs(v(rfout)))
    let bank_mim_v  = (across gt bank_mim_v) ? across : bank_mim_v
    foreach bit 0 1 2 3
      let across     = vecmax(abs(v(xcore.xbank.xmid) - v(xcore.xbank.sa$bit)))
      let bank_mim_v = (across gt bank_mim_v) ? across : bank_mim_v
      let across     = vecmax(abs(v(xcore.xbank.sb$bit) - v(xin)))
      let bank_mim_v = (across gt bank_mim_v) ? across : bank_mim_v
    end

    print vpeak_v
    print ring_v
    print rest_v
    print reservoir_v
    print diode_v
    print clamp_mim_v
    print bank_mim_v
  else
    echo "Error: stop run $&run gives no figure"
  end

  destroy all
  let run = run + 1
end
.endc

.end
