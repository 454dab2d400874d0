# ----------------------------------------------------------------------
# step_post.tcl  Carrier phase settling after a code step
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval step {
    variable cycles_before 10
    variable cycles_final 10
    variable cycles_steady 100
    variable tolerance_deg 2.0
    variable steady_deg 0.5
}

proc step::main {} {
    variable cycles_before
    variable cycles_final
    variable cycles_steady
    variable tolerance_deg
    variable steady_deg

    set run [measure::signoff_dir]
    set meta_path [file join $run step.meta]
    set data_path [file join $run step.dat]
    set meta [measure::read_meta $meta_path {f0 t_step t_stop}]
    foreach key {f0 t_step t_stop} {
        set $key [dict get $meta $key]
    }
    if {$f0 <= 0} {
        error "$meta_path gives f0 $f0, not a positive frequency"
    }
    set period [expr {1.0 / $f0}]
    set cycles_after [expr {int(floor(($t_stop - $t_step) * $f0 + 1e-6))}]
    if {$cycles_after < $cycles_steady} {
        error [format "%s leaves %d whole carrier cycles after t_step, the steady check needs %d" \
            $meta_path $cycles_after $cycles_steady]
    }

    set table [measure::read_table $data_path {time clk rfout}]
    set time [dict get $table time]
    set clk [dict get $table clk]
    set rfout [dict get $table rfout]

    # Phase cycle by cycle
    set ends {}
    set phases {}
    for {set cycle [expr {-$cycles_before}]} {$cycle < $cycles_after} {incr cycle} {
        set start [expr {$t_step + $cycle * $period}]
        set stop [expr {$t_step + ($cycle + 1) * $period}]
        if {[catch {
            lassign [measure::fundamental $time $rfout $f0 $start $stop] rf_magnitude rf_phase
            lassign [measure::fundamental $time $clk $f0 $start $stop] clk_magnitude clk_phase
        } message]} {
            error "$data_path cycle $cycle from t_step: $message"
        }
        if {$clk_magnitude == 0 || $rf_magnitude == 0} {
            error "$data_path cycle $cycle from t_step has no fundamental on clk or rfout"
        }
        lappend ends [expr {($cycle + 1) * $period}]
        lappend phases [measure::wrap_deg [expr {$rf_phase - $clk_phase}]]
    }
    set phases [measure::unwrap_deg $phases]

    # Before, final and settling
    set before [measure::average [lrange $phases 0 [expr {$cycles_before - 1}]]]
    set last [lrange $phases end-[expr {$cycles_final - 1}] end]
    set final [measure::average $last]

    # A slow drift keeps the last few cycles close together while the
    # phase is still far from its final value, so the run counts as
    # settled only if a longer tail stays within a quarter of the band.
    set spread 0.0
    foreach phase [lrange $phases end-[expr {$cycles_steady - 1}] end] {
        set spread [expr {max($spread, abs($phase - $final))}]
    }
    set settled [expr {$spread <= $steady_deg}]

    if {$settled} {
        set settle 0.0
        foreach end [lrange $ends $cycles_before end] phase [lrange $phases $cycles_before end] {
            if {abs($phase - $final) > $tolerance_deg} {
                set settle $end
            }
        }
    } else {
        set settle [expr {$t_stop - $t_step}]
    }

    set figures [list \
        settle_ns        [expr {$settle * 1e9}] \
        phase_before_deg $before \
        phase_after_deg  $final \
        phase_change_deg [expr {$final - $before}]]
    foreach {name value} $figures {
        measure::finite $value $name
    }

    # Table of cycles
    puts [format "step bench, %d cycles before and %d after t_step, run folder %s" \
        $cycles_before $cycles_after $run]
    puts [format "%6s %10s %10s" cycle end_ns phase_deg]
    set cycle [expr {-$cycles_before}]
    foreach end $ends phase $phases {
        puts [format "%6d %10.4f %10.4f" $cycle [expr {$end * 1e9}] $phase]
        incr cycle
    }
    if {!$settled} {
        puts [format "phase did not settle: the last %d cycles lie up to %.3f deg from the final\
            phase, settle_ns is the run length after t_step, a lower bound" $cycles_steady $spread]
    }

    foreach {name value} $figures {
        puts "$name = [measure::format_number $value]"
    }
}

if {[catch step::main message]} {
    measure::fail $message
}
