# ----------------------------------------------------------------------
# pa_post.tcl  Power, efficiency and carrier phase over codes
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval pa {
    variable codes 16
    variable window_cycles 20
    variable meta_keys {code f0 t_start t_stop vpa vdd vcode rload switch_vth vpeak run_peak
        clamp_rest clamp_mim clamp_diode junction_min
        bank_vgs_min bank_vgs_max bank_vbs_min mim_max switch_vgs_max
        driver_vds_max driver_vgs_max driver_vgd_max}
    variable all_on 15
    variable columns {time clk rfout ipa idrv icode vdrain vgate}
}

# ----------------------------------------------------------------------
# One code
# ----------------------------------------------------------------------

proc pa::measure_code {run index} {
    variable meta_keys
    variable columns
    variable window_cycles

    set meta_path [file join $run pa_$index.meta]
    set data_path [file join $run pa_$index.dat]
    set meta [measure::read_meta $meta_path $meta_keys]
    foreach key $meta_keys {
        set $key [dict get $meta $key]
    }

    if {$code != $index} {
        error "$meta_path gives code $code"
    }

    # No switch is off at the all-on code, so it alone may give none
    variable all_on
    if {![dict exists $meta offvgs_max]} {
        error "$meta_path has no key offvgs_max"
    }
    set offvgs_max [dict get $meta offvgs_max]
    if {$offvgs_max eq "none"} {
        if {$code != $all_on} {
            error "$meta_path gives no off-switch voltage at code $code, which has switches off"
        }
    } else {
        set offvgs_max [measure::number $offvgs_max "$meta_path key offvgs_max"]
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
        set h2 [measure::harmonic_dbc $time [dict get $table rfout] $f0 2 $t_start $t_stop]
        set h3 [measure::harmonic_dbc $time [dict get $table rfout] $f0 3 $t_start $t_stop]
        set turn_ons [measure::at_crossings $time [dict get $table vgate] [dict get $table vdrain] \
            $switch_vth rise $t_start $t_stop]
    } message]} {
        error "$data_path: $message"
    }

    # The phase reference needs a clk at the carrier, so a flat clk or one
    # at another frequency is refused rather than measured against.
    set clk_swing [expr {[tcl::mathfunc::max {*}[dict get $table clk]] - [tcl::mathfunc::min {*}[dict get $table clk]]}]
    if {$clk_swing <= 0 || $clk_magnitude < 0.1 * $clk_swing} {
        error "$data_path: clk has no fundamental at $f0 Hz in the window"
    }

    # Drain voltage at the switch's turn-on, the gate rising through the
    # threshold of this run, once a carrier cycle; the highest of the
    # window's turn-ons is the worst for the discharge of the shunt C
    set count [llength $turn_ons]
    if {abs($count - $window_cycles) > 1} {
        error [format "%s: switch gate rises through its threshold %.4f V %d times in %d carrier cycles" \
            $data_path $switch_vth $count $window_cycles]
    }
    set zvs [tcl::mathfunc::max {*}[lmap pair $turn_ons {lindex $pair 1}]]

    set pout [expr {$rf_magnitude ** 2 / (2.0 * $rload)}]
    set p_vpa [expr {$vpa * $ipa}]
    if {$p_vpa <= 0} {
        error "$data_path: PA supply delivers [measure::format_number $p_vpa] W over the window, efficiency is undefined"
    }

    return [dict create \
        pout_dbm        [measure::dbm $pout] \
        eff_pct         [measure::finite [expr {100.0 * $pout / $p_vpa}] "code $index efficiency"] \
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
        off_vgs_v       $offvgs_max \
        zvs_v           [measure::finite $zvs "code $index turn-on drain voltage"] \
        h2_dbc          $h2 \
        h3_dbc          $h3 \
        switch_vth_v    $switch_vth \
        phase           [measure::wrap_deg [expr {$rf_phase - $clk_phase}]] \
        psupply_mw      [measure::finite [expr {1000.0 * ($vpa * $ipa + $vdd * $idrv + $vcode * $icode)}] \
                            "code $index supply power"]]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc pa::main {} {
    variable codes

    set run [measure::signoff_dir]
    set results {}
    set phases {}
    for {set code 0} {$code < $codes} {incr code} {
        set result [measure_code $run $code]
        lappend results $result
        lappend phases [dict get $result phase]
    }
    set phases [measure::unwrap_deg $phases]
    set steps [measure::span_steps $phases]

    # Figures
    set figures {}
    foreach name {pout_dbm eff_pct vpeak_v run_peak_v clamp_rest_v clamp_mim_v clamp_diode_v
            junction_bias_v off_vgs_v
            bank_vgs_min_v bank_vgs_max_v bank_vbs_min_v mim_max_v switch_vgs_max_v
            driver_vds_v driver_vgs_v driver_vgd_v zvs_v h2_dbc h3_dbc} {
        foreach result $results {
            if {[dict get $result $name] ne "none"} {
                lappend figures $name [dict get $result $name]
            }
        }
    }
    foreach phase $phases {
        lappend figures phase_deg $phase
    }
    set code8 [lindex $results 8]
    lappend figures \
        phase_span_deg     [dict get $steps span] \
        phase_step_min_deg [dict get $steps step_min] \
        phase_step_max_deg [dict get $steps step_max] \
        pout_code8_dbm     [dict get $code8 pout_dbm] \
        psupply_code8_mw   [dict get $code8 psupply_mw] \
        switch_vth_v       [dict get [lindex $results 0] switch_vth_v]
    foreach {name value} $figures {
        measure::finite $value $name
    }

    # Table of codes
    puts "pa bench, $codes codes, run folder $run"
    puts [format "%4s %10s %9s %10s %8s %8s %8s %11s %10s %11s %9s %9s %9s %8s %8s %8s %8s %8s %8s %8s %8s" \
        code pout_dBm eff_pct phase_deg vpeak_V run_V rest_V junction_V off_vgs_V psupply_mW \
        vgs_min_V vgs_max_V vbs_min_V mim_V sw_vgs_V drv_vds drv_vgs drv_vgd zvs_V h2_dBc h3_dBc]
    for {set code 0} {$code < $codes} {incr code} {
        set result [lindex $results $code]
        set off_vgs [dict get $result off_vgs_v]
        if {$off_vgs ne "none"} {
            set off_vgs [format %.4f $off_vgs]
        }
        puts [format "%4d %10.4f %9.3f %10.4f %8.4f %8.4f %8.4f %11.4f %10s %11.4f %9.4f %9.4f %9.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.2f %8.2f" $code \
            [dict get $result pout_dbm] [dict get $result eff_pct] [lindex $phases $code] \
            [dict get $result vpeak_v] [dict get $result run_peak_v] \
            [dict get $result clamp_rest_v] [dict get $result junction_bias_v] \
            $off_vgs [dict get $result psupply_mw] \
            [dict get $result bank_vgs_min_v] [dict get $result bank_vgs_max_v] \
            [dict get $result bank_vbs_min_v] [dict get $result mim_max_v] \
            [dict get $result switch_vgs_max_v] \
            [dict get $result driver_vds_v] [dict get $result driver_vgs_v] \
            [dict get $result driver_vgd_v] [dict get $result zvs_v] \
            [dict get $result h2_dbc] [dict get $result h3_dbc]]
    }

    foreach {name value} $figures {
        puts "$name = [measure::format_number $value]"
    }
}

if {[catch pa::main message]} {
    measure::fail $message
}
