alnico-swing drive bench, switch gate edges under a swinging drain
* ----------------------------------------------------------------------
* drive.sp  Gate drive chain into the switch, class-E-like drain
* ----------------------------------------------------------------------
* The drain sees the 25 nH choke and a series resonant load in place of
* the bank and match, sized so that it swings from 0 to about 3.6 VPA
* like the whole circuit. Edges are taken over the last whole cycle.

.include spice/drv_rail.spice
.include spice/drv_front.spice
.include spice/pa_switch.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param f0       = 915e6
.param period   = {1/f0}
.param omega    = {2*3.14159265*f0}
.param delay    = 1n
.param cycles   = 40
.param lchoke   = 25n
.param qchoke   = 8
.param lload    = 18n
.param cload    = 2.4p
.param rload    = 32

* ----------------------------------------------------------------------
* Supplies and clock, 50 ohm source with 100 ps edges
* ----------------------------------------------------------------------
vdrv_supply vdrv 0 {vdd}
vpa_supply  vpa  0 {vpa}
vclock clksrc 0 pulse(0 {vdd} {delay} 100p 100p {period/2-100p} {period} {cycles})
rclock clksrc clk 50

* ----------------------------------------------------------------------
* Drive chain on its own rail, and switch
* ----------------------------------------------------------------------
xrail   vdrv  vchain 0 drv_rail
xfront  clk   drive vchain 0 drv_front
xlast   drive vdrv vdrv vdrv vdrv gate0 gate1 gate2 gate vchain 0 drv_last
xswitch drain gate0 gate1 gate2 gate 0 pa_switch

* ----------------------------------------------------------------------
* Drain load
* ----------------------------------------------------------------------
lchoke   vpa    choke  {lchoke}
rchoke_q vpa    choke  {qchoke*omega*lchoke}
rchoke   choke  drain  1
lload    drain  series {lload}
cload    series load   {cload}
rload    load   0      {rload}

.control
set num_threads = 1
* print keeps twelve digits, echo only six
set numdgt = 12
save clksrc clk drive gate drain vchain
let period = 1/915e6
let t_window = 1e-9 + 29*period
let t_stop = t_window + 1.75*period
tran 2p $&t_stop 0 2p

* the last whole cycle of the clock, and the gate edges that follow it;
* the gate swings to the chain's rail, so its levels are fractions of the
* rail's mean over that cycle, and the clock's of the vdrv pin
let t_cycle_end = t_window + period
meas tran rail_v avg v(vchain) from=$&t_window to=$&t_cycle_end
let low  = 0.1*rail_v
let half = 0.5*rail_v
let high = 0.9*rail_v
let clk_half = 0.5*@vdrv_supply[dc]
let clk_rise = -1
let clk_fall = -1
let gate_rise = -1
let gate_fall = -1
let rise_low = -1
let rise_high = -1
let fall_high = -1
let fall_low = -1
meas tran clk_rise  when v(clk)=$&clk_half  rise=1 td=$&t_window
meas tran clk_fall  when v(clk)=$&clk_half  fall=1 td=$&t_window

* gate edges after the clock edge that causes them, since at ss_hot the
* chain delay and the edge together last longer than half a cycle
meas tran gate_rise when v(gate)=$&half rise=1 td=$&clk_rise
meas tran rise_low  when v(gate)=$&low  rise=1 td=$&clk_rise
meas tran rise_high when v(gate)=$&high rise=1 td=$&clk_rise
meas tran gate_fall when v(gate)=$&half fall=1 td=$&clk_fall
meas tran fall_high when v(gate)=$&high fall=1 td=$&clk_fall
meas tran fall_low  when v(gate)=$&low  fall=1 td=$&clk_fall

* drv_last input and gate for the model, read over the cycle from t_window
set wr_singlescale
set wr_vecnames
wrdata drive_gate.dat v(clksrc) v(drive) v(gate)
print t_window > drive_gate.meta
print rail_v >> drive_gate.meta

let gate_rise_delay_ps = 1e12*(gate_rise - clk_rise)
let gate_fall_delay_ps = 1e12*(gate_fall - clk_fall)
let gate_rise_ps = 1e12*(rise_high - rise_low)
let gate_fall_ps = 1e12*(fall_low - fall_high)
let drain_peak_v = vecmax(v(drain))

* every instant inside the window, every interval shorter than a cycle;
* let reads > and < as redirections, so gt and lt are written out
let found = (clk_rise gt t_window) and (clk_fall gt t_window) and (gate_rise gt t_window) and (gate_fall gt t_window)
let found = found and (rise_low gt t_window) and (rise_high gt t_window) and (fall_high gt t_window) and (fall_low gt t_window)
let ordered = (rise_high gt gate_rise) and (gate_rise gt rise_low) and (rise_low gt clk_rise)
let ordered = ordered and (fall_low gt gate_fall) and (gate_fall gt fall_high) and (fall_high gt clk_fall)
let short = (gate_rise_delay_ps lt 1e12*period) and (gate_fall_delay_ps lt 1e12*period)
if found and ordered and short
  print gate_rise_delay_ps
  print gate_fall_delay_ps
  print gate_rise_ps
  print gate_fall_ps
  print drain_peak_v
  print rail_v
else
  echo "Error: switch gate edges not found in the last cycle or out of order"
end
.endc

.end
