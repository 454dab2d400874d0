# ----------------------------------------------------------------------
# supply_post.tcl  Code rail current at each held level
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval supply {
    variable levels 4
    variable settled 100e-9
    variable level_tolerance 0.05
    variable columns {time vcode_pin sink}
}

# Largest magnitude of a signal over a window, the ends interpolated
proc supply::peak {time values t_start t_stop} {
    lassign [measure::window $time $values $t_start $t_stop] times points
    set largest 0.0
    foreach value $points {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# ----------------------------------------------------------------------
# One held level
# ----------------------------------------------------------------------
# The mean is taken over the last 100 ns of the level, where the bank
# bias has settled, and the peak over the whole level and the ramp into
# it. The sink current flows from the vcode pin into the rail.
proc supply::measure_level {time table hold index level} {
    variable settled
    variable level_tolerance

    set t_start [expr {$index * $hold}]
    set t_stop [expr {($index + 1) * $hold}]
    set t_settled [expr {$t_stop - $settled}]

    set pin [measure::mean $time [dict get $table vcode_pin] $t_settled $t_stop]
    if {abs($pin - $level) > $level_tolerance} {
        error [format "level %d: vcode at the pin is %.4f V, not the held %.4f V" $index $pin $level]
    }

    set sink [dict get $table sink]
    return [dict create \
        sink_ma      [expr {1e3 * [measure::mean $time $sink $t_settled $t_stop]}] \
        sink_peak_ma [expr {1e3 * [peak $time $sink $t_start $t_stop]}]]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc supply::main {} {
    variable levels
    variable columns

    set run [measure::signoff_dir]
    set keys {hold t_end}
    for {set index 0} {$index < $levels} {incr index} {
        lappend keys level_$index
    }
    set meta_path [file join $run supply.meta]
    set meta [measure::read_meta $meta_path $keys]
    set hold [dict get $meta hold]
    if {$hold <= 0 || abs([dict get $meta t_end] - $levels * $hold) > 1e-3 * $hold} {
        error "$meta_path gives hold $hold s and t_end [dict get $meta t_end] s, not $levels levels"
    }

    set data_path [file join $run supply.dat]
    set table [measure::read_table $data_path $columns]
    set time [dict get $table time]
    if {[lindex $time end] < [dict get $meta t_end] * (1 - 1e-6)} {
        error "$data_path ends at [lindex $time end] s, before [dict get $meta t_end] s"
    }

    set figures {}
    for {set index 0} {$index < $levels} {incr index} {
        if {[catch {
            measure_level $time $table $hold $index [dict get $meta level_$index]
        } result]} {
            error "$data_path: $result"
        }
        dict for {name value} $result {
            lappend figures $name [measure::finite $value "level $index $name"]
        }
    }
    foreach {name value} $figures {
        puts "$name = [measure::format_number $value]"
    }
}

if {[catch supply::main message]} {
    measure::fail $message
}
