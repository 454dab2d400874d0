# ----------------------------------------------------------------------
# measure.test  Bench measurements against synthetic run folders
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root bench measure.tcl]

set scratch_base [expr {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratch_base alnico-measure-[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------
# Carrier and clock
# ----------------------------------------------------------------------

set f0     915e6
set period [expr {1.0 / $f0}]
set omega  [expr {2.0 * acos(-1.0) * $f0}]
set edge   100e-12
set swing  1.8

# The clk trapezoid is symmetric about its high centre, so its
# fundamental has phase -omega * clk_centre.
set clk_centre [expr {$period / 4.0 + $edge / 2.0}]

proc trapezoid {t rise low high} {
    global period
    set u [expr {fmod($t, $period)}]
    set half [expr {$period / 2.0}]
    if {$u < $rise} {
        return [expr {$low + ($high - $low) * $u / $rise}]
    }
    if {$u < $half} {
        return $high
    }
    if {$u < $half + $rise} {
        return [expr {$high - ($high - $low) * ($u - $half) / $rise}]
    }
    return $low
}

proc corners {cycles rise} {
    global period
    set result {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        lappend result $start [expr {$start + $rise}] \
            [expr {$start + $period / 2.0}] [expr {$start + $period / 2.0 + $rise}]
    }
    return $result
}

# Seeded random steps between half and one and a half times the mean
proc sample_times {t_end step seed {extra {}}} {
    expr {srand($seed)}
    set times {0.0}
    set t 0.0
    while {$t < $t_end} {
        set t [expr {min($t + $step * (0.5 + rand()), $t_end)}]
        lappend times $t
    }
    foreach t $extra {
        if {$t <= $t_end} {
            lappend times $t
        }
    }
    return [lsort -real -unique $times]
}

# ----------------------------------------------------------------------
# Files and runs
# ----------------------------------------------------------------------

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_table {path names columns} {
    set lines [list [join $names " "]]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        set values {}
        foreach column $columns {
            lappend values [format %.12e [lindex $column $row]]
        }
        lappend lines [join $values " "]
    }
    write_text $path [join $lines \n]\n
}

proc write_meta {path pairs} {
    set lines {}
    foreach {key value} $pairs {
        lappend lines "$key $value"
    }
    write_text $path [join $lines \n]\n
}

proc fresh_dir {name} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc clone_dir {from name} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file copy $from $dir
    return $dir
}

# rfout with its second and third harmonics at h2 and h3 times the
# fundamental's amplitude
proc rfout_wave {times amplitude phase_deg {h2 0.0} {h3 0.0}} {
    global omega clk_centre
    set phase [expr {$phase_deg * acos(-1.0) / 180.0}]
    set result {}
    foreach t $times {
        set angle [expr {$omega * ($t - $clk_centre) + $phase}]
        lappend result [expr {$amplitude * (cos($angle) + $h2 * cos(2.0 * $angle + 0.3) \
            + $h3 * sin(3.0 * $angle - 0.7))}]
    }
    return $result
}

# Turn-on drain voltages of a run: the gate is the clk trapezoid, so it
# rises through vth at edge * vth / swing after each cycle's start, and
# the drain is a straight ramp, exact under linear interpolation. The
# window's 20 turn-ons are those of cycles 3 to 22.
proc turn_on_drain {code cycle drain0 drain_slope vth} {
    global period edge swing
    set t [expr {$cycle * $period + $edge * $vth / $swing}]
    return [expr {$drain0 + 0.01 * $code + $drain_slope * $t}]
}

set pa_defaults {
    vpa 1.5 vdd 1.8 vcode 3.3 rload 50.0
    ipa 0.05 idrv 0.01 icode 1e-4
    start_cycle 2.3 cycles 20 data_cycles 24 per_cycle 128 seed 11
    h2 0.1 h3 0.01 vth 0.8 drain0 0.1 drain_slope 1e7
    order {time clk rfout ipa idrv icode vdrain vgate}
}

# Run folder for the pa bench, rfout at the given phase per code
proc make_pa_run {name phases amplitudes args} {
    global pa_defaults period edge swing f0
    set options [dict merge $pa_defaults $args]
    dict with options {}
    set dir [fresh_dir $name]

    set t_end [expr {$data_cycles * $period}]
    set times [sample_times $t_end [expr {$period / $per_cycle}] $seed [corners $data_cycles $edge]]
    set clk {}
    foreach t $times {
        lappend clk [trapezoid $t $edge 0.0 $swing]
    }
    set count [llength $times]
    set supplies [dict create \
        ipa   [lrepeat $count $ipa] \
        idrv  [lrepeat $count $idrv] \
        icode [lrepeat $count $icode]]

    set t_start [expr {$start_cycle * $period}]
    set t_stop [expr {$t_start + $cycles * $period}]
    for {set code 0} {$code < 16} {incr code} {
        set drain {}
        foreach t $times {
            lappend drain [expr {$drain0 + 0.01 * $code + $drain_slope * $t}]
        }
        set signals [dict merge $supplies [dict create time $times clk $clk vgate $clk vdrain $drain \
            rfout [rfout_wave $times [lindex $amplitudes $code] [lindex $phases $code] $h2 $h3]]]
        set columns {}
        foreach column $order {
            lappend columns [dict get $signals $column]
        }
        write_table [file join $dir pa_$code.dat] $order $columns
        write_meta [file join $dir pa_$code.meta] [list \
            code $code f0 $f0 t_start $t_start t_stop $t_stop \
            vpa $vpa vdd $vdd vcode $vcode rload $rload switch_vth $vth \
            vpeak [expr {4.5 + 0.01 * $code}] run_peak [expr {4.0 + 0.02 * $code}] \
            clamp_rest [expr {3.5 + 0.03 * $code}] clamp_mim [expr {0.2 + 0.04 * $code}] \
            clamp_diode [expr {4.0 - 0.05 * $code}] junction_min [expr {1.2 - 0.01 * $code}] \
            offvgs_max [expr {0.1 + 0.001 * $code}] \
            bank_vgs_min [expr {-4.0 - 0.01 * $code}] bank_vgs_max [expr {2.4 + 0.002 * $code}] \
            bank_vbs_min [expr {-4.5 + 0.01 * $code}] mim_max [expr {3.0 + 0.02 * $code}] \
            switch_vgs_max [expr {2.0 + 0.001 * $code}] \
            driver_vds_max [expr {1.9 + 0.001 * $code}] driver_vgs_max [expr {1.85 - 0.002 * $code}] \
            driver_vgd_max [expr {1.95 + 0.003 * $code}]]
    }
    return $dir
}

proc replace_meta {path key value} {
    set lines {}
    foreach line [split [string trimright [read_text $path]] \n] {
        if {[lindex $line 0] eq $key} {
            if {$value ne ""} {
                lappend lines "$key $value"
            }
        } else {
            lappend lines $line
        }
    }
    write_text $path [join $lines \n]\n
}

# Run a post script from the project root with SIGNOFF_DIR in its
# environment. An empty dir leaves the variable unset.
proc run_post {script dir} {
    global scratch
    set saved [array get ::env SIGNOFF_DIR]
    if {$dir eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $dir
    }
    set error_path [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] [file join bench $script] 2> $error_path} output options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved

    set code 0
    if {$status} {
        set code -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [dict create code $code out $output err [string trim [read_text $error_path]]]
}

# Figures printed as name = number, each name with its values in order
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

proc figure {output name {index 0}} {
    set values [dict get [figures $output] $name]
    return [lindex $values $index]
}

# Lines that hold an equals sign but are not a known figure
proc stray_lines {output names} {
    set stray {}
    foreach line [split $output \n] {
        if {[string first = $line] < 0} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || $name ni $names || ![string is double -strict $value]} {
            lappend stray $line
        }
    }
    return $stray
}

proc within {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc failed {run text} {
    if {[dict get $run code] == 0} {
        return "exit status 0"
    }
    if {[string first $text [dict get $run err]] < 0} {
        return "stderr lacks '$text': [dict get $run err]"
    }
    if {[dict exists [figures [dict get $run out]] pout_dbm]} {
        return "figures printed on a failed run"
    }
    return failed
}

proc dbm {watts} {
    return [expr {10.0 * log10($watts * 1000.0)}]
}

proc cumulative {start steps} {
    set values [list $start]
    foreach step $steps {
        lappend values [expr {[lindex $values end] + $step}]
    }
    return $values
}

set amplitudes {}
for {set code 0} {$code < 16} {incr code} {
    lappend amplitudes [expr {2.0 + 0.05 * $code}]
}

set pa_names {pout_dbm eff_pct vpeak_v run_peak_v clamp_rest_v clamp_mim_v clamp_diode_v
    junction_bias_v off_vgs_v phase_deg phase_span_deg phase_step_min_deg phase_step_max_deg
    pout_code8_dbm psupply_code8_mw
    bank_vgs_min_v bank_vgs_max_v bank_vbs_min_v mim_max_v switch_vgs_max_v
    driver_vds_v driver_vgs_v driver_vgd_v zvs_v h2_dbc h3_dbc switch_vth_v}

# ----------------------------------------------------------------------
# Fundamental and mean
# ----------------------------------------------------------------------

set test_times [sample_times [expr {24 * $period}] [expr {$period / 48}] 7]
set test_start [expr {1.71 * $period}]
set test_stop  [expr {$test_start + 20 * $period}]

proc wave {shape amplitude phase_deg {offset 0.0}} {
    global test_times omega
    set phase [expr {$phase_deg * acos(-1.0) / 180.0}]
    set result {}
    foreach t $test_times {
        if {$shape eq "cos"} {
            lappend result [expr {$offset + $amplitude * cos($omega * $t + $phase)}]
        } else {
            lappend result [expr {$offset + $amplitude * sin($omega * $t + $phase)}]
        }
    }
    return $result
}

test fundamental-1 {sine of known amplitude and phase on a random grid} -body {
    lassign [measure::fundamental $test_times [wave cos 1.3 37.0] $f0 $test_start $test_stop] \
        magnitude phase
    list [within $magnitude 1.3 [expr {0.002 * 1.3}]] [within $phase 37.0 0.1]
} -result {ok ok}

test fundamental-2 {negative phase comes back negative} -body {
    lassign [measure::fundamental $test_times [wave cos 0.7 -123.0] $f0 $test_start $test_stop] \
        magnitude phase
    list [within $magnitude 0.7 [expr {0.002 * 0.7}]] [within $phase -123.0 0.1]
} -result {ok ok}

test fundamental-3 {sine lags cosine by 90 degrees} -body {
    set cosine [lindex [measure::fundamental $test_times [wave cos 1.0 0.0] $f0 $test_start $test_stop] 1]
    set sine [lindex [measure::fundamental $test_times [wave sin 1.0 0.0] $f0 $test_start $test_stop] 1]
    within [measure::wrap_deg [expr {$sine - $cosine}]] -90.0 0.1
} -result ok

test fundamental-4 {square wave fundamental is 4/pi of its amplitude} -body {
    set times [sample_times [expr {24 * $period}] [expr {$period / 48}] 5 [corners 24 1e-15]]
    set square {}
    foreach t $times {
        lappend square [trapezoid $t 1e-15 -0.75 0.75]
    }
    set magnitude [lindex [measure::fundamental $times $square $f0 $test_start $test_stop] 0]
    set expected [expr {4.0 / acos(-1.0) * 0.75}]
    within $magnitude $expected [expr {0.002 * $expected}]
} -result ok

test fundamental-5 {DC offset leaves the fundamental in place} -body {
    lassign [measure::fundamental $test_times [wave cos 1.0 20.0] $f0 $test_start $test_stop] m0 p0
    lassign [measure::fundamental $test_times [wave cos 1.0 20.0 5.0] $f0 $test_start $test_stop] m1 p1
    list [within $m1 $m0 0.001] [within $p1 $p0 0.05]
} -result {ok ok}

test fundamental-6 {window beyond the data is refused} -body {
    measure::fundamental $test_times [wave cos 1.0 0.0] $f0 $test_start [expr {30 * $period}]
} -returnCodes error -match glob -result {*outside the data*}

test fundamental-7 {fewer than 32 samples a cycle is refused} -body {
    set times [sample_times [expr {24 * $period}] [expr {$period / 24}] 3]
    set values [lrepeat [llength $times] 1.0]
    measure::fundamental $times $values $f0 $test_start $test_stop
} -returnCodes error -match glob -result {*fewer than 32 a cycle*}

test mean-1 {mean of a ramp over a window with interpolated ends} -body {
    set start [expr {3.37 * $period}]
    set stop [expr {11.81 * $period}]
    set value [measure::mean $test_times [lmap t $test_times {expr {2.0 * $t / $period - 1.0}}] $start $stop]
    within $value [expr {($start + $stop) / $period - 1.0}] 1e-9
} -result ok

test mean-2 {mean of an offset sine is its offset} -body {
    within [measure::mean $test_times [wave cos 1.0 20.0 5.0] $test_start $test_stop] 5.0 1e-3
} -result ok

# ----------------------------------------------------------------------
# Phase steps and levels
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Harmonics and crossings
# ----------------------------------------------------------------------

test harmonic-1 {second and third harmonics of known level on a random grid} -body {
    set times [sample_times [expr {24 * $period}] [expr {$period / 128}] 5]
    set signal {}
    foreach t $times {
        set angle [expr {$omega * $t}]
        lappend signal [expr {0.4 + 2.0 * cos($angle + 0.2) + 0.2 * cos(2.0 * $angle - 1.1) \
            + 0.002 * sin(3.0 * $angle + 2.0)}]
    }
    list [within [measure::harmonic_dbc $times $signal $f0 2 $test_start $test_stop] -20.0 0.05] \
        [within [measure::harmonic_dbc $times $signal $f0 3 $test_start $test_stop] -60.0 0.2]
} -result {ok ok}

test harmonic-2 {first harmonic, a flat signal and a coarse grid are refused} -body {
    set times [sample_times [expr {24 * $period}] [expr {$period / 128}] 5]
    set flat [lrepeat [llength $times] 0.7]
    set coarse [sample_times [expr {24 * $period}] [expr {$period / 60}] 5]
    set wave [lmap t $coarse {expr {cos($omega * $t)}}]
    list [catch {measure::harmonic_dbc $times $flat $f0 1 $test_start $test_stop}] \
        [catch {measure::harmonic_dbc $times $flat $f0 2 $test_start $test_stop} message] \
        [string match "*no fundamental*" $message] \
        [catch {measure::harmonic_dbc $coarse $wave $f0 3 $test_start $test_stop} message] \
        [string match "*fewer than 32 a cycle*" $message]
} -result {1 1 1 1 1}

# A trapezoid reference (the clk shape, 0 to 1.8 V with 100 ps edges)
# and a straight ramp, so the value at each crossing is known exactly
set cross_times [sample_times [expr {24 * $period}] [expr {$period / 64}] 3 [corners 24 $edge]]
set cross_reference [lmap t $cross_times {trapezoid $t $edge 0.0 $swing}]

test crossing-1 {values at rising crossings, a rising ramp, earliest first} -body {
    set ramp [lmap t $cross_times {expr {0.5 + 2e7 * $t}}]
    set found [measure::at_crossings $cross_times $cross_reference $ramp 0.6 rise $test_start $test_stop]
    set first [expr {2 * $period + $edge * 0.6 / $swing}]
    set last [expr {21 * $period + $edge * 0.6 / $swing}]
    list [llength $found] [within [lindex $found 0 0] $first 1e-15] \
        [within [lindex $found 0 1] [expr {0.5 + 2e7 * $first}] 1e-9] \
        [within [lindex $found end 1] [expr {0.5 + 2e7 * $last}] 1e-9] \
        [within [tcl::mathfunc::max {*}[lmap pair $found {lindex $pair 1}]] [expr {0.5 + 2e7 * $last}] 1e-9]
} -result {20 ok ok ok ok}

test crossing-2 {falling crossings and a falling ramp: the highest value is the first} -body {
    set ramp [lmap t $cross_times {expr {1.0 - 2e7 * $t}}]
    set found [measure::at_crossings $cross_times $cross_reference $ramp 1.2 fall $test_start $test_stop]
    set first [expr {2 * $period + $period / 2.0 + $edge * (1.8 - 1.2) / $swing}]
    list [llength $found] \
        [within [tcl::mathfunc::max {*}[lmap pair $found {lindex $pair 1}]] [expr {1.0 - 2e7 * $first}] 1e-9]
} -result {20 ok}

test crossing-3 {a level never reached gives no crossing; bad input is refused} -body {
    set ramp [lmap t $cross_times {expr {0.5}}]
    list [llength [measure::at_crossings $cross_times $cross_reference $ramp 2.5 rise $test_start $test_stop]] \
        [catch {measure::at_crossings $cross_times $cross_reference $ramp 0.9 up $test_start $test_stop}] \
        [catch {measure::at_crossings $cross_times [lrange $cross_reference 1 end] $ramp 0.9 rise $test_start $test_stop}] \
        [catch {measure::at_crossings $cross_times $cross_reference $ramp nan rise $test_start $test_stop}] \
        [catch {measure::at_crossings $cross_times $cross_reference $ramp 0.9 rise $test_stop $test_start}]
} -result {0 1 1 1 1}

test unwrap-1 {unwrap across 180 degrees} -body {
    measure::unwrap_deg {170.0 -178.0 -170.0 175.0}
} -result {170.0 182.0 190.0 175.0}

test wrap-1 {wrap keeps 180 and moves -180} -body {
    list [measure::wrap_deg 180.0] [measure::wrap_deg -180.0] [measure::wrap_deg 541.0] [measure::wrap_deg -190.0]
} -result {180.0 180.0 -179.0 170.0}

test steps-1 {falling span gives steps signed along it} -body {
    set steps [measure::span_steps {10.0 8.0 7.0 7.5 4.0}]
    list [dict get $steps span] [dict get $steps step_min] [dict get $steps step_max]
} -result {6.0 -0.5 3.5}

test dbm-1 {one milliwatt is 0 dBm, 40 mW is 16.02 dBm} -body {
    list [within [measure::dbm 1e-3] 0.0 1e-12] [within [measure::dbm 0.04] 16.0206 1e-4]
} -result {ok ok}

test dbm-2 {zero power has no level} -body {
    measure::dbm 0.0
} -returnCodes error -match glob -result {*no level*}

test number-1 {octal-looking and word values are refused} -body {
    list [catch {measure::number 012 key}] [catch {measure::number 1.5V key}] \
        [catch {measure::number nan key}] [catch {measure::number 1e999 key}] [measure::number 9.15e8 key]
} -result {1 1 1 1 915000000.0}

# ----------------------------------------------------------------------
# pa bench
# ----------------------------------------------------------------------

set rising_steps {1.0 3.0 1.5 2.5 2.0 1.0 3.0 2.0 2.0 1.5 2.5 1.0 3.0 2.0 2.0}
set rising_phases [cumulative -12.0 $rising_steps]
set pa_rising [make_pa_run pa_rising $rising_phases $amplitudes]
set run [run_post pa_post.tcl $pa_rising]

test pa-1 {rising run exits cleanly and prints only figures} -body {
    list [dict get $run code] [dict get $run err] [stray_lines [dict get $run out] $pa_names]
} -result {0 {} {}}

test pa-2 {sixteen values of each per-code figure} -body {
    set counts {}
    foreach name {pout_dbm eff_pct vpeak_v run_peak_v clamp_rest_v clamp_mim_v clamp_diode_v
            junction_bias_v off_vgs_v phase_deg
            bank_vgs_min_v bank_vgs_max_v bank_vbs_min_v mim_max_v switch_vgs_max_v
            driver_vds_v driver_vgs_v driver_vgd_v zvs_v h2_dbc h3_dbc} {
        lappend counts [llength [dict get [figures [dict get $run out]] $name]]
    }
    set counts
} -result {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16}

test pa-3 {output power per code in dBm} -body {
    set checks {}
    foreach code {0 5 15} {
        set amplitude [lindex $amplitudes $code]
        lappend checks [within [figure [dict get $run out] pout_dbm $code] \
            [dbm [expr {$amplitude ** 2 / 100.0}]] 0.01]
    }
    lappend checks [within [figure [dict get $run out] pout_code8_dbm] [dbm [expr {2.4 ** 2 / 100.0}]] 0.01]
} -result {ok ok ok ok}

test pa-4 {drain efficiency against the PA supply alone} -body {
    set expected [expr {100.0 * 2.4 ** 2 / 100.0 / (1.5 * 0.05)}]
    within [figure [dict get $run out] eff_pct 8] $expected [expr {0.003 * $expected}]
} -result ok

test pa-5 {supply power sums the three rails} -body {
    within [figure [dict get $run out] psupply_code8_mw] [expr {1000.0 * (1.5 * 0.05 + 1.8 * 0.01 + 3.3 * 1e-4)}] 0.01
} -result ok

test pa-6 {stress figures come from the meta files in code order} -body {
    set out [dict get $run out]
    list [figure $out vpeak_v 3] [figure $out junction_bias_v 15] [figure $out off_vgs_v 7] \
        [figure $out bank_vgs_min_v 5] [figure $out bank_vgs_max_v 10] [figure $out bank_vbs_min_v 2] \
        [figure $out mim_max_v 12] [figure $out switch_vgs_max_v 9]
} -result {4.53 1.05 0.107 -4.05 2.42 -4.48 3.24 2.009}

test pa-6b {clamp figures come from the meta files in code order} -body {
    set out [dict get $run out]
    list [figure $out run_peak_v 5] [figure $out clamp_rest_v 10] [figure $out clamp_mim_v 15] \
        [figure $out clamp_diode_v 0] [figure $out clamp_diode_v 12]
} -result {4.1 3.8 0.8 4 3.4}

test pa-7 {phase per code against clk} -body {
    list [within [figure [dict get $run out] phase_deg 0] -12.0 0.05] \
        [within [figure [dict get $run out] phase_deg 9] [lindex $rising_phases 9] 0.05]
} -result {ok ok}

test pa-8 {rising span and unequal steps} -body {
    set out [dict get $run out]
    list [within [figure $out phase_span_deg] 30.0 0.05] \
        [within [figure $out phase_step_min_deg] 1.0 0.05] \
        [within [figure $out phase_step_max_deg] 3.0 0.05]
} -result {ok ok ok}

test pa-9 {falling phases, same steps in reverse order, columns reordered} -body {
    set steps [lmap step [lreverse $rising_steps] {expr {-$step}}]
    set dir [make_pa_run pa_falling [cumulative 25.0 $steps] $amplitudes \
        order {time vgate icode rfout idrv vdrain clk ipa} seed 23]
    set out [dict get [run_post pa_post.tcl $dir] out]
    list [within [figure $out phase_span_deg] 30.0 0.05] \
        [within [figure $out phase_step_min_deg] 1.0 0.05] \
        [within [figure $out phase_step_max_deg] 3.0 0.05] \
        [within [figure $out phase_deg 15] -5.0 0.05]
} -result {ok ok ok ok}

test pa-10 {non-monotonic rising step gives a negative minimum} -body {
    set steps {2.0 2.0 2.0 -1.5 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0}
    set dir [make_pa_run pa_kink [cumulative 0.0 $steps] $amplitudes]
    set out [dict get [run_post pa_post.tcl $dir] out]
    list [within [figure $out phase_span_deg] 26.5 0.05] \
        [within [figure $out phase_step_min_deg] -1.5 0.05] \
        [within [figure $out phase_step_max_deg] 2.0 0.05]
} -result {ok ok ok}

test pa-11 {non-monotonic falling step gives a negative minimum} -body {
    set steps {-2.0 -2.0 -2.0 -2.0 -2.0 -2.0 -2.0 -2.0 -2.0 -2.0 -2.0 0.5 -2.0 -2.0 -2.0}
    set dir [make_pa_run pa_kink_falling [cumulative 10.0 $steps] $amplitudes]
    set out [dict get [run_post pa_post.tcl $dir] out]
    list [within [figure $out phase_span_deg] 27.5 0.05] \
        [within [figure $out phase_step_min_deg] -0.5 0.05] \
        [within [figure $out phase_step_max_deg] 2.0 0.05]
} -result {ok ok ok}

test pa-12 {phases that cross 180 degrees are unwrapped} -body {
    set dir [make_pa_run pa_wrap [cumulative 170.0 [lrepeat 15 3.0]] $amplitudes]
    set out [dict get [run_post pa_post.tcl $dir] out]
    list [within [figure $out phase_span_deg] 45.0 0.05] \
        [within [figure $out phase_deg 15] 215.0 0.05] \
        [within [figure $out phase_step_min_deg] 3.0 0.05]
} -result {ok ok ok}

# ----------------------------------------------------------------------
# pa bench, broken inputs
# ----------------------------------------------------------------------

test pa-15 {gate-drive device ranges come from the meta files in code order} -body {
    set out [dict get $run out]
    list [figure $out driver_vds_v 4] [figure $out driver_vgs_v 10] [figure $out driver_vgd_v 15] \
        [llength [dict get [figures $out] driver_vgd_v]]
} -result {1.904 1.83 1.995 16}

test pa-16 {turn-on drain voltage, a rising drain: the last turn-on of the window} -body {
    set out [dict get $run out]
    list [within [figure $out zvs_v 0] [turn_on_drain 0 22 0.1 1e7 0.8] 2e-6] \
        [within [figure $out zvs_v 15] [turn_on_drain 15 22 0.1 1e7 0.8] 2e-6] \
        [llength [dict get [figures $out] zvs_v]] [figure $out switch_vth_v] \
        [llength [dict get [figures $out] switch_vth_v]]
} -result {ok ok 16 0.8 1}

test pa-17 {turn-on drain voltage, a falling drain: the first turn-on of the window} -body {
    set dir [make_pa_run pa_zvs_falling $rising_phases $amplitudes drain0 0.6 drain_slope -1e7 vth 1.1 seed 5]
    set out [dict get [run_post pa_post.tcl $dir] out]
    list [within [figure $out zvs_v 0] [turn_on_drain 0 3 0.6 -1e7 1.1] 2e-6] \
        [within [figure $out zvs_v 9] [turn_on_drain 9 3 0.6 -1e7 1.1] 2e-6] \
        [figure $out switch_vth_v]
} -result {ok ok 1.1}

test pa-18 {second and third harmonics of rfout against its fundamental} -body {
    set out [dict get $run out]
    list [within [figure $out h2_dbc 0] -20.0 0.05] [within [figure $out h3_dbc 0] -40.0 0.1] \
        [within [figure $out h2_dbc 15] -20.0 0.05] [within [figure $out h3_dbc 15] -40.0 0.1] \
        [llength [dict get [figures $out] h3_dbc]]
} -result {ok ok ok ok 16}

test pa-18b {levels of other harmonics} -body {
    set dir [make_pa_run pa_harmonics $rising_phases $amplitudes h2 0.03 h3 0.2 seed 17]
    set out [dict get [run_post pa_post.tcl $dir] out]
    list [within [figure $out h2_dbc 7] [expr {20.0 * log10(0.03)}] 0.05] \
        [within [figure $out h3_dbc 7] [expr {20.0 * log10(0.2)}] 0.05]
} -result {ok ok}

test pa-fail-18 {missing switch threshold} -body {
    set dir [clone_dir $pa_rising pa_novth]
    replace_meta [file join $dir pa_6.meta] switch_vth ""
    failed [run_post pa_post.tcl $dir] "no key switch_vth"
} -result failed

test pa-fail-19 {garbled switch threshold} -body {
    set dir [clone_dir $pa_rising pa_badvth]
    replace_meta [file join $dir pa_6.meta] switch_vth 0.8x
    failed [run_post pa_post.tcl $dir] "switch_vth is not a number"
} -result failed

test pa-fail-20 {a gate that never reaches the threshold} -body {
    set dir [clone_dir $pa_rising pa_highvth]
    replace_meta [file join $dir pa_12.meta] switch_vth 2.5
    failed [run_post pa_post.tcl $dir] "rises through its threshold 2.5000 V 0 times"
} -result failed

test pa-fail-21 {missing gate column} -body {
    set dir [make_pa_run pa_nogate $rising_phases $amplitudes order {time clk rfout ipa idrv icode vdrain}]
    failed [run_post pa_post.tcl $dir] "no column vgate"
} -result failed

test pa-fail-22 {missing gate-drive key} -body {
    set dir [clone_dir $pa_rising pa_nodriver]
    replace_meta [file join $dir pa_2.meta] driver_vgd_max ""
    failed [run_post pa_post.tcl $dir] "no key driver_vgd_max"
} -result failed

test pa-fail-1 {SIGNOFF_DIR unset} -body {
    failed [run_post pa_post.tcl ""] SIGNOFF_DIR
} -result failed

test pa-fail-2 {SIGNOFF_DIR names no folder} -body {
    failed [run_post pa_post.tcl [file join $scratch absent]] "not a folder"
} -result failed

test pa-fail-3 {missing code file} -body {
    set dir [clone_dir $pa_rising pa_missing]
    file delete [file join $dir pa_7.dat]
    failed [run_post pa_post.tcl $dir] "pa_7.dat is missing"
} -result failed

test pa-fail-4 {word in a data row} -body {
    set dir [clone_dir $pa_rising pa_word]
    set path [file join $dir pa_4.dat]
    set lines [split [read_text $path] \n]
    lset lines 200 [lreplace [lindex $lines 200] 2 2 abc]
    write_text $path [join $lines \n]
    failed [run_post pa_post.tcl $dir] "line 201"
} -result failed

test pa-fail-5 {malformed number in a data row} -body {
    set dir [clone_dir $pa_rising pa_malformed]
    set path [file join $dir pa_4.dat]
    set lines [split [read_text $path] \n]
    lset lines 300 [lreplace [lindex $lines 300] 3 3 1.2.3]
    write_text $path [join $lines \n]
    failed [run_post pa_post.tcl $dir] "row 300 is not a number (1.2.3)"
} -result failed

test pa-fail-6 {short data row} -body {
    set dir [clone_dir $pa_rising pa_short]
    set path [file join $dir pa_2.dat]
    set lines [split [read_text $path] \n]
    lset lines 50 [lrange [lindex $lines 50] 0 4]
    write_text $path [join $lines \n]
    failed [run_post pa_post.tcl $dir] "line 51 has 5 values"
} -result failed

test pa-fail-7 {missing meta key} -body {
    set dir [clone_dir $pa_rising pa_nokey]
    replace_meta [file join $dir pa_5.meta] rload ""
    failed [run_post pa_post.tcl $dir] "no key rload"
} -result failed

test pa-fail-7b {missing device-range key} -body {
    set dir [clone_dir $pa_rising pa_nomim]
    replace_meta [file join $dir pa_11.meta] mim_max ""
    failed [run_post pa_post.tcl $dir] "no key mim_max"
} -result failed

test pa-fail-7c {garbled device-range value} -body {
    set dir [clone_dir $pa_rising pa_badvgs]
    replace_meta [file join $dir pa_3.meta] bank_vgs_min -4.x
    failed [run_post pa_post.tcl $dir] "bank_vgs_min is not a number"
} -result failed

test pa-fail-7d {missing clamp key} -body {
    set dir [clone_dir $pa_rising pa_noclamp]
    replace_meta [file join $dir pa_11.meta] clamp_rest ""
    failed [run_post pa_post.tcl $dir] "no key clamp_rest"
} -result failed

test pa-fail-8b {garbled clamp value} -body {
    set dir [clone_dir $pa_rising pa_badclamp]
    replace_meta [file join $dir pa_3.meta] clamp_diode 4.0.1
    failed [run_post pa_post.tcl $dir] "clamp_diode is not a number"
} -result failed

test pa-fail-8 {non-numeric meta value} -body {
    set dir [clone_dir $pa_rising pa_badkey]
    replace_meta [file join $dir pa_5.meta] vpa 1.5V
    failed [run_post pa_post.tcl $dir] "vpa is not a number"
} -result failed

test pa-fail-9 {missing column} -body {
    set dir [make_pa_run pa_nocolumn $rising_phases $amplitudes order {time clk rfout ipa idrv}]
    failed [run_post pa_post.tcl $dir] "no column icode"
} -result failed

test pa-13 {all-on code gives no off-switch voltage} -body {
    set dir [clone_dir $pa_rising pa_allon]
    replace_meta [file join $dir pa_15.meta] offvgs_max none
    set result [run_post pa_post.tcl $dir]
    list [dict get $result code] [llength [dict get [figures [dict get $result out]] off_vgs_v]] \
        [figure [dict get $result out] off_vgs_v 14]
} -result {0 15 0.114}

test pa-14 {meta lines written as key = value} -body {
    set dir [clone_dir $pa_rising pa_equals]
    set path [file join $dir pa_4.meta]
    set text [string map {"vpeak " "vpeak = "} [read_text $path]]
    write_text $path $text
    set result [run_post pa_post.tcl $dir]
    list [dict get $result code] [figure [dict get $result out] vpeak_v 4]
} -result {0 4.54}

test pa-fail-16 {no off-switch voltage at a code with switches off} -body {
    set dir [clone_dir $pa_rising pa_offnone]
    replace_meta [file join $dir pa_3.meta] offvgs_max none
    failed [run_post pa_post.tcl $dir] "no off-switch voltage at code 3"
} -result failed

test pa-fail-17 {missing off-switch voltage} -body {
    set dir [clone_dir $pa_rising pa_offmissing]
    replace_meta [file join $dir pa_2.meta] offvgs_max ""
    failed [run_post pa_post.tcl $dir] "no key offvgs_max"
} -result failed

test pa-fail-10 {window outside the data} -body {
    set dir [clone_dir $pa_rising pa_outside]
    set path [file join $dir pa_9.meta]
    replace_meta $path t_start [expr {10 * $period}]
    replace_meta $path t_stop [expr {30 * $period}]
    failed [run_post pa_post.tcl $dir] "outside the data"
} -result failed

test pa-fail-11 {window of 19.5 cycles} -body {
    set dir [clone_dir $pa_rising pa_partial]
    set path [file join $dir pa_0.meta]
    replace_meta $path t_stop [expr {(2.3 + 19.5) * $period}]
    failed [run_post pa_post.tcl $dir] "not 20 whole cycles"
} -result failed

test pa-fail-12 {too few samples a cycle} -body {
    set dir [make_pa_run pa_sparse $rising_phases $amplitudes per_cycle 20]
    failed [run_post pa_post.tcl $dir] "fewer than 32 a cycle"
} -result failed

test pa-fail-13 {meta code out of place} -body {
    set dir [clone_dir $pa_rising pa_code]
    replace_meta [file join $dir pa_6.meta] code 7
    failed [run_post pa_post.tcl $dir] "gives code 7"
} -result failed

test pa-fail-14 {dead clock} -body {
    set dir [clone_dir $pa_rising pa_noclock]
    set path [file join $dir pa_1.dat]
    set lines [split [string trimright [read_text $path]] \n]
    set rows [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend rows [lreplace $line 1 1 0.9]
    }
    write_text $path [join $rows \n]\n
    failed [run_post pa_post.tcl $dir] "clk has no fundamental"
} -result failed

test pa-fail-15 {idle PA supply leaves the efficiency undefined} -body {
    set dir [make_pa_run pa_idle $rising_phases $amplitudes ipa 0.0]
    failed [run_post pa_post.tcl $dir] "efficiency is undefined"
} -result failed

# ----------------------------------------------------------------------
# bank bench
# ----------------------------------------------------------------------

proc make_bank {name reactances {skip ""}} {
    global f0
    set dir [fresh_dir $name]
    set pairs [list f0 $f0]
    for {set code 0} {$code < 16} {incr code} {
        if {$code ne $skip} {
            lappend pairs x_$code [lindex $reactances $code]
        }
        lappend pairs r_$code [expr {2.0 + 0.05 * $code}]
    }
    write_meta [file join $dir bank.meta] $pairs
    return $dir
}

set bank_names {x_ohm r_ohm x_span_ohm x_step_min_ohm x_step_max_ohm q_min}

test bank-1 {rising reactance} -body {
    set run [run_post bank_post.tcl [make_bank bank_rising [cumulative 100.0 [lrepeat 15 10.0]]]]
    set out [dict get $run out]
    list [dict get $run code] [stray_lines $out $bank_names] \
        [llength [dict get [figures $out] x_ohm]] [llength [dict get [figures $out] r_ohm]] \
        [figure $out x_ohm 15] [figure $out r_ohm 15] \
        [figure $out x_span_ohm] [figure $out x_step_min_ohm] [figure $out x_step_max_ohm] [figure $out q_min]
} -result {0 {} 16 16 250 2.75 150 10 10 50}

test bank-2 {falling reactance, unequal steps} -body {
    set out [dict get [run_post bank_post.tcl [make_bank bank_falling \
        [cumulative -20.0 {-5 -10 -5 -10 -5 -10 -5 -10 -5 -10 -5 -10 -5 -10 -5}]]] out]
    list [figure $out x_span_ohm] [figure $out x_step_min_ohm] [figure $out x_step_max_ohm] \
        [within [figure $out q_min] 10.0 1e-6]
} -result {110 5 10 ok}

test bank-3 {non-monotonic bank} -body {
    set out [dict get [run_post bank_post.tcl [make_bank bank_kink \
        [cumulative 100.0 {10 10 10 10 -4 10 10 10 10 10 10 10 10 10 10}]]] out]
    list [figure $out x_span_ohm] [figure $out x_step_min_ohm] [figure $out x_step_max_ohm]
} -result {136 -4 10}

test bank-4 {missing code} -body {
    failed [run_post bank_post.tcl [make_bank bank_missing [cumulative 100.0 [lrepeat 15 10.0]] 9]] "no key x_9"
} -result failed

test bank-5 {zero series resistance} -body {
    set dir [make_bank bank_zero [cumulative 100.0 [lrepeat 15 10.0]]]
    replace_meta [file join $dir bank.meta] r_4 0.0
    failed [run_post bank_post.tcl $dir] "not a positive series resistance"
} -result failed

test bank-6 {missing bank file} -body {
    failed [run_post bank_post.tcl [fresh_dir bank_empty]] "bank.meta is missing"
} -result failed

# ----------------------------------------------------------------------
# step bench
# ----------------------------------------------------------------------

# rfout phase holds phase_before, then moves by change with time
# constant tau from t_step on
proc make_step {name phase_before change tau cycles_after {cycles_before 15.4}} {
    global period edge swing omega clk_centre f0
    set dir [fresh_dir $name]
    set t_step [expr {$cycles_before * $period}]
    set t_stop [expr {$t_step + $cycles_after * $period}]
    set times [sample_times $t_stop [expr {$period / 64}] 31 [corners [expr {int($t_stop / $period) + 1}] $edge]]
    set degree [expr {acos(-1.0) / 180.0}]
    set clk {}
    set rfout {}
    foreach t $times {
        lappend clk [trapezoid $t $edge 0.0 $swing]
        set phase $phase_before
        if {$t > $t_step} {
            set phase [expr {$phase + $change * (1.0 - exp(-($t - $t_step) / $tau))}]
        }
        lappend rfout [expr {1.5 * cos($omega * ($t - $clk_centre) + $phase * $degree)}]
    }
    write_table [file join $dir step.dat] {time clk rfout} [list $times $clk $rfout]
    write_meta [file join $dir step.meta] [list f0 $f0 t_step $t_step t_stop $t_stop]
    return $dir
}

set step_names {settle_ns phase_before_deg phase_after_deg phase_change_deg}

test step-1 {exponential settling of a rising step} -body {
    set tau 5e-9
    set run [run_post step_post.tcl [make_step step_rise 10.0 30.0 $tau 160]]
    set out [dict get $run out]
    list [dict get $run code] [stray_lines $out $step_names] \
        [within [figure $out settle_ns] [expr {1e9 * $tau * log(30.0 / 2.0)}] [expr {1e9 * $period}]] \
        [within [figure $out phase_before_deg] 10.0 0.1] \
        [within [figure $out phase_after_deg] 40.0 0.1] \
        [within [figure $out phase_change_deg] 30.0 0.1]
} -result {0 {} ok ok ok ok}

test step-2 {exponential settling of a falling step} -body {
    set tau 8e-9
    set out [dict get [run_post step_post.tcl [make_step step_fall -20.0 -25.0 $tau 170]] out]
    list [within [figure $out settle_ns] [expr {1e9 * $tau * log(25.0 / 2.0)}] [expr {1e9 * $period}]] \
        [within [figure $out phase_change_deg] -25.0 0.1]
} -result {ok ok}

test step-3 {step inside the tolerance settles at once} -body {
    set out [dict get [run_post step_post.tcl [make_step step_small 5.0 1.0 2e-9 110]] out]
    list [figure $out settle_ns] [within [figure $out phase_change_deg] 1.0 0.1]
} -result {0 ok}

test step-4 {unsettled run prints the lower bound and says so} -body {
    set run [run_post step_post.tcl [make_step step_slow 0.0 60.0 50e-9 120]]
    set out [dict get $run out]
    list [dict get $run code] [within [figure $out settle_ns] [expr {120e9 * $period}] 1e-3] \
        [string match "*did not settle*" $out] [stray_lines $out $step_names]
} -result {0 ok 1 {}}

test step-5 {slow drift with a quiet last few cycles is not settled} -body {
    set run [run_post step_post.tcl [make_step step_drift 0.0 30.0 100e-9 150]]
    set out [dict get $run out]
    list [dict get $run code] [within [figure $out settle_ns] [expr {150e9 * $period}] 1e-3] \
        [string match "*did not settle*" $out]
} -result {0 ok 1}

test step-fail-1 {fewer than 10 cycles before the step} -body {
    failed [run_post step_post.tcl [make_step step_early 0.0 30.0 5e-9 120 6.0]] "outside the data"
} -result failed

test step-fail-2 {fewer than 100 cycles after the step} -body {
    failed [run_post step_post.tcl [make_step step_late 0.0 30.0 5e-9 8]] "the steady check needs 100"
} -result failed

test step-fail-3 {missing t_step} -body {
    set dir [make_step step_nokey 0.0 30.0 5e-9 120]
    replace_meta [file join $dir step.meta] t_step ""
    failed [run_post step_post.tcl $dir] "no key t_step"
} -result failed

test step-fail-4 {SIGNOFF_DIR unset} -body {
    failed [run_post step_post.tcl ""] SIGNOFF_DIR
} -result failed

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
