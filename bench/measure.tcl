# ----------------------------------------------------------------------
# measure.tcl  Fundamental, mean and step procedures for benches
# ----------------------------------------------------------------------
# The procedures raise Tcl errors with a readable message. Every post
# script catches them at its top level and hands the message to
# measure::fail, so a check that cannot run always ends the script with
# a non-zero status and never prints a figure in place of a value.

namespace eval measure {
    variable min_samples_per_cycle 32
    variable pi [expr {acos(-1.0)}]
    variable largest 1.7976931348623157e308
}

# ----------------------------------------------------------------------
# Failure and run folder
# ----------------------------------------------------------------------

proc measure::fail {message} {
    set script [expr {[info exists ::argv0] ? [file tail $::argv0] : "measure"}]
    puts stderr "$script: $message"
    exit 1
}

proc measure::signoff_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || [string trim $::env(SIGNOFF_DIR)] eq ""} {
        error "SIGNOFF_DIR is not set, it must name the run folder of the deck"
    }
    set dir $::env(SIGNOFF_DIR)
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR names $dir, which is not a folder"
    }
    return $dir
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

proc measure::is_finite {value} {
    variable largest
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude <= $largest}]
}

proc measure::finite {value what} {
    if {![is_finite $value]} {
        error "$what is not a finite number ($value)"
    }
    return $value
}

# Accept plain decimal text only. Tcl would read a leading zero as octal
# and 0x as hex, and neither can come out of ngspice.
proc measure::number {text what} {
    set pattern {^[-+]?(?:[0-9]+\.[0-9]*|\.[0-9]+|0|[1-9][0-9]*)(?:[eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        error "$what is not a number ($text)"
    }
    return [finite [expr {double($text)}] $what]
}

proc measure::format_number {value} {
    if {$value == 0} {
        return 0
    }
    set text [format %.6g $value]
    if {[string first e $text] < 0} {
        return $text
    }
    if {abs($value) < 1.0} {
        return [format %.12f $value]
    }
    return [format %.1f $value]
}

proc measure::dbm {watts} {
    if {![is_finite $watts] || $watts <= 0} {
        error "power of $watts W has no level in dBm"
    }
    return [expr {10.0 * log10($watts * 1000.0)}]
}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    if {[catch {open $path r} channel]} {
        error "$path cannot be read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# wrdata table, header of names then rows of numbers
proc measure::read_table {path columns} {
    set text [read_text $path]

    set newline [string first \n $text]
    if {$newline < 0} {
        set header $text
        set body ""
    } else {
        set header [string range $text 0 [expr {$newline - 1}]]
        set body [string range $text [expr {$newline + 1}] end]
    }
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] == 0} {
        error "$path has no header of column names"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path repeats a column name ($names)"
    }
    foreach column $columns {
        if {$column ni $names} {
            error "$path has no column $column (columns: $names)"
        }
    }

    # Screen the text before list parsing so that braces, quotes, words
    # and octal-looking integers are reported instead of misread.
    set garbled {[^-+.0-9eE \t\r\n]|(?:^|[ \t\n])[-+]?0[0-9]+(?=[ \t\r\n]|$)}
    if {[regexp -indices $garbled $body where]} {
        set offset [lindex $where 1]
        set line_number [expr {[regexp -all \n [string range $body 0 $offset]] + 2}]
        set line [lindex [split $body \n] [expr {$line_number - 2}]]
        error "$path line $line_number holds text that is not a number: [string trim $line]"
    }

    # Split rows into columns
    set width [llength $names]
    set line_number 1
    set rows 0
    foreach name $names {
        set data($name) {}
    }
    foreach line [split $body \n] {
        incr line_number
        if {[string is space $line]} {
            continue
        }
        if {[llength $line] != $width} {
            error "$path line $line_number has [llength $line] values, the header names $width"
        }
        foreach name $names value $line {
            lappend data($name) $value
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path holds $rows rows of data, too few for a waveform"
    }

    # Convert every column in one pass
    foreach name $names {
        if {[catch {tcl::mathop::+ {*}$data($name)} total]} {
            set index 0
            foreach value $data($name) {
                if {![is_finite $value]} {
                    break
                }
                incr index
            }
            error "$path column $name row [expr {$index + 1}] is not a number ([lindex $data($name) $index])"
        }
        if {![is_finite $total]} {
            error "$path column $name holds a value that is not finite"
        }
    }

    set previous -Inf
    set row 0
    foreach t $data([lindex $names 0]) {
        incr row
        if {$t < $previous} {
            error "$path column [lindex $names 0] goes backwards at row $row"
        }
        set previous $t
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $data($name)
    }
    return $table
}

# meta file, one key and value a line
proc measure::read_meta {path keys} {
    set text [read_text $path]

    set meta [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        # ngspice's print writes "key = value", echo writes "key value"
        if {[llength $fields] == 3 && [lindex $fields 1] eq "="} {
            set fields [lreplace $fields 1 1]
        }
        if {[llength $fields] != 2} {
            error "$path line $line_number is not a key and a value: [string trim $line]"
        }
        lassign $fields key value
        if {[dict exists $meta $key]} {
            error "$path gives $key twice"
        }
        dict set meta $key $value
    }

    foreach key $keys {
        if {![dict exists $meta $key]} {
            error "$path has no key $key"
        }
        dict set meta $key [number [dict get $meta $key] "$path key $key"]
    }
    return $meta
}

# Keys of the amp deck's meta file of one amplitude code, which must
# give that code and the phase code that the deck runs at
proc measure::amp_meta {folder amplitude phase_code keys} {
    set path [file join $folder amp_$amplitude.meta]
    set meta [read_meta $path [lsort -unique [concat code amp $keys]]]
    if {[dict get $meta amp] != $amplitude} {
        error "$path gives amplitude code [format %g [dict get $meta amp]]"
    }
    if {[dict get $meta code] != $phase_code} {
        error "$path gives phase code [format %g [dict get $meta code]], not $phase_code"
    }
    return $meta
}

# ----------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------

# Largest index whose time is not after t, -1 when every time is after t
proc measure::locate {time t} {
    set low -1
    set high [llength $time]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {time values index t} {
    if {$index >= [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time [expr {$index + 1}]]
    set x0 [lindex $values $index]
    set x1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $x1
    }
    return [expr {$x0 + ($x1 - $x0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples of one signal over a window, the ends interpolated linearly.
# Returns the times, the values and the count of data samples inside.
proc measure::window {time values t_start t_stop} {
    if {![is_finite $t_start] || ![is_finite $t_stop] || $t_stop <= $t_start} {
        error "window $t_start s to $t_stop s is empty"
    }
    if {[llength $time] != [llength $values]} {
        error "time and signal differ in length"
    }
    set first [lindex $time 0]
    set last [lindex $time end]

    # Let each end overhang the data by rounding in the printed times
    # (numdgt), which stays far below one transient step.
    set slack [expr {1e-5 * ($t_stop - $t_start) + 1e-6 * max(abs($t_start), abs($t_stop))}]
    if {$t_start < $first - $slack || $t_stop > $last + $slack} {
        error [format "window %.6g s to %.6g s is outside the data, %.6g s to %.6g s" \
            $t_start $t_stop $first $last]
    }
    set t_start [expr {max($t_start, $first)}]
    set t_stop [expr {min($t_stop, $last)}]

    set start_index [locate $time $t_start]
    set stop_index [locate $time $t_stop]

    set times [list $t_start]
    set points [list [value_at $time $values $start_index $t_start]]
    for {set index [expr {$start_index + 1}]} {$index <= $stop_index} {incr index} {
        set t [lindex $time $index]
        if {$t >= $t_stop} {
            break
        }
        lappend times $t
        lappend points [lindex $values $index]
    }
    lappend times $t_stop
    lappend points [value_at $time $values $stop_index $t_stop]

    set inside [expr {$stop_index - $start_index}]
    if {[lindex $time $start_index] == $t_start} {
        incr inside
    }
    return [list $times $points $inside]
}

# ----------------------------------------------------------------------
# Fundamental and mean
# ----------------------------------------------------------------------

# Complex fundamental (2/T) * integral x exp(-j w t) dt by the trapezoid
# rule. Returns the magnitude and the phase in degrees, both referred to
# t = 0, so phases of signals taken over one window can be subtracted.
proc measure::fundamental {time values f0 t_start t_stop} {
    variable pi
    variable min_samples_per_cycle

    if {![is_finite $f0] || $f0 <= 0} {
        error "carrier frequency $f0 Hz is not positive"
    }
    lassign [window $time $values $t_start $t_stop] times points inside

    set cycles [expr {($t_stop - $t_start) * $f0}]
    if {$inside < $min_samples_per_cycle * $cycles} {
        error [format "window %.6g s to %.6g s holds %d samples over %.3f carrier cycles,\
            fewer than %d a cycle" $t_start $t_stop $inside $cycles $min_samples_per_cycle]
    }

    set omega [expr {2.0 * $pi * $f0}]
    set in_phase 0.0
    set quadrature 0.0
    set previous_t [lindex $times 0]
    set previous_x [lindex $points 0]
    set previous_c [expr {$previous_x * cos($omega * $previous_t)}]
    set previous_s [expr {$previous_x * sin($omega * $previous_t)}]
    foreach t [lrange $times 1 end] x [lrange $points 1 end] {
        set c [expr {$x * cos($omega * $t)}]
        set s [expr {$x * sin($omega * $t)}]
        set step [expr {$t - $previous_t}]
        set in_phase [expr {$in_phase + 0.5 * $step * ($c + $previous_c)}]
        set quadrature [expr {$quadrature + 0.5 * $step * ($s + $previous_s)}]
        set previous_t $t
        set previous_c $c
        set previous_s $s
    }

    set scale [expr {2.0 / ($t_stop - $t_start)}]
    set real [expr {$scale * $in_phase}]
    set imaginary [expr {-$scale * $quadrature}]
    set magnitude [finite [expr {hypot($real, $imaginary)}] "fundamental magnitude"]
    set phase [finite [expr {atan2($imaginary, $real) * 180.0 / $pi}] "fundamental phase"]
    return [list $magnitude $phase]
}

# Harmonic n of a signal against its fundamental f0, in dB, both over
# one window. n is an integer of 2 or more. A fundamental under 1e-3 of
# the signal's peak in the window counts as none.
proc measure::harmonic_dbc {time values f0 n t_start t_stop} {
    if {![string is integer -strict $n] || $n < 2} {
        error "harmonic $n is not an integer of 2 or more"
    }
    set fundamental [lindex [fundamental $time $values $f0 $t_start $t_stop] 0]
    lassign [window $time $values $t_start $t_stop] times points
    set peak [tcl::mathfunc::max {*}[lmap x $points {expr {abs($x)}}]]
    if {$fundamental <= 1e-3 * $peak} {
        error "signal has no fundamental at $f0 Hz in the window"
    }
    set harmonic [lindex [fundamental $time $values [expr {$n * $f0}] $t_start $t_stop] 0]
    if {$harmonic <= 0} {
        error "harmonic $n of the signal is exactly zero, its level in dB is not finite"
    }
    return [finite [expr {20.0 * log10($harmonic / $fundamental)}] "harmonic $n level"]
}

# Value of a signal at each crossing of a reference through a level in
# one direction (rise or fall) inside a window. The crossing time is
# interpolated linearly between the two reference samples around it,
# and the signal is interpolated at that time. Returns a list of time
# and value pairs, earliest first.
proc measure::at_crossings {time reference values level direction t_start t_stop} {
    if {$direction ni {rise fall}} {
        error "crossing direction $direction is neither rise nor fall"
    }
    if {[llength $time] != [llength $reference] || [llength $time] != [llength $values]} {
        error "time, reference and signal differ in length"
    }
    if {![is_finite $level]} {
        error "crossing level $level is not a finite number"
    }
    if {![is_finite $t_start] || ![is_finite $t_stop] || $t_stop <= $t_start} {
        error "window $t_start s to $t_stop s is empty"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set found {}
    set previous_t [lindex $time 0]
    set previous_r [lindex $reference 0]
    set previous_x [lindex $values 0]
    foreach t [lrange $time 1 end] r [lrange $reference 1 end] x [lrange $values 1 end] {
        set below [expr {$sign * ($previous_r - $level)}]
        set above [expr {$sign * ($r - $level)}]
        if {$below < 0 && $above >= 0} {
            set fraction [expr {$below / ($below - $above)}]
            set tc [expr {$previous_t + $fraction * ($t - $previous_t)}]
            if {$tc >= $t_start && $tc <= $t_stop} {
                lappend found [list $tc [expr {$previous_x + $fraction * ($x - $previous_x)}]]
            }
        }
        set previous_t $t
        set previous_r $r
        set previous_x $x
    }
    return $found
}

proc measure::mean {time values t_start t_stop} {
    lassign [window $time $values $t_start $t_stop] times points

    set area 0.0
    set previous_t [lindex $times 0]
    set previous_x [lindex $points 0]
    foreach t [lrange $times 1 end] x [lrange $points 1 end] {
        set area [expr {$area + 0.5 * ($t - $previous_t) * ($x + $previous_x)}]
        set previous_t $t
        set previous_x $x
    }
    return [finite [expr {$area / ($t_stop - $t_start)}] "window mean"]
}

# ----------------------------------------------------------------------
# Phase and steps along the codes
# ----------------------------------------------------------------------

# Angle in degrees taken into (-180, 180]
proc measure::wrap_deg {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# Keeps the first angle, then adds each wrapped difference
proc measure::unwrap_deg {angles} {
    set previous [lindex $angles 0]
    set result [list $previous]
    foreach angle [lrange $angles 1 end] {
        set previous [expr {$previous + [wrap_deg [expr {$angle - $previous}]]}]
        lappend result $previous
    }
    return $result
}

# Span from first to last, the smallest step signed along the span and
# the largest step magnitude. A flat span counts as rising.
proc measure::span_steps {values} {
    if {[llength $values] < 2} {
        error "steps need at least two values"
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    set sign [expr {$last >= $first ? 1.0 : -1.0}]

    set step_min Inf
    set step_max 0.0
    set previous $first
    foreach value [lrange $values 1 end] {
        set step [expr {$value - $previous}]
        set step_min [expr {min($step_min, $sign * $step)}]
        set step_max [expr {max($step_max, abs($step))}]
        set previous $value
    }
    return [dict create span [expr {abs($last - $first)}] \
        step_min $step_min step_max $step_max sign $sign]
}

proc measure::average {values} {
    if {[llength $values] == 0} {
        error "average of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
