alnico-swing switch and drain clamp tables for the model
* ----------------------------------------------------------------------
* switch_clamp.sp  Switch current, capacitances and clamp tables
* ----------------------------------------------------------------------
* Each slice's gate is swept with the other three held at vss, and the
* model bench adds up the slices of each amplitude code. The drain
* current is a DC sweep over gate and drain. The capacitances come from
* the admittances at 915 MHz. The drain driven with the gates held gives
* c_dd and c_gd (the slice's gate charge that a rising drain pulls in).
* The slice's gate driven gives c_dg (the drain charge that a falling
* gate pushes out, channel charge included), c_gg, and c_g0 to c_g3
* (the charge that it pulls into each gate's source, its own column
* being -c_gg). The clamp's reservoir is held by a source, so that the
* diode alone is swept against the drain less the reservoir.

.include spice/pa_switch.spice
.include spice/drain_clamp.spice

.param f0 = 915e6

* ----------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------
vdrain  drain 0 dc 0 ac 0
vgate0  gate0 0 dc 0 ac 0
vgate1  gate1 0 dc 0 ac 0
vgate2  gate2 0 dc 0 ac 0
vgate3  gate3 0 dc 0 ac 0
xswitch drain gate0 gate1 gate2 gate3 0 pa_switch

* ----------------------------------------------------------------------
* Drain clamp, reservoir held
* ----------------------------------------------------------------------
vanode   anode   0 dc 0 ac 0
vclamp   vclamp  0 dc {vcode}
xclamp   anode vclamp 0 drain_clamp
vreserve xclamp.reservoir 0 dc {vcode+1}

.control
set num_threads = 1
set numdgt = 12
set wr_singlescale
set wr_vecnames
let omega = 2*pi*915e6

* drain current of each slice, drain inner, gate outer
foreach slice 0 1 2 3
  dc vdrain -1.5 9.5 0.1 vgate{$slice} -0.4 2.4 0.05
  let id = -i(vdrain)
  wrdata switch_dc_{$slice}.dat v(gate{$slice}) id
  destroy all
end

* capacitances of each slice, gate and drain on a coarser grid
foreach slice 0 1 2 3
  echo "vg vd c_dd c_dg c_gg c_gd c_g0 c_g1 c_g2 c_g3" > switch_caps_{$slice}.dat
  let vg = -0.4
  while vg < 2.45
    alter vgate{$slice} dc = $&vg
    let vd = -1.5
    while vd < 9.55
      alter vdrain dc = $&vd
      alter vdrain ac = 1
      alter vgate{$slice} ac = 0
      ac lin 1 915e6 915e6
      let cdd = imag(-i(vdrain))/omega
      let cgd = imag(i(vgate{$slice}))/omega
      set drain_caps = "$&cdd"
      set gate_drain_cap = "$&cgd"
      alter vdrain ac = 0
      alter vgate{$slice} ac = 1
      ac lin 1 915e6 915e6
      let cdg = imag(i(vdrain))/omega
      let cgg = imag(-i(vgate{$slice}))/omega
      let cg0 = imag(i(vgate0))/omega
      let cg1 = imag(i(vgate1))/omega
      let cg2 = imag(i(vgate2))/omega
      let cg3 = imag(i(vgate3))/omega
      if real(frequency) gt 9e8
        echo "$&vg $&vd $drain_caps $&cdg $&cgg $gate_drain_cap $&cg0 $&cg1 $&cg2 $&cg3" >> switch_caps_{$slice}.dat
      else
        echo "Error: switch AC run failed at slice $slice vg $&vg vd $&vd"
      end
      destroy all
      let vd = vd + 0.25
    end
    let vg = vg + 0.1
  end
  alter vgate{$slice} dc = 0
  alter vgate{$slice} ac = 0
end
alter vdrain dc = 0
alter vdrain ac = 0

* clamp diode against drain less reservoir
let vr = @vreserve[dc]
let v_low = vr - 10
let v_high = vr + 3
dc vanode $&v_low $&v_high 0.02
let idiode = -i(vanode)
let vdiode = v(anode) - vr
wrdata clamp_dc.dat vdiode idiode
destroy all

echo "v c" > clamp_caps.dat
let v = -10
while v < 3.01
  let va = vr + v
  alter vanode dc = $&va
  alter vanode ac = 1
  ac lin 1 915e6 915e6
  let cdiode = imag(-i(vanode))/omega
  if real(frequency) gt 9e8
    echo "$&v $&cdiode" >> clamp_caps.dat
  else
    echo "Error: clamp AC run failed at $&v V"
  end
  destroy all
  let v = v + 0.02
end
alter vanode ac = 0

* bleed, from the held reservoir with the diode reverse biased
let va = vr - 5
alter vanode dc = $&va
op
let r_bleed_ohm = (@vreserve[dc] - @vclamp[dc])/(-i(vreserve) - i(vanode))
print r_bleed_ohm
.endc

.end
