# ----------------------------------------------------------------------
# ask_post.tcl  Envelope, gate pulses and ranges of amplitude steps
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval ask {
    variable codes {15 1 15 0 15}
    variable meta_keys {f0 vdd_level rail_mean t_end drive_delay
        change_1 change_2 change_3 change_4 end_1 end_2 end_3 end_4 end_5
        vpeak clamp_mim clamp_diode junction_min bank_vgs_min bank_vgs_max bank_vbs_min
        mim_max switch_vgs_max driver_vds_max driver_vgs_max driver_vgd_max driver_body_max}
    variable columns {time clk rfout gate0 gate1 gate2 gate3}
    variable delay 1e-9

    # A level counts as settled when the mean envelope of its last five
    # cycles lies within drift of the five before, as a share of its own
    # level, or of the code 15 level for code 0.
    variable settle_cycles 5
    variable drift 0.005
    variable off_share 0.01

    # The envelope through a step is a one-cycle DFT slid in sixteenths
    # of a cycle, from one cycle before the change.
    variable slide 16
}

# ----------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------

# Fundamental amplitude of one signal over each whole carrier cycle
# from first to last - 1, cycles counted from the clock's delay
proc ask::cycle_amplitudes {time values f0 first last} {
    variable delay
    set amplitudes {}
    for {set cycle $first} {$cycle < $last} {incr cycle} {
        set start [expr {$delay + $cycle / $f0}]
        lappend amplitudes [lindex [measure::fundamental $time $values $f0 $start [expr {$start + 1.0 / $f0}]] 0]
    }
    return $amplitudes
}

# Settled level of an envelope list and its drift over the last
# cycles. Returns the final mean and the drift as a share of reference.
proc ask::settled_level {amplitudes reference} {
    variable settle_cycles
    set count [llength $amplitudes]
    if {$count < 2 * $settle_cycles} {
        error "a level holds $count whole cycles, too few to judge its settling"
    }
    set final [measure::average [lrange $amplitudes end-[expr {$settle_cycles - 1}] end]]
    set before [measure::average [lrange $amplitudes end-[expr {2 * $settle_cycles - 1}] end-$settle_cycles]]
    if {$reference <= 0} {
        error "an envelope reference of $reference V cannot judge settling"
    }
    return [list $final [expr {abs($final - $before) / $reference}]]
}

# 10 to 90 % time of the envelope from level before to level after,
# with the change at t_change and the new level held until t_stop.
# Each envelope sample is the one-cycle DFT centred at its time.
proc ask::transition_time {time values f0 t_change t_stop before after} {
    variable slide
    set period [expr {1.0 / $f0}]
    set low [expr {$before + 0.1 * ($after - $before)}]
    set high [expr {$before + 0.9 * ($after - $before)}]
    set sign [expr {$after > $before ? 1.0 : -1.0}]
    set t10 ""
    set t90 ""
    set centre [expr {$t_change - 0.5 * $period}]
    while {$centre + 0.5 * $period <= $t_stop} {
        set amplitude [lindex [measure::fundamental $time $values $f0 \
            [expr {$centre - 0.5 * $period}] [expr {$centre + 0.5 * $period}]] 0]
        if {$t10 eq "" && $sign * ($amplitude - $low) >= 0} {
            set t10 $centre
        }
        if {$sign * ($amplitude - $high) >= 0} {
            set t90 $centre
            break
        }
        set centre [expr {$centre + $period / $slide}]
    }
    if {$t10 eq "" || $t90 eq ""} {
        error [format "envelope never reaches 90 %% of its step from %.4f to %.4f V after %.6g s" \
            $before $after $t_change]
    }
    return [expr {$t90 - $t10}]
}

# ----------------------------------------------------------------------
# Gate pulses
# ----------------------------------------------------------------------

# Widths of every whole pulse of one gate above level: a rise through
# level, then the next fall. A pulse still high at the end is left out.
proc ask::pulse_widths {time values level} {
    set widths {}
    set starts {}
    set rise ""
    foreach {crossing direction} [crossings $time $values $level] {
        if {$direction eq "rise"} {
            set rise $crossing
        } elseif {$rise ne ""} {
            lappend widths [expr {$crossing - $rise}]
            lappend starts $rise
            set rise ""
        }
    }
    return [list $widths $starts]
}

# Times of every crossing of a level, linear between samples, each with
# its direction
proc ask::crossings {time values level} {
    set found {}
    set previous_t [lindex $time 0]
    set previous_x [lindex $values 0]
    foreach t [lrange $time 1 end] x [lrange $values 1 end] {
        if {($previous_x < $level) != ($x < $level)} {
            set fraction [expr {($level - $previous_x) / ($x - $previous_x)}]
            lappend found [expr {$previous_t + $fraction * ($t - $previous_t)}] \
                [expr {$x >= $level ? "rise" : "fall"}]
        }
        set previous_t $t
        set previous_x $x
    }
    return $found
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc ask::main {} {
    variable codes
    variable meta_keys
    variable columns
    variable drift
    variable off_share

    set run [measure::signoff_dir]
    set meta_path [file join $run ask.meta]
    set data_path [file join $run ask.dat]
    set meta [measure::read_meta $meta_path $meta_keys]
    foreach key $meta_keys {
        set $key [dict get $meta $key]
    }
    if {![dict exists $meta sequence] || [dict get $meta sequence] ne [join $codes -]} {
        error "$meta_path does not give the sequence [join $codes -]"
    }
    if {$f0 <= 0} {
        error "$meta_path gives f0 $f0, not a positive frequency"
    }
    set ends [list $end_1 $end_2 $end_3 $end_4 $end_5]
    set changes [list $change_1 $change_2 $change_3 $change_4]
    set previous 0
    foreach end $ends {
        if {$end != round($end) || $end <= $previous} {
            error "$meta_path gives level ends $ends, not rising whole cycles"
        }
        set previous $end
    }
    foreach change $changes end [lrange $ends 0 end-1] {
        set start [expr {1e-9 + $end / $f0}]
        if {$change < $start || $change > $start + 0.5 / $f0} {
            error [format "%s places a change at %.6g s, outside the clock's high half of cycle %d" \
                $meta_path $change [expr {int($end)}]]
        }
    }

    set table [measure::read_table $data_path $columns]
    set time [dict get $table time]
    set rfout [dict get $table rfout]
    if {[lindex $time end] < $t_end - 1e-12} {
        error "$data_path ends at [lindex $time end] s, before $t_end s"
    }

    # Settled envelope of each level, from the cycle after its change
    set levels {}
    set drifts {}
    set first 0
    foreach end $ends {
        if {[catch {cycle_amplitudes $time $rfout $f0 [expr {$first + 1}] [expr {int($end)}]} amplitudes]} {
            error "$data_path: $amplitudes"
        }
        lappend envelopes $amplitudes
        set first [expr {int($end)}]
    }
    set full_level [lindex [settled_level [lindex $envelopes 0] 1.0] 0]
    set index 0
    foreach amplitudes $envelopes code $codes {
        set own [lindex [settled_level $amplitudes 1.0] 0]
        set reference [expr {$code == 0 ? $full_level : $own}]
        lassign [settled_level $amplitudes $reference] level moved
        if {$code == 0 && $level > $off_share * $full_level} {
            error [format "%s: at code 0 the output holds %.4f V, %.2f %% of code 15's %.4f V" \
                $data_path $level [expr {100.0 * $level / $full_level}] $full_level]
        }
        if {$moved > $drift} {
            error [format "%s: level %d (code %d) still moves by %.3f %% over its last cycles, hold it longer" \
                $data_path $index $code [expr {100.0 * $moved}]]
        }
        lappend levels $level
        lappend drifts $moved
        incr index
    }

    # 10 to 90 % time of each step
    set times {}
    foreach change $changes end [lrange $ends 1 end] before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        set t_stop [expr {1e-9 + $end / $f0}]
        if {[catch {transition_time $time $rfout $f0 $change $t_stop $before $after} transition]} {
            error "$data_path: $transition"
        }
        lappend times $transition
    }

    # Shortest gate pulse of each slice, at half the chain's rail
    set half [expr {0.5 * $rail_mean}]
    set pulse_min Inf
    set pulse_all {}
    set pulse_slice none
    set pulse_at none
    foreach slice {0 1 2 3} {
        lassign [pulse_widths $time [dict get $table gate$slice] $half] widths starts
        if {[llength $widths] == 0} {
            error "$data_path: slice $slice's gate never pulses through $half V"
        }
        foreach width $widths start $starts {
            lappend pulse_all $width
            if {$width < $pulse_min} {
                set pulse_min $width
                set pulse_slice $slice
                set pulse_at $start
            }
        }
    }
    set pulse_typ [lindex [lsort -real $pulse_all] [expr {[llength $pulse_all] / 2}]]

    set figures [list \
        vpeak_v          $vpeak \
        junction_bias_v  $junction_min \
        bank_vgs_min_v   $bank_vgs_min \
        bank_vgs_max_v   $bank_vgs_max \
        bank_vbs_min_v   $bank_vbs_min \
        mim_max_v        $mim_max \
        clamp_mim_v      $clamp_mim \
        clamp_diode_v    $clamp_diode \
        switch_vgs_max_v $switch_vgs_max \
        driver_vds_v     $driver_vds_max \
        driver_vgs_v     $driver_vgs_max \
        driver_vgd_v     $driver_vgd_max \
        driver_body_v    $driver_body_max \
        pulse_min_ps     [expr {$pulse_min * 1e12}] \
        pulse_typ_ps     [expr {$pulse_typ * 1e12}] \
        drive_delay_ps   [expr {$drive_delay * 1e12}]]
    foreach transition $times {
        lappend figures step_10_90_ns [expr {$transition * 1e9}]
    }
    foreach {name value} $figures {
        measure::finite $value $name
    }

    # Tables of levels and steps
    puts "ask bench, amplitude codes $codes at phase code 8, run folder $run"
    puts [format "%6s %5s %10s %12s %10s" level code cycles rfout_V drift_pct]
    set first 0
    foreach code $codes end $ends level $levels moved $drifts index {0 1 2 3 4} {
        puts [format "%6d %5d %4d..%-4d %12.4f %10.4f" $index $code $first [expr {int($end)}] \
            $level [expr {100.0 * $moved}]]
        set first [expr {int($end)}]
    }
    puts [format "%6s %8s %12s %12s %12s" step from_to change_ns after_rise_ps t10_90_ns]
    foreach change $changes end [lrange $ends 0 end-1] transition $times index {1 2 3 4} \
            from [lrange $codes 0 end-1] to [lrange $codes 1 end] {
        set start [expr {1e-9 + $end / $f0}]
        puts [format "%6d %8s %12.4f %12.1f %12.4f" $index "$from-$to" [expr {$change * 1e9}] \
            [expr {($change - $start) * 1e12}] [expr {$transition * 1e9}]]
    }
    puts [format "shortest gate pulse %.1f ps, slice %s from %.4f ns; median %.1f ps" \
        [expr {$pulse_min * 1e12}] $pulse_slice [expr {$pulse_at * 1e9}] [expr {$pulse_typ * 1e12}]]
    foreach key {driver_vds_at driver_vgs_at driver_vgd_at driver_body_at} {
        if {[dict exists $meta $key]} {
            puts "$key [dict get $meta $key]"
        }
    }

    foreach {name value} $figures {
        puts "$name = [measure::format_number $value]"
    }
}

if {[catch ask::main message]} {
    measure::fail $message
}
