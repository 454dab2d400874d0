# ----------------------------------------------------------------------
# amp_post.tcl  Power, efficiency and phase over amplitude codes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval amp {
    variable codes 16
    variable phase_code 8
    variable window_cycles 20
    variable meta_keys {code amp f0 t_start t_stop vpa vdd vcode rload switch_vth vpeak run_peak
        clamp_rest clamp_mim clamp_diode junction_min
        bank_vgs_min bank_vgs_max bank_vbs_min mim_max switch_vgs_max
        driver_vds_max driver_vgs_max driver_vgd_max driver_body_max}
    variable columns {time clk rfout ipa idrv icode vdrain vgate vgate_on}

    # A flat rfout can give a fundamental of exactly zero, which has no
    # level in dBm, so code 0's output is taken as at least this floor.
    # It lies 100 dB and more under the -40 dBc that code 0 must meet.
    variable floor_w 1e-18
}

# ----------------------------------------------------------------------
# One amplitude code
# ----------------------------------------------------------------------

# Code 0 enables no slice, so it has no carrier: its output is measured
# for the off level, and efficiency, phase, turn-on and harmonics are
# left out there.
proc amp::measure_code {run index} {
    variable meta_keys
    variable columns
    variable window_cycles
    variable phase_code
    variable floor_w

    set meta_path [file join $run amp_$index.meta]
    set data_path [file join $run amp_$index.dat]
    set meta [measure::amp_meta $run $index $phase_code $meta_keys]
    foreach key $meta_keys {
        set $key [dict get $meta $key]
    }

    if {$f0 <= 0} {
        error "$meta_path gives f0 $f0, not a positive frequency"
    }
    if {$rload <= 0} {
        error "$meta_path gives rload $rload, not a positive resistance"
    }
    set cycles [expr {($t_stop - $t_start) * $f0}]
    if {abs($cycles / $window_cycles - 1.0) > 1e-6} {
        error [format "%s window holds %.6f carrier cycles, not %d whole cycles" \
            $meta_path $cycles $window_cycles]
    }

    # Largest enabled slice and the disabled slices' gates
    foreach key {slice_on off_gate_max off_gate_min} {
        if {![dict exists $meta $key]} {
            error "$meta_path has no key $key"
        }
    }
    set slice_on [dict get $meta slice_on]
    set expected none
    for {set slice 0} {$slice < 4} {incr slice} {
        if {$index & (1 << $slice)} {
            set expected $slice
        }
    }
    if {$slice_on ne $expected} {
        error "$meta_path gives slice_on $slice_on, amplitude code $index enables slice $expected last"
    }
    set off_gate_max [dict get $meta off_gate_max]
    set off_gate_min [dict get $meta off_gate_min]
    if {$index == 15} {
        if {$off_gate_max ne "none" || $off_gate_min ne "none"} {
            error "$meta_path gives a disabled gate at amplitude code 15, which enables every slice"
        }
    } else {
        set off_gate_max [measure::number $off_gate_max "$meta_path key off_gate_max"]
        set off_gate_min [measure::number $off_gate_min "$meta_path key off_gate_min"]
    }

    set table [measure::read_table $data_path $columns]
    set time [dict get $table time]
    if {[catch {
        lassign [measure::fundamental $time [dict get $table rfout] $f0 $t_start $t_stop] \
            rf_magnitude rf_phase
        lassign [measure::fundamental $time [dict get $table clk] $f0 $t_start $t_stop] \
            clk_magnitude clk_phase
        set ipa [measure::mean $time [dict get $table ipa] $t_start $t_stop]
        set idrv [measure::mean $time [dict get $table idrv] $t_start $t_stop]
        set icode [measure::mean $time [dict get $table icode] $t_start $t_stop]
    } message]} {
        error "$data_path: $message"
    }

    set clk_swing [expr {[tcl::mathfunc::max {*}[dict get $table clk]] - [tcl::mathfunc::min {*}[dict get $table clk]]}]
    if {$clk_swing <= 0 || $clk_magnitude < 0.1 * $clk_swing} {
        error "$data_path: clk has no fundamental at $f0 Hz in the window"
    }

    set pout [expr {$rf_magnitude ** 2 / (2.0 * $rload)}]
    set result [dict create \
        amp             $index \
        vpeak_v         $vpeak \
        run_peak_v      $run_peak \
        clamp_rest_v    $clamp_rest \
        clamp_mim_v     $clamp_mim \
        clamp_diode_v   $clamp_diode \
        junction_bias_v $junction_min \
        bank_vgs_min_v  $bank_vgs_min \
        bank_vgs_max_v  $bank_vgs_max \
        bank_vbs_min_v  $bank_vbs_min \
        mim_max_v       $mim_max \
        switch_vgs_max_v $switch_vgs_max \
        driver_vds_v    $driver_vds_max \
        driver_vgs_v    $driver_vgs_max \
        driver_vgd_v    $driver_vgd_max \
        driver_body_v   $driver_body_max \
        off_gate_max_v  $off_gate_max \
        off_gate_min_v  $off_gate_min \
        switch_vth_v    $switch_vth \
        psupply_mw      [measure::finite [expr {1000.0 * ($vpa * $ipa + $vdd * $idrv + $vcode * $icode)}] \
                            "amplitude code $index supply power"]]
    foreach key {driver_vds_at driver_vgs_at driver_vgd_at driver_body_at} {
        if {![dict exists $meta $key]} {
            error "$meta_path has no key $key"
        }
        dict set result $key [dict get $meta $key]
    }

    if {$index == 0} {
        dict set result pout_dbm [measure::dbm [expr {max($pout, $floor_w)}]]
        foreach name {eff_pct phase zvs_v h2_dbc h3_dbc} {
            dict set result $name none
        }
        return $result
    }

    if {[catch {
        set h2 [measure::harmonic_dbc $time [dict get $table rfout] $f0 2 $t_start $t_stop]
        set h3 [measure::harmonic_dbc $time [dict get $table rfout] $f0 3 $t_start $t_stop]
        set turn_ons [measure::at_crossings $time [dict get $table vgate_on] [dict get $table vdrain] \
            $switch_vth rise $t_start $t_stop]
    } message]} {
        error "$data_path: $message"
    }

    # Drain voltage at the turn-on of the largest enabled slice, once a
    # carrier cycle; the highest of the window is the worst
    set count [llength $turn_ons]
    if {abs($count - $window_cycles) > 1} {
        error [format "%s: slice %s gate rises through its threshold %.4f V %d times in %d carrier cycles" \
            $data_path $slice_on $switch_vth $count $window_cycles]
    }
    set zvs [tcl::mathfunc::max {*}[lmap pair $turn_ons {lindex $pair 1}]]

    set p_vpa [expr {$vpa * $ipa}]
    if {$p_vpa <= 0} {
        error "$data_path: PA supply delivers [measure::format_number $p_vpa] W over the window, efficiency is undefined"
    }
    dict set result pout_dbm [measure::dbm $pout]
    dict set result eff_pct [measure::finite [expr {100.0 * $pout / $p_vpa}] "amplitude code $index efficiency"]
    dict set result phase [measure::wrap_deg [expr {$rf_phase - $clk_phase}]]
    dict set result zvs_v [measure::finite $zvs "amplitude code $index turn-on drain voltage"]
    dict set result h2_dbc $h2
    dict set result h3_dbc $h3
    return $result
}

# ----------------------------------------------------------------------
# Figures over the codes
# ----------------------------------------------------------------------

# results: one dict a code, 0 to 15. Returns the figures as name and
# value pairs, the phases of codes 1 to 15 unwrapped, and the phase of
# each code against code 15.
proc amp::summary {results} {
    set top [expr {[llength $results] - 1}]
    set phases [measure::unwrap_deg [lmap result [lrange $results 1 end] {dict get $result phase}]]
    set full_phase [lindex $phases end]
    set am_pm [lmap phase $phases {expr {$phase - $full_phase}}]

    set powers [lmap result $results {dict get $result pout_dbm}]
    set step_min Inf
    for {set code 2} {$code <= $top} {incr code} {
        set step [expr {[lindex $powers $code] - [lindex $powers [expr {$code - 1}]]}]
        set step_min [expr {min($step_min, $step)}]
    }

    set figures {}
    foreach name {pout_dbm eff_pct vpeak_v run_peak_v clamp_mim_v clamp_diode_v junction_bias_v
            bank_vgs_min_v bank_vgs_max_v bank_vbs_min_v mim_max_v switch_vgs_max_v
            driver_vds_v driver_vgs_v driver_vgd_v driver_body_v zvs_v h2_dbc h3_dbc
            off_gate_max_v off_gate_min_v} {
        foreach result $results {
            if {[dict get $result $name] ne "none"} {
                lappend figures $name [dict get $result $name]
            }
        }
    }
    foreach phase $phases {
        lappend figures phase_deg $phase
    }
    lappend figures \
        pout_step_min_db $step_min \
        range_db         [expr {[lindex $powers $top] - [lindex $powers 1]}] \
        off_dbc          [expr {[lindex $powers 0] - [lindex $powers $top]}] \
        am_pm_span_deg   [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
    foreach {name value} $figures {
        measure::finite $value $name
    }
    return [list $figures $phases $am_pm]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc amp::main {} {
    variable codes
    variable phase_code

    set run [measure::signoff_dir]
    set results {}
    for {set index 0} {$index < $codes} {incr index} {
        lappend results [measure_code $run $index]
    }
    lassign [summary $results] figures phases am_pm

    # Table of amplitude codes
    puts "amp bench, $codes amplitude codes at phase code $phase_code, run folder $run"
    puts [format "%4s %9s %8s %10s %9s %8s %8s %10s %9s %9s %9s %8s %8s %8s %8s %8s %8s %8s %9s" \
        amp pout_dBm eff_pct phase_deg am_pm_deg vpeak_V run_V junction_V \
        vgs_min_V vgs_max_V vbs_min_V mim_V sw_vgs_V drv_vds drv_vgs drv_vgd drv_body zvs_V off_gate_V]
    foreach result $results {
        set index [dict get $result amp]
        set cells {}
        if {$index == 0} {
            lappend cells [format %9s none] [format %10s none] [format %9s none]
        } else {
            lappend cells [format %9.3f [dict get $result eff_pct]] \
                [format %10.4f [lindex $phases [expr {$index - 1}]]] \
                [format %9.4f [lindex $am_pm [expr {$index - 1}]]]
        }
        set zvs [dict get $result zvs_v]
        set off_gate [dict get $result off_gate_max_v]
        puts [format "%4d %9.4f %s %8.4f %8.4f %10.4f %9.4f %9.4f %9.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8s %9s" \
            $index [dict get $result pout_dbm] [join $cells " "] \
            [dict get $result vpeak_v] [dict get $result run_peak_v] \
            [dict get $result junction_bias_v] [dict get $result bank_vgs_min_v] \
            [dict get $result bank_vgs_max_v] [dict get $result bank_vbs_min_v] \
            [dict get $result mim_max_v] [dict get $result switch_vgs_max_v] \
            [dict get $result driver_vds_v] [dict get $result driver_vgs_v] \
            [dict get $result driver_vgd_v] [dict get $result driver_body_v] \
            [expr {$zvs eq "none" ? "none" : [format %.4f $zvs]}] \
            [expr {$off_gate eq "none" ? "none" : [format %.4f $off_gate]}]]
    }

    # Devices that set the gate-drive ranges
    puts [format "%4s %-16s %-16s %-16s %-16s" amp vds_device vgs_device vgd_device body_device]
    foreach result $results {
        puts [format "%4d %-16s %-16s %-16s %-16s" [dict get $result amp] \
            [dict get $result driver_vds_at] [dict get $result driver_vgs_at] \
            [dict get $result driver_vgd_at] [dict get $result driver_body_at]]
    }

    foreach {name value} $figures {
        puts "$name = [measure::format_number $value]"
    }
}

if {[catch amp::main message]} {
    measure::fail $message
}
