# ----------------------------------------------------------------------
# vswr_post.tcl  Power, phase and device ranges into one load
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval vswr {
    variable codes {0 8 15}
    variable window_cycles 20
    variable meta_keys {f0 r_load l_load c_load t_start t_stop vpeak junction_min
        bank_vgs_min bank_vgs_max bank_vbs_min mim_max switch_vgs_max clamp_mim clamp_diode}
    variable figures {vpeak junction_min bank_vgs_min bank_vgs_max bank_vbs_min mim_max
        switch_vgs_max clamp_mim clamp_diode}
}

# ----------------------------------------------------------------------
# One code
# ----------------------------------------------------------------------
# A point whose run did not finish gives the dict {status failed}

proc vswr::measure_code {run code} {
    variable meta_keys
    variable window_cycles

    set meta_path [file join $run vswr_$code.meta]
    set meta [measure::read_meta $meta_path {}]
    if {![dict exists $meta status]} {
        error "$meta_path has no key status"
    }
    set status [dict get $meta status]
    if {$status eq "failed"} {
        return [dict create status failed]
    }
    if {$status ne "done"} {
        error "$meta_path gives status $status"
    }
    set meta [measure::read_meta $meta_path [concat code $meta_keys]]
    foreach key $meta_keys {
        set $key [dict get $meta $key]
    }
    if {$code != [dict get $meta code]} {
        error "$meta_path gives code [dict get $meta code]"
    }
    if {$f0 <= 0 || $r_load <= 0} {
        error "$meta_path gives f0 $f0 and a load of $r_load ohm"
    }
    set cycles [expr {($t_stop - $t_start) * $f0}]
    if {abs($cycles / $window_cycles - 1.0) > 1e-6} {
        error [format "%s window holds %.6f carrier cycles, not %d whole cycles" \
            $meta_path $cycles $window_cycles]
    }

    set data_path [file join $run vswr_$code.dat]
    set table [measure::read_table $data_path {time clk rfout iload}]
    set time [dict get $table time]
    if {[catch {
        lassign [measure::fundamental $time [dict get $table iload] $f0 $t_start $t_stop] \
            current_magnitude current_phase
        lassign [measure::fundamental $time [dict get $table rfout] $f0 $t_start $t_stop] \
            rf_magnitude rf_phase
        lassign [measure::fundamental $time [dict get $table clk] $f0 $t_start $t_stop] \
            clk_magnitude clk_phase
    } message]} {
        error "$data_path: $message"
    }
    set clk_swing [expr {[tcl::mathfunc::max {*}[dict get $table clk]] - [tcl::mathfunc::min {*}[dict get $table clk]]}]
    if {$clk_swing <= 0 || $clk_magnitude < 0.1 * $clk_swing} {
        error "$data_path: clk has no fundamental at $f0 Hz in the window"
    }

    # Power of the fundamental in the load's resistance
    set pout [expr {0.5 * $current_magnitude ** 2 * $r_load}]
    set omega [expr {2.0 * acos(-1.0) * $f0}]
    set x_load [expr {$omega * $l_load - 1.0 / ($omega * $c_load)}]

    set result [dict create status done r_load $r_load x_load $x_load \
        pout_dbm [measure::dbm $pout] \
        phase_deg [measure::wrap_deg [expr {$rf_phase - $clk_phase}]]]
    variable figures
    foreach name $figures {
        dict set result $name [set $name]
    }
    return $result
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc vswr::main {} {
    variable codes
    variable figures

    set run [measure::signoff_dir]
    set failed {}
    puts "vswr bench, codes $codes, run folder $run"
    puts [format "%4s %8s %8s %9s %9s %8s %8s %8s %8s %8s %8s %8s %8s %8s" \
        code R_ohm X_ohm pout_dBm phase_deg vpeak junct vgs_lo vgs_hi vbs mim sw_vgs cl_mim cl_dio]
    set lines {}
    foreach code $codes {
        set result [measure_code $run $code]
        if {[dict get $result status] eq "failed"} {
            lappend failed $code
            puts [format "%4d %s" $code "failed: the run did not finish"]
            continue
        }
        set values {}
        foreach name {r_load x_load pout_dbm phase_deg} {
            lappend values [dict get $result $name]
        }
        foreach name $figures {
            lappend values [dict get $result $name]
        }
        puts [format "%4d %8.3f %8.3f %9.3f %9.3f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f" \
            $code {*}$values]
        foreach name {pout_dbm phase_deg} {
            lappend lines "${name}_code$code" [dict get $result $name]
        }
        foreach name $figures {
            lappend lines "${name}_v" [dict get $result $name]
        }
    }

    foreach {name value} $lines {
        measure::finite $value $name
        puts "$name = [measure::format_number $value]"
    }
    if {[llength $failed] > 0} {
        error "code [join $failed {, }] did not finish"
    }
}

if {[catch vswr::main message]} {
    measure::fail $message
}
