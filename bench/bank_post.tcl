# ----------------------------------------------------------------------
# bank_post.tcl  Phase bank reactance and Q over codes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval bank {
    variable codes 16
}

proc bank::main {} {
    variable codes

    set run [measure::signoff_dir]
    set path [file join $run bank.meta]
    set keys {f0}
    for {set code 0} {$code < $codes} {incr code} {
        lappend keys x_$code r_$code
    }
    set meta [measure::read_meta $path $keys]
    if {[dict get $meta f0] <= 0} {
        error "$path gives f0 [dict get $meta f0], not a positive frequency"
    }

    # Reactance, resistance and Q
    set reactances {}
    set resistances {}
    set qualities {}
    for {set code 0} {$code < $codes} {incr code} {
        set x [dict get $meta x_$code]
        set r [dict get $meta r_$code]
        if {$r <= 0} {
            error "$path gives r_$code $r, not a positive series resistance"
        }
        lappend reactances $x
        lappend resistances $r
        lappend qualities [measure::finite [expr {abs($x) / $r}] "code $code Q"]
    }
    set steps [measure::span_steps $reactances]
    set q_min [tcl::mathfunc::min {*}$qualities]

    # Table of codes
    puts [format "bank bench, %d codes at %.3f MHz, run folder %s" \
        $codes [expr {[dict get $meta f0] / 1e6}] $run]
    puts [format "%4s %12s %10s %9s" code x_ohm r_ohm q]
    for {set code 0} {$code < $codes} {incr code} {
        puts [format "%4d %12.4f %10.5f %9.3f" $code \
            [lindex $reactances $code] [lindex $resistances $code] [lindex $qualities $code]]
    }

    # Figures
    foreach x $reactances {
        puts "x_ohm = [measure::format_number $x]"
    }
    foreach r $resistances {
        puts "r_ohm = [measure::format_number $r]"
    }
    puts "x_span_ohm = [measure::format_number [dict get $steps span]]"
    puts "x_step_min_ohm = [measure::format_number [dict get $steps step_min]]"
    puts "x_step_max_ohm = [measure::format_number [dict get $steps step_max]]"
    puts "q_min = [measure::format_number $q_min]"
}

if {[catch bank::main message]} {
    measure::fail $message
}
