# ----------------------------------------------------------------------
# vswr.test  Load power, phase and the table of the vswr bench
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scratch_base [expr {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratch_base alnico-vswr-[pid]]
file delete -force $scratch
file mkdir $scratch

set f0     915e6
set omega  [expr {2.0 * acos(-1.0) * $f0}]
set t_stop [expr {1e-9 + 100 / $f0}]
set t_start [expr {$t_stop - 20 / $f0}]
set degree [expr {acos(-1.0) / 180.0}]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Synthetic run folders
# ----------------------------------------------------------------------
# Over the last 30 cycles of the carrier, clk is a sine of 0.9 V about
# 0.9 V, rfout a sine of 2 V at rf_deg and the load current a sine of
# amplitude current at 10 degrees.
proc write_code {dir code current rf_deg args} {
    global f0 omega t_start t_stop degree
    set options [dict merge {r_load 40 status done drop ""} $args]
    set lines [list "time clk rfout iload"]
    set t0 [expr {$t_stop - 30 / $f0}]
    set step [expr {1.0 / ($f0 * 200)}]
    for {set index 0} {$index <= 6000} {incr index} {
        set t [expr {$t0 + $index * $step}]
        lappend lines [format "%.12e %.12e %.12e %.12e" $t \
            [expr {0.9 + 0.9 * sin($omega * $t)}] \
            [expr {2.0 * sin($omega * $t + $rf_deg * $degree)}] \
            [expr {$current * sin($omega * $t + 10 * $degree)}]]
    }
    write_text [file join $dir vswr_$code.dat] [join $lines \n]\n

    set pairs [list status [dict get $options status] code $code f0 915e6 \
        r_load [dict get $options r_load] l_load 5.218e-9 c_load 1e-8 \
        t_start $t_start t_stop $t_stop vpeak [expr {7 + $code / 10.0}] \
        junction_min [expr {0.5 - $code / 100.0}] bank_vgs_min -4.9 bank_vgs_max 2.4 \
        bank_vbs_min [expr {-5.0 - $code / 100.0}] mim_max 3.8 switch_vgs_max 2.1 \
        clamp_mim 2.2 clamp_diode 6.4]
    set lines {}
    foreach {key value} $pairs {
        if {$key ne [dict get $options drop]} {
            lappend lines "$key $value"
        }
    }
    if {[dict get $options status] eq "failed"} {
        set lines [list "status failed" "code $code" "t_last 2.37e-08"]
    }
    write_text [file join $dir vswr_$code.meta] [join $lines \n]\n
}

proc make_run {name {changes {}}} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    foreach {code current rf_deg} {0 0.04 30 8 0.03 -20 15 0.05 45} {
        set options {}
        if {[dict exists $changes $code]} {
            set options [dict get $changes $code]
        }
        write_code $dir $code $current $rf_deg {*}$options
    }
    return $dir
}

proc run_post {dir} {
    global scratch
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec [info nameofexecutable] bench/vswr_post.tcl 2> [file join $scratch err.txt]} output]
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

proc dbm {watts} {
    return [expr {10.0 * log10($watts * 1000.0)}]
}

# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------
test vswr-post-1 {power of the fundamental in the load's resistance, code by code} -body {
    lassign [run_post [make_run clean]] status output
    list $status [near [concat [values $output pout_dbm_code0] [values $output pout_dbm_code8] \
        [values $output pout_dbm_code15]] \
        [list [dbm [expr {0.5 * 0.04**2 * 40}]] [dbm [expr {0.5 * 0.03**2 * 40}]] \
            [dbm [expr {0.5 * 0.05**2 * 40}]]] 1e-3]
} -result {0 ok}

test vswr-post-2 {phase of rfout against clk, signed} -body {
    lassign [run_post [make_run clean]] status output
    near [concat [values $output phase_deg_code0] [values $output phase_deg_code8] \
        [values $output phase_deg_code15]] {30 -20 45} 1e-2
} -result ok

test vswr-post-3 {device figures in code order, one value a code} -body {
    lassign [run_post [make_run clean]] status output
    list [near [values $output vpeak_v] {7.0 7.8 8.5} 1e-9] \
        [near [values $output junction_min_v] {0.5 0.42 0.35} 1e-9] \
        [near [values $output bank_vbs_min_v] {-5.0 -5.08 -5.15} 1e-9]
} -result {ok ok ok}

test vswr-post-4 {a point whose run did not finish fails after the table} -body {
    lassign [run_post [make_run stopped {8 {status failed}}]] status output error
    list $status [regexp {^\s*8 failed} [lindex [regexp -all -line -inline {^\s*8 .*$} $output] 0]] \
        [string match "*code 8 did not finish*" $error] [llength [values $output vpeak_v]]
} -result {1 1 1 2}

test vswr-post-5 {a meta file without a figure is an error} -body {
    lassign [run_post [make_run garbled {15 {drop clamp_diode}}]] status output error
    list $status [string match "*has no key clamp_diode*" $error] [llength [values $output vpeak_v]]
} -result {1 1 0}

test vswr-post-6 {a missing data file is an error} -body {
    set dir [make_run missing]
    file delete [file join $dir vswr_0.dat]
    lassign [run_post $dir] status output error
    list $status [string match "*vswr_0.dat is missing*" $error]
} -result {1 1}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------
# Two loads at one corner: theta 45 with every point done, theta 90 with
# code 8 failed and code 15 outside two ranges
proc table_line {code vpeak junction body} {
    return [format "%4d %8.3f %8.3f %9.3f %9.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f" \
        $code 40 30 17.5 12.0 $vpeak $junction -4.9 2.4 $body 3.8 2.1 2.2 6.4]
}

proc make_sweep {} {
    global scratch
    set parent [file join $scratch sweep]
    file delete -force $parent
    foreach {theta lines} [list \
            45 [list [table_line 0 7.1 0.6 -5.1] [table_line 8 7.2 0.5 -5.0] [table_line 15 7.3 0.4 -4.9]] \
            90 [list [table_line 0 8.1 0.5 -5.2] "   8 failed: the run did not finish" \
                [table_line 15 10.4 0.2 -5.2]]] {
        set dir [file join $parent ff_cold_gamma_0.333333333333_theta_$theta]
        file mkdir $dir
        write_text [file join $dir post.log] "vswr bench\n[join $lines \n]\n"
    }
    return $parent
}

test vswr-table-1 {failed point and ranges missed, exit status 1} -body {
    set status [catch {exec [info nameofexecutable] bench/vswr_table.tcl [make_sweep]} output]
    set rows [regexp -all -line -inline {^ff_cold .*$} $output]
    list $status [llength $rows] \
        [regexp {8\s+90\s+failed} [lindex $rows 3]] \
        [regexp {vpeak,junct$} [lindex $rows 5]] \
        [regexp {6 points, 1 failed, 1 outside a range} $output]
} -result {1 6 1 1 1}

test vswr-table-2 {rows ordered by code, then angle} -body {
    catch {exec [info nameofexecutable] bench/vswr_table.tcl [make_sweep]} output
    lmap row [regexp -all -line -inline {^ff_cold .*$} $output] {lrange $row 2 3}
} -result {{0 45} {0 90} {8 45} {8 90} {15 45} {15 90}}

test vswr-table-3 {a folder without runs is an error} -body {
    file mkdir [file join $scratch empty]
    list [catch {exec [info nameofexecutable] bench/vswr_table.tcl [file join $scratch empty]} output] \
        [string match "*holds no run folder*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
