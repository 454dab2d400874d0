alnico-swing switch bench, on-resistance and off-state drain capacitance
* ----------------------------------------------------------------------
* switch.sp  pa_switch alone, on-resistance and drain capacitance
* ----------------------------------------------------------------------
* The on-resistance is taken at 50 mV across the channel with the gate
* at the pre-driver rail. The drain capacitance is the imaginary part of
* the drain admittance at 915 MHz over omega, gate and source at ground.

.param f0 = 915e6

* ----------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------
vdrain drain 0 dc 0.05 ac 1
vgate  gate  0 dc {vdd}
xswitch drain gate gate gate gate 0 pa_switch

* ----------------------------------------------------------------------
* Drain clamp
* ----------------------------------------------------------------------
* The clamp is placed here, from the drain to its reservoir, once it is
* designed. Its capacitance then counts in every drain figure below.

.control
set num_threads = 1
* print keeps twelve digits, echo only six
set numdgt = 12

* on-resistance at 50 mV
op
let id = -vdrain#branch
if id > 1e-3
  let ron_ohm = 0.05/id
  print ron_ohm
else
  echo "Error: switch draws no current with its gate at the pre-driver rail"
end

* off-state drain capacitance, a plot each so that a failed run leaves
* no admittance behind
alter vgate dc = 0

* drain at 0 V
destroy all
alter vdrain dc = 0
ac lin 1 915e6 915e6
let y = -vdrain#branch
if (imag(y) > 2*pi*915e6*0.1e-12) & (imag(y) < 2*pi*915e6*10e-12) & (real(y) < 0.01)
  let cdrain_0v_pf = 1e12*imag(y)/(2*pi*915e6)
  print cdrain_0v_pf
else
  echo "Error: no drain capacitance at 0 V, the switch conducts or the AC run failed"
end

* drain at 1.5 V
destroy all
alter vdrain dc = 1.5
ac lin 1 915e6 915e6
let y = -vdrain#branch
if (imag(y) > 2*pi*915e6*0.1e-12) & (imag(y) < 2*pi*915e6*10e-12) & (real(y) < 0.01)
  let cdrain_1v5_pf = 1e12*imag(y)/(2*pi*915e6)
  print cdrain_1v5_pf
else
  echo "Error: no drain capacitance at 1.5 V, the switch conducts or the AC run failed"
end

* drain at 5 V
destroy all
alter vdrain dc = 5
ac lin 1 915e6 915e6
let y = -vdrain#branch
if (imag(y) > 2*pi*915e6*0.1e-12) & (imag(y) < 2*pi*915e6*10e-12) & (real(y) < 0.01)
  let cdrain_5v_pf = 1e12*imag(y)/(2*pi*915e6)
  print cdrain_5v_pf
else
  echo "Error: no drain capacitance at 5 V, the switch conducts or the AC run failed"
end

.endc

.end
