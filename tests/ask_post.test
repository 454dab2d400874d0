# ----------------------------------------------------------------------
# ask_post.test  Envelope steps, gate pulses and ranges of the ask bench
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scratch_base [expr {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratch_base alnico-ask-[pid]]
file delete -force $scratch
file mkdir $scratch

set f0     915e6
set period [expr {1.0 / $f0}]
set omega  [expr {2.0 * acos(-1.0) * $f0}]
set ends   {60 90 120 150 190}
set codes  {15 1 15 0 15}
set levels {2.0 0.3 2.0 0.0 2.0}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Synthetic run folder
# ----------------------------------------------------------------------
# rfout is a sine whose amplitude steps at each change from one level
# to the next. Each slice's gate pulses to 1.9 V for 546 ps from 200 ps
# into every cycle in which the code enables it, with 20 ps edges, and
# slice 1's pulse in the cycle of the first change is cut to runt ps.
# creep makes the second level's amplitude rise by that share a cycle.
proc make_run {name args} {
    global f0 period omega ends codes levels scratch
    set options [dict merge {runt 110 creep 0 drop "" short 0} $args]
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir

    set changes {}
    foreach end [lrange $ends 0 end-1] {
        lappend changes [expr {1e-9 + $end * $period + 150e-12}]
    }
    set t_end [expr {1e-9 + [lindex $ends end] * $period}]
    set samples 64
    set count [expr {int([lindex $ends end] * $samples) + 64 - [dict get $options short]}]
    set lines [list "time clk rfout gate0 gate1 gate2 gate3"]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {1e-9 + $index * $period / $samples}]
        set cycle [expr {int(floor(($t - 1e-9) / $period))}]
        set phase [expr {$t - 1e-9 - $cycle * $period}]

        # level in force at t, and the code of the pulse in this cycle
        set level 0
        set amplitude [lindex $levels 0]
        foreach change $changes next [lrange $levels 1 end] {
            if {$t >= $change} {
                set amplitude $next
                incr level
            }
        }
        if {$level == 1 && [dict get $options creep] > 0} {
            set since [expr {($t - [lindex $changes 0]) / $period}]
            set amplitude [expr {$amplitude * (1.0 + [dict get $options creep] * $since)}]
        }
        set pulse_level 0
        foreach end [lrange $ends 0 end-1] {
            if {$cycle > $end} {
                incr pulse_level
            }
        }
        set code [lindex $codes $pulse_level]

        set row [list [format %.12e $t] [format %.12e [expr {0.9 + 0.9 * sin($omega * $t)}]] \
            [format %.12e [expr {$amplitude * sin($omega * $t)}]]]
        foreach slice {0 1 2 3} {
            set width 546e-12
            set on [expr {($code >> $slice) & 1}]
            if {$slice == 1 && $cycle == [lindex $ends 0]} {
                set width [expr {[dict get $options runt] * 1e-12}]
                set on 1
            }
            set gate 0.0
            if {$on} {
                set rise [expr {$phase - 200e-12}]
                set fall [expr {200e-12 + $width - $phase}]
                set gate [expr {1.9 * max(0.0, min(1.0, min($rise, $fall) / 20e-12 + 0.5))}]
            }
            lappend row [format %.12e $gate]
        }
        lappend lines [join $row " "]
    }
    write_text [file join $dir ask.dat] [join $lines \n]\n

    set pairs [list f0 915e6 sequence 15-1-15-0-15 vdd_level 1.98 rail_mean 1.9 t_end $t_end \
        drive_delay 1.7e-10]
    foreach change $changes index {1 2 3 4} {
        lappend pairs change_$index $change
    }
    foreach end $ends index {1 2 3 4 5} {
        lappend pairs end_$index $end
    }
    lappend pairs vpeak 5.92 clamp_mim 2.42 clamp_diode 5.12 junction_min 0.94 \
        bank_vgs_min -4.17 bank_vgs_max 2.44 bank_vbs_min -4.26 mim_max 3.30 switch_vgs_max 2.04 \
        driver_vds_max 2.10 driver_vgs_max 2.07 driver_vgd_max 2.072 driver_body_max 2.07 \
        driver_vds_at xlast.xpush0 driver_vgs_at xlast.xinv0n driver_vgd_at xlast.xinv0n \
        driver_body_at xlast.xtin0n
    set lines {}
    foreach {key value} $pairs {
        if {$key ne [dict get $options drop]} {
            lappend lines "$key $value"
        }
    }
    write_text [file join $dir ask.meta] [join $lines \n]\n
    return $dir
}

proc run_post {dir} {
    global scratch
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec [info nameofexecutable] bench/ask_post.tcl 2> [file join $scratch err.txt]} output]
    unset ::env(SIGNOFF_DIR)
    set channel [open [file join $scratch err.txt]]
    set error [read $channel]
    close $channel
    return [list $status $output $error]
}

proc values {output name} {
    set result {}
    foreach {match value} [regexp -all -line -inline "^$name = (\\S+)\$" $output] {
        lappend result $value
    }
    return $result
}

proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "$values, expected $expected"
    }
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return "$values, expected $expected"
        }
    }
    return ok
}

lassign [run_post [make_run clean]] clean_status clean_output clean_error

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test ask-post-1 {clean run passes and prints every range from the meta file} -body {
    list $clean_status [near [values $clean_output vpeak_v] 5.92 1e-9] \
        [near [values $clean_output driver_vds_v] 2.10 1e-9] \
        [near [values $clean_output clamp_diode_v] 5.12 1e-9] \
        [near [values $clean_output junction_bias_v] 0.94 1e-9]
} -result {0 ok ok ok ok}

test ask-post-2 {shortest pulse is the runt, the median is the whole pulse, within the sampling} -body {
    list [near [values $clean_output pulse_min_ps] 110.0 3.0] \
        [near [values $clean_output pulse_typ_ps] 546.0 3.0]
} -result {ok ok}

# An abrupt amplitude step seen through the one-cycle window, slid in
# sixteenths of a cycle, takes 0.6 to 0.9 of a cycle from 10 to 90 %
test ask-post-3 {an abrupt amplitude step gives a 10 to 90 % time near 0.75 cycle} -body {
    near [values $clean_output step_10_90_ns] [lrepeat 4 [expr {0.75e9 / $f0}]] [expr {0.15e9 / $f0}]
} -result ok

test ask-post-4 {a level that still creeps fails and asks for a longer hold} -body {
    lassign [run_post [make_run creep creep 0.01]] status output error
    list $status [regexp {level 1 \(code 1\) still moves} $error] [values $output vpeak_v]
} -result {1 1 {}}

test ask-post-5 {a run that ends early fails} -body {
    lassign [run_post [make_run short short 200]] status output error
    list $status [regexp {ends at} $error]
} -result {1 1}

test ask-post-6 {a meta file without a figure fails} -body {
    lassign [run_post [make_run nokey drop driver_vgd_max]] status output error
    list $status [regexp {has no key driver_vgd_max} $error]
} -result {1 1}

test ask-post-7 {a missing data file fails} -body {
    set dir [make_run missing]
    file delete [file join $dir ask.dat]
    lassign [run_post $dir] status output error
    list $status [regexp {ask.dat is missing} $error]
} -result {1 1}

file delete -force $scratch
cleanupTests
