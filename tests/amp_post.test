# ----------------------------------------------------------------------
# amp_post.test  Power steps, range, off level and AM-PM of the amp bench
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scratch_base [expr {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratch_base alnico-amp-[pid]]
file delete -force $scratch
file mkdir $scratch

set f0      915e6
set omega   [expr {2.0 * acos(-1.0) * $f0}]
set t_stop  [expr {1e-9 + 100 / $f0}]
set t_start [expr {$t_stop - 20 / $f0}]
set degree  [expr {acos(-1.0) / 180.0}]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Synthetic run folders
# ----------------------------------------------------------------------
# Over the last 22 cycles before the stop, clk is a sine of 0.9 V about
# 0.9 V and rfout a sine of the code's power at 10 + code degrees. The
# largest enabled slice's gate rises through 0.8 V once a cycle while
# the drain sits at 0.3 V + code / 100. ipa gives 50 % efficiency at
# 1.8 V. Code 0 has no gate pulse and no PA current.
proc power_dbm {code} {
    return [expr {$code == 0 ? -60.0 : 2.0 + $code}]
}

proc write_code {dir code args} {
    global f0 omega t_stop degree
    set options [dict merge [list dbm [power_dbm $code] slice_on auto phase_code 8 \
        gate_flat [expr {$code == 0}] drop "" garble 0] $args]
    set dbm [dict get $options dbm]
    set amplitude [expr {$dbm eq "zero" ? 0.0 : sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
    set power [expr {$amplitude ** 2 / 100.0}]
    set ipa [expr {$code == 0 ? 0.0 : $power / (0.5 * 1.8)}]
    set drain [expr {0.3 + $code / 100.0}]
    set lines [list "time clk rfout ipa idrv icode vdrain vgate vgate_on"]
    set t0 [expr {$t_stop - 22 / $f0}]
    set step [expr {1.0 / ($f0 * 100)}]
    for {set index 0} {$index <= 2300} {incr index} {
        set t [expr {$t0 + $index * $step}]
        set gate [expr {[dict get $options gate_flat] ? 0.0 : 0.9 + sin($omega * $t)}]
        lappend lines [format "%.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e" $t \
            [expr {0.9 + 0.9 * sin($omega * $t)}] \
            [expr {$amplitude * sin($omega * $t + (10 + $code) * $degree)}] \
            $ipa 0.01 0.001 $drain $gate $gate]
    }
    if {[dict get $options garble]} {
        lset lines 500 "1.2e-07 0.5 nan 0 0 0 0 0 0"
    }
    write_text [file join $dir amp_$code.dat] [join $lines \n]\n

    set slice_on none
    for {set slice 0} {$slice < 4} {incr slice} {
        if {$code & (1 << $slice)} {
            set slice_on $slice
        }
    }
    if {[dict get $options slice_on] ne "auto"} {
        set slice_on [dict get $options slice_on]
    }
    set pairs [list code [dict get $options phase_code] amp $code f0 915e6 rload 50 vpa 1.8 vdd 1.98 \
        vcode 3.6 switch_vth 0.8 t_start $::t_start t_stop $t_stop \
        vpeak [expr {5.0 + $code / 10.0}] run_peak [expr {5.0 + $code / 10.0}] clamp_rest 4.5 \
        clamp_mim 2.4 clamp_diode 5.1 junction_min [expr {1.0 - $code / 100.0}] \
        bank_vgs_min -4.1 bank_vgs_max 2.4 bank_vbs_min -4.2 mim_max 3.3 \
        switch_vgs_max [expr {1.9 + $code / 1000.0}] driver_vds_max 1.95 \
        driver_vgs_max [expr {2.0 + $code / 1000.0}] driver_vgd_max 2.01 driver_body_max 2.02 \
        driver_vds_at xlast.xclkn driver_vgs_at xlast.xinv0n driver_vgd_at xlast.xinv0n \
        driver_body_at xlast.xtin0n slice_on $slice_on]
    if {$code == 15} {
        lappend pairs off_gate_max none off_gate_min none
    } else {
        lappend pairs off_gate_max 0.03 off_gate_min -0.04
    }
    set lines {}
    foreach {key value} $pairs {
        if {$key ne [dict get $options drop]} {
            lappend lines "$key $value"
        }
    }
    write_text [file join $dir amp_$code.meta] [join $lines \n]\n
}

proc make_run {name {changes {}}} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    for {set code 0} {$code < 16} {incr code} {
        set options {}
        if {[dict exists $changes $code]} {
            set options [dict get $changes $code]
        }
        write_code $dir $code {*}$options
    }
    return $dir
}

proc run_post {dir} {
    global scratch
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec [info nameofexecutable] bench/amp_post.tcl 2> [file join $scratch err.txt]} output]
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

proc sequence {first last {step 1}} {
    set result {}
    for {set value $first} {$value <= $last} {set value [expr {$value + $step}]} {
        lappend result $value
    }
    return $result
}

lassign [run_post [make_run clean]] clean_status clean_output clean_error

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test amp-post-1 {clean run passes with the range, the least step and the off level} -body {
    list $clean_status [near [values $clean_output range_db] 14.0 1e-3] \
        [near [values $clean_output pout_step_min_db] 1.0 1e-3] \
        [near [values $clean_output off_dbc] -77.0 1e-3]
} -result {0 ok ok ok}

test amp-post-2 {power of every code, code 0 included} -body {
    near [values $clean_output pout_dbm] [concat -60.0 [sequence 3.0 17.0]] 1e-3
} -result ok

test amp-post-3 {efficiency and phase only where a slice switches, and AM-PM against code 15} -body {
    list [near [values $clean_output eff_pct] [lrepeat 15 50.0] 1e-3] \
        [near [values $clean_output phase_deg] [sequence 11.0 25.0] 1e-3] \
        [near [values $clean_output am_pm_span_deg] 14.0 1e-3]
} -result {ok ok ok}

test amp-post-4 {turn-on drain voltage on the largest enabled slice, codes 1 to 15} -body {
    near [values $clean_output zvs_v] [lmap code [sequence 1 15] {expr {0.3 + $code / 100.0}}] 1e-6
} -result ok

test amp-post-5 {device ranges at every code, worst judged per code} -body {
    list [llength [values $clean_output junction_bias_v]] [llength [values $clean_output driver_vgs_v]] \
        [near [lindex [values $clean_output driver_vgs_v] end] 2.015 1e-9] \
        [near [lindex [values $clean_output vpeak_v] end] 6.5 1e-9] \
        [llength [values $clean_output off_gate_max_v]]
} -result {16 16 ok ok 15}

test amp-post-6 {a power that falls from code 8 to 9 gives a negative least step} -body {
    lassign [run_post [make_run dip {9 {dbm 9.7}}]] status output
    list $status [near [values $output pout_step_min_db] -0.3 1e-3]
} -result {0 ok}

test amp-post-7 {a flat output at code 0 is taken at the floor and still passes} -body {
    lassign [run_post [make_run flat {0 {dbm zero}}]] status output
    list $status [near [values $output off_dbc] -167.0 1e-3]
} -result {0 ok}

test amp-post-8 {a missing data file fails} -body {
    set dir [make_run missing]
    file delete [file join $dir amp_7.dat]
    lassign [run_post $dir] status output error
    list $status [regexp {amp_7.dat is missing} $error] [values $output range_db]
} -result {1 1 {}}

test amp-post-9 {a data file with a value that is not a number fails} -body {
    lassign [run_post [make_run garbled {4 {garble 1}}]] status output error
    list $status [regexp {amp_4.dat line 501 holds text that is not a number} $error]
} -result {1 1}

test amp-post-10 {a meta file without a figure fails} -body {
    lassign [run_post [make_run nokey {12 {drop driver_vgd_max}}]] status output error
    list $status [regexp {amp_12.meta has no key driver_vgd_max} $error]
} -result {1 1}

test amp-post-11 {a meta file at another phase code fails} -body {
    lassign [run_post [make_run phase {3 {phase_code 7}}]] status output error
    list $status [regexp {phase code 7} $error]
} -result {1 1}

test amp-post-12 {a largest enabled slice other than the code's fails} -body {
    lassign [run_post [make_run slice {6 {slice_on 1}}]] status output error
    list $status [regexp {enables slice 2 last} $error]
} -result {1 1}

test amp-post-13 {an enabled code whose gate never switches fails} -body {
    lassign [run_post [make_run stuck {5 {gate_flat 1}}]] status output error
    list $status [regexp {slice 2 gate rises through its threshold 0.8000 V 0 times} $error]
} -result {1 1}

file delete -force $scratch
cleanupTests
