alnico-swing clamp bench, drain capacitance of the drain clamp
* ----------------------------------------------------------------------
* clamp.sp  Drain capacitance of drain_clamp, reservoir held
* ----------------------------------------------------------------------
* The drain sits at 1.5 V and the reservoir is held 1 V above vcode, as
* while the carrier runs, so the diode is reverse biased. The
* capacitance is the imaginary part of the drain admittance at 915 MHz
* over omega.

vdrain   drain   0 dc 1.5 ac 1
vclamp   vclamp  0 dc {vcode}
xclamp   drain vclamp 0 drain_clamp
vreserve xclamp.reservoir 0 dc {vcode+1}

.control
set num_threads = 1
set numdgt = 12

ac lin 1 915e6 915e6
let y = -vdrain#branch
if (imag(y) > 2*pi*915e6*1e-15) & (imag(y) < 2*pi*915e6*10e-12) & (real(y) < 1e-3)
  let cclamp_pf = 1e12*imag(y)/(2*pi*915e6)
  print cclamp_pf
else
  echo "Error: no clamp capacitance at the drain, the diode conducts or the AC run failed"
end
.endc

.end
